v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Miller network, fast path and supply feed-forward} -220 -300 0 0 0.4 0.4 {}
N -200 -200 440 -200 {lab=fa}
N 440 -200 900 -200 {lab=fa}
N 900 -200 900 -90 {lab=fa}
N 900 -30 900 10 {lab=vin}
N 900 10 1080 10 {lab=vin}
N 440 -200 440 -90 {lab=fa}
N -200 -90 0 -90 {lab=gate}
N 0 -30 0 10 {lab=mid}
N 440 -30 440 70 {lab=out}
N 0 70 600 70 {lab=out}
N -20 40 -80 40 {lab=vss}
N -80 40 -80 140 {lab=vss}
N -200 140 -80 140 {lab=vss}
C {devices/iopin.sym} 1080 10 0 0 {name=p6 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 600 70 0 0 {name=p1 lab=out sim_pinnumber=2}
C {devices/iopin.sym} -200 -90 0 1 {name=p2 lab=gate sim_pinnumber=3}
C {devices/iopin.sym} -200 -200 0 1 {name=p3 lab=fa sim_pinnumber=4}
C {devices/iopin.sym} -200 140 0 1 {name=p4 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=CC W=30 L=11.25 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 40 0 0 {name=RZ L=2 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -60 0 0 {name=CF W=28.285 L=28.285 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -60 0 0 {name=CFF W=30 L=12.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 0 -10 0 0 {name=p5 sig_type=std_logic lab=mid}
T {2.7 pF in four units, picked by make size: a
small Cc for a fast crossover, which raises PSRR
at 1 MHz and shrinks the line step} 150 -80 0 0 0.2 0.2 {}
T {716 Ohm, near 1/gm of the pass
device at light load} 150 20 0 0 0.2 0.2 {}
T {3.2 pF in two units, the fast path into the
folding node, picked by make size; it holds
50 deg with the cascode gate decoupled} 460 -170 0 0 0.2 0.2 {}
T {3.0 pF in four units from vin, about Cc plus the
pass device's Cgd, so the gate follows vin on supply
edges; picked by make size nearest 20 dB at 1 MHz} 940 -180 0 0 0.2 0.2 {}
