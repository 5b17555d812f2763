v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -160 0 -160 {lab=vin}
N 0 -160 0 -80 {lab=vin}
N -240 260 0 260 {lab=vss}
N 0 180 0 260 {lab=vss}
N -240 0 -120 0 {lab=ref}
N 120 0 240 0 {lab=out}
N -240 30 -120 30 {lab=trim4}
N -240 50 -120 50 {lab=trim3}
N -240 70 -120 70 {lab=trim2}
N -240 90 -120 90 {lab=trim1}
N -240 110 -120 110 {lab=trim0}
N -240 130 -120 130 {lab=trim_we}
C {devices/iopin.sym} -240 -160 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} -240 260 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -240 0 0 1 {name=p3 lab=ref sim_pinnumber=3}
C {devices/iopin.sym} 240 0 0 0 {name=p4 lab=out sim_pinnumber=4}
C {devices/ipin.sym} -240 30 0 0 {name=p5 lab=trim4 sim_pinnumber=5}
C {devices/ipin.sym} -240 50 0 0 {name=p6 lab=trim3 sim_pinnumber=6}
C {devices/ipin.sym} -240 70 0 0 {name=p7 lab=trim2 sim_pinnumber=7}
C {devices/ipin.sym} -240 90 0 0 {name=p8 lab=trim1 sim_pinnumber=8}
C {devices/ipin.sym} -240 110 0 0 {name=p9 lab=trim0 sim_pinnumber=9}
C {devices/ipin.sym} -240 130 0 0 {name=p10 lab=trim_we sim_pinnumber=10}
C {nepreg.sym} 0 0 0 0 {name=x1}
