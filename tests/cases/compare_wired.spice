* Wired cell for the comparison tests
.subckt tiny a b vss
XM1 a__m1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
Cplate_XC1_top a b 0.5f
xwires vss a a__m1 b tiny__wires
.ends

.subckt tiny__wires vss a a__m1 a__m2__tap b
Ra_1 a a__m1 1.5
Ca_1a a vss 1f
Ca_1b a__m1 vss 1f
Ca_2a a__m2__tap vss 0.5f
Cb_1a b vss 2e-15
Ccouple_1 a__m1 b 0.25f
.ends tiny__wires
