v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode error amplifier} -240 -520 0 0 0.4 0.4 {}
N -240 -400 1820 -400 {lab=vin}
N -240 200 1820 200 {lab=vss}
N -240 -200 540 -200 {lab=pbias}
N 580 -200 580 -400 {lab=vin}
N 580 -170 580 -140 {lab=tail}
N 20 -140 1140 -140 {lab=tail}
N 20 -80 20 -140 {lab=tail}
N 180 -80 180 -140 {lab=tail}
N 340 -80 340 -140 {lab=tail}
N 500 -80 500 -140 {lab=tail}
N 660 -80 660 -140 {lab=tail}
N 820 -80 820 -140 {lab=tail}
N 980 -80 980 -140 {lab=tail}
N 1140 -80 1140 -140 {lab=tail}
N 20 -50 20 -20 {lab=fa}
N 180 -50 180 -20 {lab=fa}
N 340 -50 340 -20 {lab=fa}
N 500 -50 500 -20 {lab=fa}
N 20 -20 540 -20 {lab=fa}
N 660 -50 660 -20 {lab=fbf}
N 820 -50 820 -20 {lab=fbf}
N 980 -50 980 -20 {lab=fbf}
N 1140 -50 1140 -20 {lab=fbf}
N 660 -20 1420 -20 {lab=fbf}
N -20 -80 -20 10 {lab=ref}
N 140 -80 140 10 {lab=ref}
N 300 -80 300 10 {lab=ref}
N 460 -80 460 10 {lab=ref}
N -240 10 460 10 {lab=ref}
N 620 -80 620 40 {lab=fb}
N 780 -80 780 40 {lab=fb}
N 940 -80 940 40 {lab=fb}
N 1100 -80 1100 40 {lab=fb}
N -240 40 1100 40 {lab=fb}
N 1420 -320 1420 -400 {lab=vin}
N 1420 -290 1420 -230 {lab=tb}
N 1420 -170 1420 -110 {lab=md}
N 1420 -50 1420 10 {lab=fbf}
N 1420 40 1420 200 {lab=vss}
N 1420 -200 1280 -200 {lab=vin}
N 1420 -80 1280 -80 {lab=vss}
N 1820 -320 1820 -400 {lab=vin}
N 1820 -290 1820 -230 {lab=ta}
N 1820 -170 1820 -110 {lab=gate}
N 1820 -50 1820 10 {lab=fa}
N 1820 40 1820 200 {lab=vss}
N 1820 -200 1960 -200 {lab=vin}
N 1820 -80 1960 -80 {lab=vss}
N 1460 -320 1780 -320 {lab=md}
N 1420 -140 1500 -140 {lab=md}
N 1500 -140 1500 -320 {lab=md}
N 1460 -200 1780 -200 {lab=pcasc}
N 1460 -80 1780 -80 {lab=ncasc}
N 1460 40 1780 40 {lab=nbias}
N 1820 -140 2040 -140 {lab=gate}
N 1820 -20 2040 -20 {lab=fa}
C {devices/iopin.sym} -240 -400 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} -240 200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -240 10 0 1 {name=p3 lab=ref sim_pinnumber=3}
C {devices/iopin.sym} -240 40 0 1 {name=p4 lab=fb sim_pinnumber=4}
C {devices/iopin.sym} 2040 -140 0 0 {name=p5 lab=gate sim_pinnumber=5}
C {devices/iopin.sym} 2040 -20 0 0 {name=p6 lab=fa sim_pinnumber=6}
C {devices/iopin.sym} -240 -200 0 1 {name=p7 lab=pbias sim_pinnumber=7}
C {devices/iopin.sym} 1780 -200 0 1 {name=p8 lab=pcasc sim_pinnumber=8}
C {devices/iopin.sym} 1780 40 0 1 {name=p9 lab=nbias sim_pinnumber=9}
C {devices/iopin.sym} 1780 -80 0 1 {name=p10 lab=ncasc sim_pinnumber=10}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -200 0 0 {name=MT W=48 L=4 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MA1 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -80 0 0 {name=MA2 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -80 0 0 {name=MA3 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -80 0 0 {name=MA4 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -80 0 0 {name=MB1 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -80 0 0 {name=MB2 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -80 0 0 {name=MB3 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -80 0 0 {name=MB4 W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 40 0 0 {name=MSA W=12 L=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 40 0 1 {name=MSB W=12 L=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -80 0 0 {name=MCA W=12 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -80 0 1 {name=MCB W=12 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MQA W=40 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -200 0 1 {name=MQB W=40 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -320 0 0 {name=MLA W=80 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -320 0 1 {name=MLB W=80 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 300 -140 0 0 {name=p11 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1300 -20 0 0 {name=p12 sig_type=std_logic lab=fbf}
C {devices/lab_pin.sym} 540 -20 0 1 {name=p13 sig_type=std_logic lab=fa}
C {devices/lab_wire.sym} 1420 -260 0 0 {name=p14 sig_type=std_logic lab=tb}
C {devices/lab_wire.sym} 1820 -260 0 0 {name=p15 sig_type=std_logic lab=ta}
C {devices/lab_wire.sym} 1640 -320 0 0 {name=p16 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=p17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=p18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -80 0 1 {name=p20 sig_type=std_logic lab=vss}
T {six core units, 12 uA} 700 -230 0 0 0.2 0.2 {}
T {ref side: 160 um2 a side, in weak inversion,
for a pair sigma of 1.4 mV; four units, so that
every unit draws its own mismatch} -20 80 0 0 0.2 0.2 {}
T {fb side: the same units as the ref side} 620 80 0 0 0.2 0.2 {}
T {load mirror: 320 um2 each for matching, with
a low Vdsat that leaves MQA room at fast_hot
and light load} 1520 -300 0 0 0.2 0.2 {}
T {PMOS cascodes, wide for a low Vdsat near vin} 1520 -180 0 0 0.2 0.2 {}
T {NMOS cascodes at the folding nodes, as tall
as the sinks so that their rings line up} 1520 -60 0 0 0.2 0.2 {}
T {sinks: six nbias units, 13 uA; strong inversion
keeps their share of the offset low, and the 7 uA
left for each branch carries Cff's charge on a
rising supply edge} 1480 60 0 0 0.2 0.2 {}
