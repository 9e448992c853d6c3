* finger_groups, extracted by Magic
.subckt finger_groups dn gn dp gp vdd vss
X0 dn gn vss vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X1 vss gn dn vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X2 dn gn vss vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X3 vss gn dn vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X4 dn gn vss vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X5 vss gn dn vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X6 dn gn vss vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X7 vss gn dn vss sky130_fd_pr__nfet_01v8 ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X8 vdd gp dp vdd sky130_fd_pr__pfet_01v8 ad=1.6849 pd=12.2 as=0.84245 ps=6.1 w=5.81 l=1
X9 dp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=1.6849 ps=12.2 w=5.81 l=1
X10 vdd gp dp vdd sky130_fd_pr__pfet_01v8 ad=1.6849 pd=12.2 as=0.84245 ps=6.1 w=5.81 l=1
X11 dp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=1.6849 ps=12.2 w=5.81 l=1
X12 vdd gp dp vdd sky130_fd_pr__pfet_01v8 ad=1.6849 pd=12.2 as=0.84245 ps=6.1 w=5.81 l=1
X13 dp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=1.6849 ps=12.2 w=5.81 l=1
X14 vdd gp dp vdd sky130_fd_pr__pfet_01v8 ad=1.6849 pd=12.2 as=0.84245 ps=6.1 w=5.81 l=1
X15 dp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84245 pd=6.1 as=1.6849 ps=12.2 w=5.81 l=1
Cw0 dn vss 1.2e-15
Cw1 dp vdd 2.5e-15
.ends finger_groups
