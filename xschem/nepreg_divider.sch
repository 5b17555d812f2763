v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output divider, gain 2} 120 -120 0 0 0.4 0.4 {}
N -160 -80 0 -80 {lab=out}
N 0 -80 0 -30 {lab=out}
N 0 30 0 50 {lab=t1}
N 0 110 0 130 {lab=t2}
N 0 190 0 210 {lab=t3}
N 0 270 0 290 {lab=t4}
N 0 350 0 370 {lab=t5}
N 0 430 0 450 {lab=fb}
N 0 510 0 530 {lab=b1}
N 0 590 0 610 {lab=b2}
N 0 670 0 690 {lab=b3}
N 0 750 0 770 {lab=b4}
N 0 830 0 850 {lab=b5}
N 0 440 240 440 {lab=fb}
N 0 910 0 960 {lab=vss}
N -160 960 0 960 {lab=vss}
N -60 0 -60 960 {lab=vss}
N -20 0 -60 0 {lab=vss}
N -20 80 -60 80 {lab=vss}
N -20 160 -60 160 {lab=vss}
N -20 240 -60 240 {lab=vss}
N -20 320 -60 320 {lab=vss}
N -20 400 -60 400 {lab=vss}
N -20 480 -60 480 {lab=vss}
N -20 560 -60 560 {lab=vss}
N -20 640 -60 640 {lab=vss}
N -20 720 -60 720 {lab=vss}
N -20 800 -60 800 {lab=vss}
N -20 880 -60 880 {lab=vss}
C {devices/iopin.sym} -160 -80 0 1 {name=p1 lab=out sim_pinnumber=1}
C {devices/iopin.sym} 240 440 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {devices/iopin.sym} -160 960 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RT1 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 80 0 0 {name=RT2 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=RT3 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 240 0 0 {name=RT4 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=RT5 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=RT6 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=RB1 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 560 0 0 {name=RB2 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 640 0 0 {name=RB3 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 720 0 0 {name=RB4 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RB5 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 880 0 0 {name=RB6 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_wire.sym} 0 40 0 0 {name=p4 sig_type=std_logic lab=t1}
C {devices/lab_wire.sym} 0 120 0 0 {name=p5 sig_type=std_logic lab=t2}
C {devices/lab_wire.sym} 0 200 0 0 {name=p6 sig_type=std_logic lab=t3}
C {devices/lab_wire.sym} 0 280 0 0 {name=p7 sig_type=std_logic lab=t4}
C {devices/lab_wire.sym} 0 360 0 0 {name=p8 sig_type=std_logic lab=t5}
C {devices/lab_wire.sym} 0 520 0 0 {name=p9 sig_type=std_logic lab=b1}
C {devices/lab_wire.sym} 0 600 0 0 {name=p10 sig_type=std_logic lab=b2}
C {devices/lab_wire.sym} 0 680 0 0 {name=p11 sig_type=std_logic lab=b3}
C {devices/lab_wire.sym} 0 760 0 0 {name=p12 sig_type=std_logic lab=b4}
C {devices/lab_wire.sym} 0 840 0 0 {name=p13 sig_type=std_logic lab=b5}
T {15.2 kOhm units, six a half
for 550 um2 of body} 160 180 0 0 0.2 0.2 {}
T {the same unit as the upper half} 160 660 0 0 0.2 0.2 {}
