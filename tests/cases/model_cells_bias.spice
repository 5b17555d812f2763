.subckt nepreg_bias vin vss out gate pbias pcasc nbias ncasc su
XMN1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS vss rs vss sky130_fd_pr__res_high_po_1p41 L=120 mult=1 m=1
XCEN en vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xwires vss nb rs nepreg_bias__wires
.ends
.subckt nepreg_bias__wires vss nb rs
Rnb_1 nb vss 26.1875
.ends nepreg_bias__wires
