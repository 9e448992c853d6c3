* kartank_core, extracted by Magic
.subckt kartank_core outp outn ctap en ibias vdd vss
X0 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X1 src outn outp vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
R0 src vss 150
Cw0 outp outn 3.9491e-15
.ends kartank_core
