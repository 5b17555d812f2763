v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 units of 2 pF,
100 pF in all} 215 45 0 0 0.2 0.2 {}
N 0 -120 200 -120 {lab=out}
N 200 -120 200 -30 {lab=out}
N 0 120 200 120 {lab=vss}
N 200 120 200 30 {lab=vss}
C {devices/iopin.sym} 0 -120 0 1 {name=p1 lab=out sim_pinnumber=1}
C {devices/iopin.sym} 0 120 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CO W=31.4 L=31.4 MF=50 model=cap_mim_m3_1 spiceprefix=X}
