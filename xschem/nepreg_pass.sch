v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1500 um in all: 5 mA with
0.9 V across at ss, -40 C,
gate at 1.37 V} 250 30 0 0 0.2 0.2 {}
N 0 -120 220 -120 {lab=vin}
N 220 0 220 -120 {lab=vin}
N 0 0 180 0 {lab=gate}
N 220 30 220 120 {lab=out}
N 220 120 420 120 {lab=out}
C {devices/iopin.sym} 0 -120 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=gate sim_pinnumber=2}
C {devices/iopin.sym} 420 120 0 0 {name=p3 lab=out sim_pinnumber=3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP W=100 L=0.5 nf=4 mult=15 model=pfet_g5v0d10v5 spiceprefix=X}
