v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -160 0 -160 {lab=vin}
N 0 -160 0 -80 {lab=vin}
N -240 160 0 160 {lab=vss}
N 0 80 0 160 {lab=vss}
N -240 0 -120 0 {lab=ref}
N 120 0 240 0 {lab=out}
C {devices/iopin.sym} -240 -160 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} -240 160 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -240 0 0 1 {name=p3 lab=ref sim_pinnumber=3}
C {devices/iopin.sym} 240 0 0 0 {name=p4 lab=out sim_pinnumber=4}
C {nepreg.sym} 0 0 0 0 {name=x1}
