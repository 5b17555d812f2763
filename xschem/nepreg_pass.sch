v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device} 20 -520 0 0 0.4 0.4 {}
T {Current limit} 440 -520 0 0 0.4 0.4 {}
T {The sense device's current above the threshold, times ten, pulls the gate up,
so the gate can't fall below the sense device's Vsg at the threshold current} 440 -480 0 0 0.2 0.2 {}
T {1500 um in all: 5 mA with
0.9 V across at ss, -40 C,
gate at 1.37 V} 250 30 0 0 0.2 0.2 {}
T {sense copy of MP at
1/3571 (W 0.42 um,
same L)} 615 -340 0 0 0.2 0.2 {}
T {cascode on out: the sense
Vds follows MP's, so the
sense reads low while out
regulates} 615 -230 0 0 0.2 0.2 {}
T {six copies of MNR,
a 4 uA threshold,
16.8 mA at tt} 540 520 0 0 0.2 0.2 {}
T {diode, takes the
sense current above
the threshold} 840 520 0 0 0.2 0.2 {}
T {copy of MXD} 1040 520 0 0 0.2 0.2 {}
T {diode of the
pull-up mirror} 1075 -230 0 0 0.2 0.2 {}
T {ten copies of MZD,
so the clamp beats the
amplifier's 10 uA pull
with 1 uA in MZD} 1230 -265 0 0 0.2 0.2 {}
T {copy of MPR on z: MZD
and MCL stay off until
the excess passes 0.6 uA,
so the clamp adds no gain
to the loop in regulation} 1240 -60 0 0 0.2 0.2 {}
T {a quarter of a core
unit, near 0.6 uA} 1585 -265 0 0 0.2 0.2 {}
T {diode, the unit
of MNS} 1620 520 0 0 0.2 0.2 {}
N 0 -400 1700 -400 {lab=vin}
N 0 600 1700 600 {lab=vss}
N 220 0 220 -400 {lab=vin}
N 0 0 180 0 {lab=gate}
N 220 30 220 120 {lab=out}
N 220 120 420 120 {lab=out}
N 520 -300 520 -400 {lab=vin}
N 480 -300 440 -300 {lab=gate}
N 520 -270 520 -230 {lab=s}
N 520 -200 600 -200 {lab=vin}
N 600 -200 600 -400 {lab=vin}
N 480 -200 440 -200 {lab=out}
N 520 -170 520 470 {lab=x}
N 520 500 520 600 {lab=vss}
N 480 500 440 500 {lab=nr}
N 520 400 780 400 {lab=x}
N 780 400 780 470 {lab=x}
N 780 500 780 600 {lab=vss}
N 820 500 820 440 {lab=x}
N 820 440 780 440 {lab=x}
N 820 500 980 500 {lab=x}
N 1020 500 1020 600 {lab=vss}
N 1020 470 1020 -270 {lab=z}
N 1020 -300 1020 -400 {lab=vin}
N 1060 -300 1060 -240 {lab=z}
N 1060 -240 1020 -240 {lab=z}
N 1060 -300 1160 -300 {lab=z}
N 1200 -300 1200 -400 {lab=vin}
N 1200 -270 1200 -180 {lab=gate}
N 1200 -180 1260 -180 {lab=gate}
N 1560 -300 1560 -400 {lab=vin}
N 1480 -300 1520 -300 {lab=pbias}
N 1560 -270 1560 470 {lab=nr}
N 1560 500 1560 600 {lab=vss}
N 1600 500 1600 440 {lab=nr}
N 1600 440 1560 440 {lab=nr}
N 1400 -130 1400 -400 {lab=vin}
N 1400 -100 1440 -100 {lab=vin}
N 1440 -100 1440 -150 {lab=vin}
N 1440 -150 1400 -150 {lab=vin}
N 1360 -100 1320 -100 {lab=pbias}
N 1400 -70 1400 -20 {lab=z}
C {devices/iopin.sym} 0 -400 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=gate sim_pinnumber=2}
C {devices/iopin.sym} 420 120 0 0 {name=p3 lab=out sim_pinnumber=3}
C {devices/iopin.sym} 1480 -300 0 1 {name=p4 lab=pbias sim_pinnumber=4}
C {devices/iopin.sym} 0 600 0 1 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP W=100 L=0.5 nf=4 mult=15 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MS W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MSC W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=MNS W=2 L=8 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 1 {name=MXD W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MX W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -300 0 1 {name=MZD W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -300 0 0 {name=MCL W=1 L=1 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -300 0 0 {name=MPR W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 500 0 1 {name=MNR W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l1 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_wire.sym} 520 -250 0 1 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 520 200 0 1 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 440 500 0 0 {name=l5 sig_type=std_logic lab=nr}
C {devices/lab_wire.sym} 1020 200 0 1 {name=l6 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} 1560 200 0 1 {name=l8 sig_type=std_logic lab=nr}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -100 0 0 {name=MBZ W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l10 sig_type=std_logic lab=z}
