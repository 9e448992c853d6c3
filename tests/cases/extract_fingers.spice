* kartank_core, extracted by Magic
.subckt kartank_core outp outn ctap vtune en ibias vdd vss
X0 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X1 src outn outp vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X2 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0 ps=0 w=2.6 l=0.15
X3 src outp outn vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X4 outn outp src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X5 vtune outp vtune vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X6 vtune outp vtune vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0 ps=0 w=3 l=0.15
X7 ctap ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=1.6849 ps=12.2 w=5.81 l=1
X8 vdd ibias ctap vdd sky130_fd_pr__pfet_01v8 ad=1.6849 pd=12.2 as=0.84245 ps=6.1 w=5.81 l=1
X9 ctap en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.928 pd=6.98 as=0.464 ps=3.49 w=3.2 l=4
X10 ctap ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=0.84245 ps=6.1 w=5.81 l=0.5
X11 ctap ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X12 src vss vss sky130_fd_pr__res_high_po_5p73 l=0.78
X13 src vss vss sky130_fd_pr__res_high_po_5p73 l=0.78
X14 outp xp0 sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X15 outp xp0 sky130_fd_pr__cap_mim_m3_1 l=5.5
+ w=5.5
X16 xp0 ctap vss sky130_fd_pr__res_xhigh_po_0p35 l=54.26
Cw0 outp outn 3.9491e-15
Cw1 outp vss 1.06178e-14
Cw2 ctap vdd 4.89354e-14
.ends kartank_core
