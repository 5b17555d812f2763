v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -200 400 -200 {lab=vdd}
N 0 200 400 200 {lab=vss}
N 120 -100 120 -200 {lab=vdd}
N 240 -100 240 -200 {lab=vdd}
N 160 -100 200 -100 {lab=bias}
N 120 -70 120 -40 {lab=bias}
N 120 -50 180 -50 {lab=bias}
N 180 -50 180 -100 {lab=bias}
N 240 -70 240 50 {lab=out}
N 240 0 380 0 {lab=out}
N 380 0 380 50 {lab=out}
N 0 80 200 80 {lab=inp}
N 240 80 240 200 {lab=vss}
N 120 20 120 200 {lab=vss}
N 100 -10 100 40 {lab=vss}
N 100 40 120 40 {lab=vss}
N 380 110 380 200 {lab=vss}
C {devices/iopin.sym} 380 0 0 0 {name=p1 lab=out sim_pinnumber=1}
C {devices/iopin.sym} 0 80 0 1 {name=p2 lab=inp sim_pinnumber=2}
C {devices/iopin.sym} 0 -200 0 1 {name=p3 lab=vdd sim_pinnumber=3}
C {devices/iopin.sym} 0 200 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -100 0 1 {name=M1 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -100 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 80 0 0 {name=M3 W=8 L=1 nf=2 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -10 0 0 {name=R1 L=7 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/nokit_cap.sym} 380 80 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 120 -60 0 0 {name=l1 sig_type=std_logic lab=bias}
