* tiny, extracted by Magic
.subckt tiny a b vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 vss a 1.0e-15
Cw1 vss b 4.0e-15
Cw2 a b
+ 0.5e-15
.ends tiny
