* The cells of bench model
.include "model_cells_bias.spice"
* nepreg_ea, extracted by Magic
.subckt nepreg_ea vin vss ref fb gate fa pbias pcasc nbias ncasc
X0 vin md ta vin sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X1 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=2
X2 tail ref fa tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 fbf fb tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 vss nbias fbf vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X5 md ncasc fbf vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.58 as=20.88 ps=150.96 w=6 l=8
X7 vin pbias tail vin sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
Cw0 fa fb 1.0677e-15
.ends nepreg_ea

* nepreg_comp, extracted by Magic
.subckt nepreg_comp vin out gate fa vss
X0 mid out vss sky130_fd_pr__res_high_po_1p41 l=2
X1 gate mid sky130_fd_pr__cap_mim_m3_1 l=11.25 w=30
.ends nepreg_comp

* nepreg_divider, extracted by Magic
.subckt nepreg_divider out fb vss sel0 selb0
X0 out net_1 vss sky130_fd_pr__res_high_po_1p41 l=65
X1 net_1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=65
X4 tap2 tap0 vss sky130_fd_pr__res_high_po_1p41 l=8.87
X5 tap0 tap1 vss sky130_fd_pr__res_high_po_1p41 l=6
X6 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=6
X7 tap1 sel0 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X8 tap0 selb0 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 tap0 vss vss sky130_fd_pr__res_high_po_1p41 l=65
X3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=65
.ends nepreg_divider

.subckt nepreg_pass vin gate out pbias vss
XMP out gate vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1500 nf=1 mult=1 m=1
.ends

.subckt nepreg_cout out vss
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=50 m=1
.ends

.subckt nepreg_trim vin vss sel0 selb0
XMON0 sel0 q0 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
