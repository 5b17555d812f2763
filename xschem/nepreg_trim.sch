v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Out-good detector} 40 -2460 0 0 0.4 0.4 {}
T {okb is high while out is below about 1.0 to 1.35 V} 40 -2410 0 0 0.2 0.2 {}
T {Release delay} 640 -2460 0 0 0.4 0.4 {}
T {okd rises 4 to 8 us after out passes 1.5 V and falls within 2 us of a collapse} 640 -2410 0 0 0.2 0.2 {}
T {Write strobe shifter} 1340 -2460 0 0 0.4 0.4 {}
T {Write enable} 2200 -2460 0 0 0.4 0.4 {}
T {wen = weh and okd, so trim_we is ignored
while out is down and until okd rises} 2200 -2410 0 0 0.2 0.2 {}
T {Latches} 40 -560 0 0 0.4 0.4 {}
T {Each latch holds its bit at vin. While wen is high the stacks on q and qb write it
from trimN and trimbN, which swing from vss to out. Code 16 has q4, qb0 to qb3 at
vin and qb4, q0 to q3 at vss. The preset by su and the power-up skew give that code.} 40 -510 0 0 0.2 0.2 {}
T {MGP1 to MGP8: W 0.42 / L 20
in series, gates on out. They
pull okb up while out is low;
with out regulating they carry
under 40 nA, the cell's largest
static current} 440 -2240 0 0 0.2 0.2 {}
T {MGN1 to MGN3: W 0.42 / L 20
in series, weak against the
pull-up, so okb falls only
once out is above 1.0 to 1.35 V} 440 -1240 0 0 0.2 0.2 {}
T {CGB: 4 x 4 um MIM to vin
holds okb at vin on a
fast supply ramp} 400 -1380 0 0 0.2 0.2 {}
T {MRS: W 0.42 / L 1,
cuts the delay chain
off while okb is high} 930 -2260 0 0 0.2 0.2 {}
T {MRD1 to MRD8: W 0.42 / L 20
in series, gates at vss,
charge CRD, so okd rises
3 to 7 us after okb falls} 930 -2120 0 0 0.2 0.2 {}
T {CRD: 12 x 12 um MIM,
about 0.3 pF, sets
the delay} 1000 -980 0 0 0.2 0.2 {}
T {MRC: W 1 / L 0.5
empties CRD in ns
once okb rises} 840 -1020 0 0 0.2 0.2 {}
T {MOKP, MOKN: L 1
limits the crossover
current while okd
ramps slowly} 1170 -1500 0 0 0.2 0.2 {}
T {MWIP, MWIN: inverter
on out, minimum length,
makes trim_web} 1340 -1460 0 0 0.2 0.2 {}
T {MWP1, MWP2: W 0.42 / L 1,
weak, so MWN1 or MWN2
flips the pair with its
gate at 1 V} 1560 -2250 0 0 0.2 0.2 {}
T {MWN1, MWN2: W 2 / L 0.5,
gates on the out domain} 1840 -1520 0 0 0.2 0.2 {}
T {MEP1, MEP2: W 2 / L 0.5 in
series, charge the ten write
gates on wen in a few ns} 2380 -2250 0 0 0.2 0.2 {}
T {MEN1, MEN2: W 1 / L 0.5} 2380 -1520 0 0 0.2 0.2 {}
N 0 -2300 2700 -2300 {lab=vin}
N 0 -800 2700 -800 {lab=vss}
N 300 -2300 300 -2230 {lab=vin}
N 300 -2170 300 -2130 {}
N 300 -2070 300 -2030 {}
N 300 -1970 300 -1930 {}
N 300 -1870 300 -1830 {}
N 300 -1770 300 -1730 {}
N 300 -1670 300 -1630 {}
N 300 -1570 300 -1530 {}
N 240 -2200 240 -1100 {lab=out}
N 240 -2200 260 -2200 {lab=out}
N 240 -2100 260 -2100 {lab=out}
N 240 -2000 260 -2000 {lab=out}
N 240 -1900 260 -1900 {lab=out}
N 240 -1800 260 -1800 {lab=out}
N 240 -1700 260 -1700 {lab=out}
N 240 -1600 260 -1600 {lab=out}
N 240 -1500 260 -1500 {lab=out}
N 330 -2300 330 -1500 {lab=vin}
N 300 -2200 330 -2200 {lab=vin}
N 300 -2100 330 -2100 {lab=vin}
N 300 -2000 330 -2000 {lab=vin}
N 300 -1900 330 -1900 {lab=vin}
N 300 -1800 330 -1800 {lab=vin}
N 300 -1700 330 -1700 {lab=vin}
N 300 -1600 330 -1600 {lab=vin}
N 300 -1500 330 -1500 {lab=vin}
N 300 -1470 300 -1330 {lab=okb}
N 300 -1270 300 -1230 {}
N 300 -1170 300 -1130 {}
N 300 -1070 300 -800 {lab=vss}
N 240 -1300 260 -1300 {lab=out}
N 240 -1200 260 -1200 {lab=out}
N 240 -1100 260 -1100 {lab=out}
N 330 -1300 330 -800 {lab=vss}
N 300 -1300 330 -1300 {lab=vss}
N 300 -1200 330 -1200 {lab=vss}
N 300 -1100 330 -1100 {lab=vss}
N 120 -1650 240 -1650 {lab=out}
N 300 -1400 660 -1400 {lab=okb}
N 520 -1370 520 -1400 {lab=okb}
N 520 -1310 520 -1280 {lab=vin}
N 660 -2200 660 -1100 {lab=okb}
N 660 -2200 760 -2200 {lab=okb}
N 800 -2230 800 -2300 {lab=vin}
N 800 -2170 800 -2130 {}
N 800 -2070 800 -2030 {}
N 800 -1970 800 -1930 {}
N 800 -1870 800 -1830 {}
N 800 -1770 800 -1730 {}
N 800 -1670 800 -1630 {}
N 800 -1570 800 -1530 {}
N 800 -1470 800 -1430 {}
N 740 -2100 740 -1340 {lab=vss}
N 740 -2100 760 -2100 {lab=vss}
N 740 -2000 760 -2000 {lab=vss}
N 740 -1900 760 -1900 {lab=vss}
N 740 -1800 760 -1800 {lab=vss}
N 740 -1700 760 -1700 {lab=vss}
N 740 -1600 760 -1600 {lab=vss}
N 740 -1500 760 -1500 {lab=vss}
N 740 -1400 760 -1400 {lab=vss}
N 830 -2300 830 -1400 {lab=vin}
N 800 -2200 830 -2200 {lab=vin}
N 800 -2100 830 -2100 {lab=vin}
N 800 -2000 830 -2000 {lab=vin}
N 800 -1900 830 -1900 {lab=vin}
N 800 -1800 830 -1800 {lab=vin}
N 800 -1700 830 -1700 {lab=vin}
N 800 -1600 830 -1600 {lab=vin}
N 800 -1500 830 -1500 {lab=vin}
N 800 -1400 830 -1400 {lab=vin}
N 800 -1370 800 -1130 {lab=okd}
N 660 -1100 760 -1100 {lab=okb}
N 800 -1070 800 -800 {lab=vss}
N 800 -1100 830 -1100 {lab=vss}
N 830 -1100 830 -1040 {lab=vss}
N 830 -1040 800 -1040 {lab=vss}
N 800 -1250 1060 -1250 {lab=okd}
N 950 -1220 950 -1250 {lab=okd}
N 950 -1160 950 -800 {lab=vss}
N 1120 -1430 1120 -2300 {lab=vin}
N 1120 -1400 1150 -1400 {lab=vin}
N 1150 -1400 1150 -1460 {lab=vin}
N 1150 -1460 1120 -1460 {lab=vin}
N 1120 -1370 1120 -1130 {lab=okdb}
N 1120 -1070 1120 -800 {lab=vss}
N 1120 -1100 1150 -1100 {lab=vss}
N 1150 -1100 1150 -1040 {lab=vss}
N 1150 -1040 1120 -1040 {lab=vss}
N 1080 -1400 1060 -1400 {lab=okd}
N 1080 -1100 1060 -1100 {lab=okd}
N 1060 -1400 1060 -1100 {lab=okd}
N 1120 -1250 1200 -1250 {lab=okdb}
N 1500 -1730 1500 -1770 {lab=out}
N 1500 -1770 1540 -1770 {lab=out}
N 1500 -1700 1540 -1700 {lab=out}
N 1540 -1700 1540 -1770 {lab=out}
N 1500 -1520 1500 -1480 {lab=vss}
N 1500 -1550 1540 -1550 {lab=vss}
N 1540 -1550 1540 -1480 {lab=vss}
N 1500 -1480 1540 -1480 {lab=vss}
N 1500 -1670 1500 -1580 {lab=trim_web}
N 1500 -1625 1580 -1625 {lab=trim_web}
N 1460 -1700 1440 -1700 {lab=trim_we}
N 1460 -1550 1440 -1550 {lab=trim_we}
N 1440 -1700 1440 -1550 {lab=trim_we}
N 1360 -1625 1440 -1625 {lab=trim_we}
N 1820 -2130 1820 -2300 {lab=vin}
N 1980 -2130 1980 -2300 {lab=vin}
N 1820 -2100 1850 -2100 {lab=vin}
N 1850 -2100 1850 -2300 {lab=vin}
N 1980 -2100 1950 -2100 {lab=vin}
N 1950 -2100 1950 -2300 {lab=vin}
N 1820 -1570 1820 -800 {lab=vss}
N 1980 -1570 1980 -800 {lab=vss}
N 1820 -1600 1850 -1600 {lab=vss}
N 1850 -1600 1850 -1540 {lab=vss}
N 1850 -1540 1820 -1540 {lab=vss}
N 1980 -1600 1950 -1600 {lab=vss}
N 1950 -1600 1950 -1540 {lab=vss}
N 1950 -1540 1980 -1540 {lab=vss}
N 1820 -2070 1820 -1630 {lab=wehb}
N 1980 -2070 1980 -1630 {lab=weh}
N 1780 -2100 1750 -2100 {lab=weh}
N 1750 -2100 1750 -1900 {lab=weh}
N 1750 -1900 1980 -1900 {lab=weh}
N 2020 -2100 2050 -2100 {lab=wehb}
N 2050 -2100 2050 -1870 {lab=wehb}
N 2050 -1870 1820 -1870 {lab=wehb}
N 1780 -1600 1750 -1600 {lab=trim_we}
N 2020 -1600 2050 -1600 {lab=trim_web}
N 2320 -2130 2320 -2300 {lab=vin}
N 2320 -2070 2320 -2010 {}
N 2320 -2100 2350 -2100 {lab=vin}
N 2350 -2100 2350 -2300 {lab=vin}
N 2320 -1980 2350 -1980 {lab=vin}
N 2350 -1980 2350 -2100 {lab=vin}
N 2280 -2100 2250 -2100 {lab=okdb}
N 2280 -1980 2250 -1980 {lab=wehb}
N 2320 -1950 2320 -1630 {lab=wen}
N 2320 -1570 2320 -800 {lab=vss}
N 2320 -1600 2350 -1600 {lab=vss}
N 2350 -1600 2350 -1540 {lab=vss}
N 2350 -1540 2320 -1540 {lab=vss}
N 2280 -1600 2250 -1600 {lab=okdb}
N 2480 -1570 2480 -800 {lab=vss}
N 2480 -1600 2450 -1600 {lab=vss}
N 2450 -1600 2450 -1540 {lab=vss}
N 2450 -1540 2480 -1540 {lab=vss}
N 2520 -1600 2550 -1600 {lab=wehb}
N 2320 -1700 2480 -1700 {lab=wen}
N 2480 -1700 2480 -1630 {lab=wen}
N 2480 -1700 2600 -1700 {lab=wen}
C {devices/iopin.sym} 0 -2300 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 0 -800 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} 120 -1650 0 1 {name=p3 lab=out sim_pinnumber=3}
C {devices/ipin.sym} 1360 -1625 0 0 {name=p10 lab=trim_we sim_pinnumber=10}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -2200 0 0 {name=MGP1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -2100 0 0 {name=MGP2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -2000 0 0 {name=MGP3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1900 0 0 {name=MGP4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1800 0 0 {name=MGP5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1700 0 0 {name=MGP6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1600 0 0 {name=MGP7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1500 0 0 {name=MGP8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -1300 0 0 {name=MGN1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -1200 0 0 {name=MGN2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -1100 0 0 {name=MGN3 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 300 -1440 0 1 {name=l1 sig_type=std_logic lab=okb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -1340 0 0 {name=CGB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1280 0 1 {name=l2 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -2200 0 0 {name=MRS W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -2100 0 0 {name=MRD1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -2000 0 0 {name=MRD2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1900 0 0 {name=MRD3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1800 0 0 {name=MRD4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1700 0 0 {name=MRD5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1600 0 0 {name=MRD6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1500 0 0 {name=MRD7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1400 0 0 {name=MRD8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1340 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -1100 0 0 {name=MRC W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 900 -1250 0 0 {name=l4 sig_type=std_logic lab=okd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -1190 0 0 {name=CRD W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -1400 0 0 {name=MOKP W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -1100 0 0 {name=MOKN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1250 0 1 {name=l5 sig_type=std_logic lab=okdb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -1700 0 0 {name=MWIP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -1550 0 0 {name=MWIN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -1770 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1540 -1480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -1625 0 1 {name=l8 sig_type=std_logic lab=trim_web}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -2100 0 0 {name=MWP1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -2100 0 1 {name=MWP2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1600 0 0 {name=MWN1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -1600 0 1 {name=MWN2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 1820 -1750 0 1 {name=l9 sig_type=std_logic lab=wehb}
C {devices/lab_wire.sym} 1980 -1750 0 0 {name=l10 sig_type=std_logic lab=weh}
C {devices/lab_pin.sym} 1750 -1600 0 0 {name=l11 sig_type=std_logic lab=trim_we}
C {devices/lab_pin.sym} 2050 -1600 0 1 {name=l12 sig_type=std_logic lab=trim_web}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -2100 0 0 {name=MEP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -1980 0 0 {name=MEP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -1600 0 0 {name=MEN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -1600 0 1 {name=MEN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -2100 0 0 {name=l13 sig_type=std_logic lab=okdb}
C {devices/lab_pin.sym} 2250 -1980 0 0 {name=l14 sig_type=std_logic lab=wehb}
C {devices/lab_pin.sym} 2250 -1600 0 0 {name=l15 sig_type=std_logic lab=okdb}
C {devices/lab_pin.sym} 2550 -1600 0 1 {name=l16 sig_type=std_logic lab=wehb}
C {devices/lab_pin.sym} 2600 -1700 0 1 {name=l17 sig_type=std_logic lab=wen}
T {Bit 0} 120 -420 0 0 0.4 0.4 {}
T {MTP0, MTN0: inverter on
out makes trimb0, minimum
length, drives one gate} 1040 -330 0 0 0.2 0.2 {}
T {MQP0: W 0.42 / L 8, the weak
pull-up of q0, so q0
starts low at power-up} 560 -100 0 0 0.2 0.2 {}
T {MBP0: W 0.42 / L 1, eight
times MQP0, weak enough
for the write stack} 1060 -100 0 0 0.2 0.2 {}
T {MQN0: W 1 / L 0.5,
strong pull-down on
the node that starts
low} 560 640 0 0 0.2 0.2 {}
T {MBN0: W 0.42 / L 2,
weak, adds to the
power-up skew} 880 660 0 0 0.2 0.2 {}
T {MQE0, MQD0, MBE0, MBD0: W 2 / L 0.5 stacks,
write against MBP0 with their gates at 0.9
to 1.25 V, 0.35 V below the lowest out} 560 830 0 0 0.2 0.2 {}
T {MPS0: W 0.42 / L 0.5,
presets q0 low while
su is high, a small
load on su} 320 830 0 0 0.2 0.2 {}
T {CQ0: 4 x 4 um MIM,
about 35 fF, keeps q0
low on a fast ramp} 120 960 0 0 0.2 0.2 {}
T {MOBP0, MOBN0 and MOP0, MON0: W 2 / W 1,
L 0.5, drive the switch gates (16 on each of
sel0 and selb0) within a few ns} 1000 960 0 0 0.2 0.2 {}
N 0 0 9000 0 {lab=vin}
N 0 800 9000 800 {lab=vss}
N 900 -330 900 -370 {lab=out}
N 900 -370 940 -370 {lab=out}
N 900 -300 940 -300 {lab=out}
N 940 -300 940 -370 {lab=out}
N 900 -270 900 -190 {lab=trimb0}
N 900 -130 900 -90 {lab=vss}
N 900 -160 940 -160 {lab=vss}
N 940 -160 940 -90 {lab=vss}
N 900 -90 940 -90 {lab=vss}
N 840 -300 840 -160 {lab=trim0}
N 840 -300 860 -300 {lab=trim0}
N 840 -160 860 -160 {lab=trim0}
N 760 -230 840 -230 {lab=trim0}
N 900 -230 980 -230 {lab=trimb0}
N 820 70 820 0 {lab=vin}
N 980 70 980 0 {lab=vin}
N 820 100 850 100 {lab=vin}
N 850 100 850 0 {lab=vin}
N 980 100 950 100 {lab=vin}
N 950 100 950 0 {lab=vin}
N 820 130 820 370 {lab=q0}
N 980 130 980 370 {lab=qb0}
N 820 430 820 800 {lab=vss}
N 820 400 850 400 {lab=vss}
N 850 400 850 460 {lab=vss}
N 850 460 820 460 {lab=vss}
N 980 430 980 800 {lab=vss}
N 980 400 950 400 {lab=vss}
N 950 400 950 460 {lab=vss}
N 950 460 980 460 {lab=vss}
N 1020 100 1050 100 {lab=q0}
N 1020 400 1050 400 {lab=q0}
N 1050 100 1050 400 {lab=q0}
N 820 220 1050 220 {lab=q0}
N 780 100 750 100 {lab=qb0}
N 780 400 750 400 {lab=qb0}
N 750 100 750 400 {lab=qb0}
N 980 250 750 250 {lab=qb0}
N 260 300 820 300 {lab=q0}
N 980 300 1540 300 {lab=qb0}
N 640 430 640 300 {lab=q0}
N 640 490 640 550 {}
N 640 610 640 800 {lab=vss}
N 600 460 570 460 {lab=wen}
N 640 460 670 460 {lab=vss}
N 600 580 570 580 {lab=trimb0}
N 640 580 670 580 {lab=vss}
N 670 580 670 640 {lab=vss}
N 670 640 640 640 {lab=vss}
N 480 430 480 300 {lab=q0}
N 480 490 480 800 {lab=vss}
N 440 460 410 460 {lab=su}
N 480 460 510 460 {lab=vss}
N 510 460 510 520 {lab=vss}
N 510 520 480 520 {lab=vss}
N 350 430 350 300 {lab=q0}
N 350 490 350 800 {lab=vss}
N 200 70 200 0 {lab=vin}
N 200 100 170 100 {lab=vin}
N 170 100 170 0 {lab=vin}
N 200 130 200 470 {lab=selb0}
N 200 530 200 800 {lab=vss}
N 200 500 170 500 {lab=vss}
N 170 500 170 560 {lab=vss}
N 170 560 200 560 {lab=vss}
N 240 100 260 100 {lab=q0}
N 240 500 260 500 {lab=q0}
N 260 100 260 500 {lab=q0}
N 200 300 120 300 {lab=selb0}
N 1160 430 1160 300 {lab=qb0}
N 1160 490 1160 550 {}
N 1160 610 1160 800 {lab=vss}
N 1200 460 1230 460 {lab=wen}
N 1160 460 1130 460 {lab=vss}
N 1200 580 1230 580 {lab=trim0}
N 1160 580 1130 580 {lab=vss}
N 1130 580 1130 640 {lab=vss}
N 1130 640 1160 640 {lab=vss}
N 1600 70 1600 0 {lab=vin}
N 1600 100 1630 100 {lab=vin}
N 1630 100 1630 0 {lab=vin}
N 1600 130 1600 470 {lab=sel0}
N 1600 530 1600 800 {lab=vss}
N 1600 500 1630 500 {lab=vss}
N 1630 500 1630 560 {lab=vss}
N 1630 560 1600 560 {lab=vss}
N 1560 100 1540 100 {lab=qb0}
N 1560 500 1540 500 {lab=qb0}
N 1540 100 1540 500 {lab=qb0}
N 1600 300 1680 300 {lab=sel0}
C {devices/lab_pin.sym} 0 0 0 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 800 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 40 650 0 0 {name=p4 lab=su sim_pinnumber=4}
C {devices/lab_pin.sym} 410 460 0 0 {name=l79 sig_type=std_logic lab=su}
C {devices/ipin.sym} 760 -230 0 0 {name=p5 lab=trim0 sim_pinnumber=5}
C {devices/opin.sym} 1680 300 0 0 {name=p11 lab=sel0 sim_pinnumber=11}
C {devices/opin.sym} 120 300 0 1 {name=p16 lab=selb0 sim_pinnumber=16}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -300 0 0 {name=MTP0 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -160 0 0 {name=MTN0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l22 sig_type=std_logic lab=trimb0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MQP0 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 1 {name=MBP0 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MQN0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 1 {name=MBN0 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 820 170 0 1 {name=l23 sig_type=std_logic lab=q0}
C {devices/lab_wire.sym} 980 170 0 0 {name=l24 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 460 0 0 {name=MQE0 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 580 0 0 {name=MQD0 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 570 460 0 0 {name=l25 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 670 460 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 580 0 0 {name=l27 sig_type=std_logic lab=trimb0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 460 0 0 {name=MPS0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 460 0 0 {name=CQ0 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 100 0 1 {name=MOBP0 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 500 0 1 {name=MOBN0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 460 0 1 {name=MBE0 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 580 0 1 {name=MBD0 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1230 460 0 1 {name=l28 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1130 460 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 580 0 1 {name=l30 sig_type=std_logic lab=trim0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 100 0 0 {name=MOP0 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 500 0 0 {name=MON0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {Bit 1} 1920 -420 0 0 0.4 0.4 {}
T {Devices and sizes as bit 0} 1920 -370 0 0 0.2 0.2 {}
N 2700 -330 2700 -370 {lab=out}
N 2700 -370 2740 -370 {lab=out}
N 2700 -300 2740 -300 {lab=out}
N 2740 -300 2740 -370 {lab=out}
N 2700 -270 2700 -190 {lab=trimb1}
N 2700 -130 2700 -90 {lab=vss}
N 2700 -160 2740 -160 {lab=vss}
N 2740 -160 2740 -90 {lab=vss}
N 2700 -90 2740 -90 {lab=vss}
N 2640 -300 2640 -160 {lab=trim1}
N 2640 -300 2660 -300 {lab=trim1}
N 2640 -160 2660 -160 {lab=trim1}
N 2560 -230 2640 -230 {lab=trim1}
N 2700 -230 2780 -230 {lab=trimb1}
N 2620 70 2620 0 {lab=vin}
N 2780 70 2780 0 {lab=vin}
N 2620 100 2650 100 {lab=vin}
N 2650 100 2650 0 {lab=vin}
N 2780 100 2750 100 {lab=vin}
N 2750 100 2750 0 {lab=vin}
N 2620 130 2620 370 {lab=q1}
N 2780 130 2780 370 {lab=qb1}
N 2620 430 2620 800 {lab=vss}
N 2620 400 2650 400 {lab=vss}
N 2650 400 2650 460 {lab=vss}
N 2650 460 2620 460 {lab=vss}
N 2780 430 2780 800 {lab=vss}
N 2780 400 2750 400 {lab=vss}
N 2750 400 2750 460 {lab=vss}
N 2750 460 2780 460 {lab=vss}
N 2820 100 2850 100 {lab=q1}
N 2820 400 2850 400 {lab=q1}
N 2850 100 2850 400 {lab=q1}
N 2620 220 2850 220 {lab=q1}
N 2580 100 2550 100 {lab=qb1}
N 2580 400 2550 400 {lab=qb1}
N 2550 100 2550 400 {lab=qb1}
N 2780 250 2550 250 {lab=qb1}
N 2060 300 2620 300 {lab=q1}
N 2780 300 3340 300 {lab=qb1}
N 2440 430 2440 300 {lab=q1}
N 2440 490 2440 550 {}
N 2440 610 2440 800 {lab=vss}
N 2400 460 2370 460 {lab=wen}
N 2440 460 2470 460 {lab=vss}
N 2400 580 2370 580 {lab=trimb1}
N 2440 580 2470 580 {lab=vss}
N 2470 580 2470 640 {lab=vss}
N 2470 640 2440 640 {lab=vss}
N 2280 430 2280 300 {lab=q1}
N 2280 490 2280 800 {lab=vss}
N 2240 460 2210 460 {lab=su}
N 2280 460 2310 460 {lab=vss}
N 2310 460 2310 520 {lab=vss}
N 2310 520 2280 520 {lab=vss}
N 2150 430 2150 300 {lab=q1}
N 2150 490 2150 800 {lab=vss}
N 2000 70 2000 0 {lab=vin}
N 2000 100 1970 100 {lab=vin}
N 1970 100 1970 0 {lab=vin}
N 2000 130 2000 470 {lab=selb1}
N 2000 530 2000 800 {lab=vss}
N 2000 500 1970 500 {lab=vss}
N 1970 500 1970 560 {lab=vss}
N 1970 560 2000 560 {lab=vss}
N 2040 100 2060 100 {lab=q1}
N 2040 500 2060 500 {lab=q1}
N 2060 100 2060 500 {lab=q1}
N 2000 300 1920 300 {lab=selb1}
N 2960 430 2960 300 {lab=qb1}
N 2960 490 2960 550 {}
N 2960 610 2960 800 {lab=vss}
N 3000 460 3030 460 {lab=wen}
N 2960 460 2930 460 {lab=vss}
N 3000 580 3030 580 {lab=trim1}
N 2960 580 2930 580 {lab=vss}
N 2930 580 2930 640 {lab=vss}
N 2930 640 2960 640 {lab=vss}
N 3400 70 3400 0 {lab=vin}
N 3400 100 3430 100 {lab=vin}
N 3430 100 3430 0 {lab=vin}
N 3400 130 3400 470 {lab=sel1}
N 3400 530 3400 800 {lab=vss}
N 3400 500 3430 500 {lab=vss}
N 3430 500 3430 560 {lab=vss}
N 3430 560 3400 560 {lab=vss}
N 3360 100 3340 100 {lab=qb1}
N 3360 500 3340 500 {lab=qb1}
N 3340 100 3340 500 {lab=qb1}
N 3400 300 3480 300 {lab=sel1}
C {devices/ipin.sym} 2560 -230 0 0 {name=p6 lab=trim1 sim_pinnumber=6}
C {devices/opin.sym} 3480 300 0 0 {name=p12 lab=sel1 sim_pinnumber=12}
C {devices/opin.sym} 1920 300 0 1 {name=p17 lab=selb1 sim_pinnumber=17}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -300 0 0 {name=MTP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 -160 0 0 {name=MTN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -370 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2740 -90 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -230 0 1 {name=l33 sig_type=std_logic lab=trimb1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 100 0 0 {name=MQP1 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 100 0 1 {name=MBP1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 400 0 0 {name=MQN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 400 0 1 {name=MBN1 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 2620 170 0 1 {name=l34 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 2780 170 0 0 {name=l35 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 460 0 0 {name=MQE1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 580 0 0 {name=MQD1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2370 460 0 0 {name=l36 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 2470 460 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 580 0 0 {name=l38 sig_type=std_logic lab=trimb1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 460 0 0 {name=MPS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2210 460 0 0 {name=l39 sig_type=std_logic lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 460 0 0 {name=CQ1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 100 0 1 {name=MOBP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 500 0 1 {name=MOBN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 460 0 1 {name=MBE1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 580 0 1 {name=MBD1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3030 460 0 1 {name=l40 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 2930 460 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3030 580 0 1 {name=l42 sig_type=std_logic lab=trim1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 100 0 0 {name=MOP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 500 0 0 {name=MON1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {Bit 2} 3720 -420 0 0 0.4 0.4 {}
T {Devices and sizes as bit 0} 3720 -370 0 0 0.2 0.2 {}
N 4500 -330 4500 -370 {lab=out}
N 4500 -370 4540 -370 {lab=out}
N 4500 -300 4540 -300 {lab=out}
N 4540 -300 4540 -370 {lab=out}
N 4500 -270 4500 -190 {lab=trimb2}
N 4500 -130 4500 -90 {lab=vss}
N 4500 -160 4540 -160 {lab=vss}
N 4540 -160 4540 -90 {lab=vss}
N 4500 -90 4540 -90 {lab=vss}
N 4440 -300 4440 -160 {lab=trim2}
N 4440 -300 4460 -300 {lab=trim2}
N 4440 -160 4460 -160 {lab=trim2}
N 4360 -230 4440 -230 {lab=trim2}
N 4500 -230 4580 -230 {lab=trimb2}
N 4420 70 4420 0 {lab=vin}
N 4580 70 4580 0 {lab=vin}
N 4420 100 4450 100 {lab=vin}
N 4450 100 4450 0 {lab=vin}
N 4580 100 4550 100 {lab=vin}
N 4550 100 4550 0 {lab=vin}
N 4420 130 4420 370 {lab=q2}
N 4580 130 4580 370 {lab=qb2}
N 4420 430 4420 800 {lab=vss}
N 4420 400 4450 400 {lab=vss}
N 4450 400 4450 460 {lab=vss}
N 4450 460 4420 460 {lab=vss}
N 4580 430 4580 800 {lab=vss}
N 4580 400 4550 400 {lab=vss}
N 4550 400 4550 460 {lab=vss}
N 4550 460 4580 460 {lab=vss}
N 4620 100 4650 100 {lab=q2}
N 4620 400 4650 400 {lab=q2}
N 4650 100 4650 400 {lab=q2}
N 4420 220 4650 220 {lab=q2}
N 4380 100 4350 100 {lab=qb2}
N 4380 400 4350 400 {lab=qb2}
N 4350 100 4350 400 {lab=qb2}
N 4580 250 4350 250 {lab=qb2}
N 3860 300 4420 300 {lab=q2}
N 4580 300 5140 300 {lab=qb2}
N 4240 430 4240 300 {lab=q2}
N 4240 490 4240 550 {}
N 4240 610 4240 800 {lab=vss}
N 4200 460 4170 460 {lab=wen}
N 4240 460 4270 460 {lab=vss}
N 4200 580 4170 580 {lab=trimb2}
N 4240 580 4270 580 {lab=vss}
N 4270 580 4270 640 {lab=vss}
N 4270 640 4240 640 {lab=vss}
N 4080 430 4080 300 {lab=q2}
N 4080 490 4080 800 {lab=vss}
N 4040 460 4010 460 {lab=su}
N 4080 460 4110 460 {lab=vss}
N 4110 460 4110 520 {lab=vss}
N 4110 520 4080 520 {lab=vss}
N 3950 430 3950 300 {lab=q2}
N 3950 490 3950 800 {lab=vss}
N 3800 70 3800 0 {lab=vin}
N 3800 100 3770 100 {lab=vin}
N 3770 100 3770 0 {lab=vin}
N 3800 130 3800 470 {lab=selb2}
N 3800 530 3800 800 {lab=vss}
N 3800 500 3770 500 {lab=vss}
N 3770 500 3770 560 {lab=vss}
N 3770 560 3800 560 {lab=vss}
N 3840 100 3860 100 {lab=q2}
N 3840 500 3860 500 {lab=q2}
N 3860 100 3860 500 {lab=q2}
N 3800 300 3720 300 {lab=selb2}
N 4760 430 4760 300 {lab=qb2}
N 4760 490 4760 550 {}
N 4760 610 4760 800 {lab=vss}
N 4800 460 4830 460 {lab=wen}
N 4760 460 4730 460 {lab=vss}
N 4800 580 4830 580 {lab=trim2}
N 4760 580 4730 580 {lab=vss}
N 4730 580 4730 640 {lab=vss}
N 4730 640 4760 640 {lab=vss}
N 5200 70 5200 0 {lab=vin}
N 5200 100 5230 100 {lab=vin}
N 5230 100 5230 0 {lab=vin}
N 5200 130 5200 470 {lab=sel2}
N 5200 530 5200 800 {lab=vss}
N 5200 500 5230 500 {lab=vss}
N 5230 500 5230 560 {lab=vss}
N 5230 560 5200 560 {lab=vss}
N 5160 100 5140 100 {lab=qb2}
N 5160 500 5140 500 {lab=qb2}
N 5140 100 5140 500 {lab=qb2}
N 5200 300 5280 300 {lab=sel2}
C {devices/ipin.sym} 4360 -230 0 0 {name=p7 lab=trim2 sim_pinnumber=7}
C {devices/opin.sym} 5280 300 0 0 {name=p13 lab=sel2 sim_pinnumber=13}
C {devices/opin.sym} 3720 300 0 1 {name=p18 lab=selb2 sim_pinnumber=18}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 -300 0 0 {name=MTP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 -160 0 0 {name=MTN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4540 -370 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4540 -90 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 -230 0 1 {name=l45 sig_type=std_logic lab=trimb2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 100 0 0 {name=MQP2 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 100 0 1 {name=MBP2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 400 0 0 {name=MQN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 400 0 1 {name=MBN2 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 4420 170 0 1 {name=l46 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 4580 170 0 0 {name=l47 sig_type=std_logic lab=qb2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 460 0 0 {name=MQE2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 580 0 0 {name=MQD2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4170 460 0 0 {name=l48 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 4270 460 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4170 580 0 0 {name=l50 sig_type=std_logic lab=trimb2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 460 0 0 {name=MPS2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4010 460 0 0 {name=l51 sig_type=std_logic lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 460 0 0 {name=CQ2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3820 100 0 1 {name=MOBP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3820 500 0 1 {name=MOBN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4780 460 0 1 {name=MBE2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4780 580 0 1 {name=MBD2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4830 460 0 1 {name=l52 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 4730 460 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4830 580 0 1 {name=l54 sig_type=std_logic lab=trim2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5180 100 0 0 {name=MOP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5180 500 0 0 {name=MON2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {Bit 3} 5520 -420 0 0 0.4 0.4 {}
T {Devices and sizes as bit 0} 5520 -370 0 0 0.2 0.2 {}
N 6300 -330 6300 -370 {lab=out}
N 6300 -370 6340 -370 {lab=out}
N 6300 -300 6340 -300 {lab=out}
N 6340 -300 6340 -370 {lab=out}
N 6300 -270 6300 -190 {lab=trimb3}
N 6300 -130 6300 -90 {lab=vss}
N 6300 -160 6340 -160 {lab=vss}
N 6340 -160 6340 -90 {lab=vss}
N 6300 -90 6340 -90 {lab=vss}
N 6240 -300 6240 -160 {lab=trim3}
N 6240 -300 6260 -300 {lab=trim3}
N 6240 -160 6260 -160 {lab=trim3}
N 6160 -230 6240 -230 {lab=trim3}
N 6300 -230 6380 -230 {lab=trimb3}
N 6220 70 6220 0 {lab=vin}
N 6380 70 6380 0 {lab=vin}
N 6220 100 6250 100 {lab=vin}
N 6250 100 6250 0 {lab=vin}
N 6380 100 6350 100 {lab=vin}
N 6350 100 6350 0 {lab=vin}
N 6220 130 6220 370 {lab=q3}
N 6380 130 6380 370 {lab=qb3}
N 6220 430 6220 800 {lab=vss}
N 6220 400 6250 400 {lab=vss}
N 6250 400 6250 460 {lab=vss}
N 6250 460 6220 460 {lab=vss}
N 6380 430 6380 800 {lab=vss}
N 6380 400 6350 400 {lab=vss}
N 6350 400 6350 460 {lab=vss}
N 6350 460 6380 460 {lab=vss}
N 6420 100 6450 100 {lab=q3}
N 6420 400 6450 400 {lab=q3}
N 6450 100 6450 400 {lab=q3}
N 6220 220 6450 220 {lab=q3}
N 6180 100 6150 100 {lab=qb3}
N 6180 400 6150 400 {lab=qb3}
N 6150 100 6150 400 {lab=qb3}
N 6380 250 6150 250 {lab=qb3}
N 5660 300 6220 300 {lab=q3}
N 6380 300 6940 300 {lab=qb3}
N 6040 430 6040 300 {lab=q3}
N 6040 490 6040 550 {}
N 6040 610 6040 800 {lab=vss}
N 6000 460 5970 460 {lab=wen}
N 6040 460 6070 460 {lab=vss}
N 6000 580 5970 580 {lab=trimb3}
N 6040 580 6070 580 {lab=vss}
N 6070 580 6070 640 {lab=vss}
N 6070 640 6040 640 {lab=vss}
N 5880 430 5880 300 {lab=q3}
N 5880 490 5880 800 {lab=vss}
N 5840 460 5810 460 {lab=su}
N 5880 460 5910 460 {lab=vss}
N 5910 460 5910 520 {lab=vss}
N 5910 520 5880 520 {lab=vss}
N 5750 430 5750 300 {lab=q3}
N 5750 490 5750 800 {lab=vss}
N 5600 70 5600 0 {lab=vin}
N 5600 100 5570 100 {lab=vin}
N 5570 100 5570 0 {lab=vin}
N 5600 130 5600 470 {lab=selb3}
N 5600 530 5600 800 {lab=vss}
N 5600 500 5570 500 {lab=vss}
N 5570 500 5570 560 {lab=vss}
N 5570 560 5600 560 {lab=vss}
N 5640 100 5660 100 {lab=q3}
N 5640 500 5660 500 {lab=q3}
N 5660 100 5660 500 {lab=q3}
N 5600 300 5520 300 {lab=selb3}
N 6560 430 6560 300 {lab=qb3}
N 6560 490 6560 550 {}
N 6560 610 6560 800 {lab=vss}
N 6600 460 6630 460 {lab=wen}
N 6560 460 6530 460 {lab=vss}
N 6600 580 6630 580 {lab=trim3}
N 6560 580 6530 580 {lab=vss}
N 6530 580 6530 640 {lab=vss}
N 6530 640 6560 640 {lab=vss}
N 7000 70 7000 0 {lab=vin}
N 7000 100 7030 100 {lab=vin}
N 7030 100 7030 0 {lab=vin}
N 7000 130 7000 470 {lab=sel3}
N 7000 530 7000 800 {lab=vss}
N 7000 500 7030 500 {lab=vss}
N 7030 500 7030 560 {lab=vss}
N 7030 560 7000 560 {lab=vss}
N 6960 100 6940 100 {lab=qb3}
N 6960 500 6940 500 {lab=qb3}
N 6940 100 6940 500 {lab=qb3}
N 7000 300 7080 300 {lab=sel3}
C {devices/ipin.sym} 6160 -230 0 0 {name=p8 lab=trim3 sim_pinnumber=8}
C {devices/opin.sym} 7080 300 0 0 {name=p14 lab=sel3 sim_pinnumber=14}
C {devices/opin.sym} 5520 300 0 1 {name=p19 lab=selb3 sim_pinnumber=19}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6280 -300 0 0 {name=MTP3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6280 -160 0 0 {name=MTN3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6340 -370 0 1 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 6340 -90 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6380 -230 0 1 {name=l57 sig_type=std_logic lab=trimb3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6200 100 0 0 {name=MQP3 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 100 0 1 {name=MBP3 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6200 400 0 0 {name=MQN3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 400 0 1 {name=MBN3 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 6220 170 0 1 {name=l58 sig_type=std_logic lab=q3}
C {devices/lab_wire.sym} 6380 170 0 0 {name=l59 sig_type=std_logic lab=qb3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6020 460 0 0 {name=MQE3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6020 580 0 0 {name=MQD3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5970 460 0 0 {name=l60 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 6070 460 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5970 580 0 0 {name=l62 sig_type=std_logic lab=trimb3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5860 460 0 0 {name=MPS3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5810 460 0 0 {name=l63 sig_type=std_logic lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5750 460 0 0 {name=CQ3 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5620 100 0 1 {name=MOBP3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5620 500 0 1 {name=MOBN3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6580 460 0 1 {name=MBE3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6580 580 0 1 {name=MBD3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6630 460 0 1 {name=l64 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 6530 460 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6630 580 0 1 {name=l66 sig_type=std_logic lab=trim3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6980 100 0 0 {name=MOP3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6980 500 0 0 {name=MON3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {Bit 4} 7320 -420 0 0 0.4 0.4 {}
T {Code 16 sets bit 4, so its skew is mirrored:
MBP4 is the weak pull-up (W 0.42 / L 8), MQP4
is W 0.42 / L 1, MQN4 is W 0.42 / L 2, MBN4 is
W 1 / L 0.5, and CB4 and MPS4 sit on qb4.
The rest is as bit 0.} 7320 -370 0 0 0.2 0.2 {}
T {MPS4, CB4: as
MPS0 and CQ0,
on qb4} 8480 830 0 0 0.2 0.2 {}
N 8100 -330 8100 -370 {lab=out}
N 8100 -370 8140 -370 {lab=out}
N 8100 -300 8140 -300 {lab=out}
N 8140 -300 8140 -370 {lab=out}
N 8100 -270 8100 -190 {lab=trimb4}
N 8100 -130 8100 -90 {lab=vss}
N 8100 -160 8140 -160 {lab=vss}
N 8140 -160 8140 -90 {lab=vss}
N 8100 -90 8140 -90 {lab=vss}
N 8040 -300 8040 -160 {lab=trim4}
N 8040 -300 8060 -300 {lab=trim4}
N 8040 -160 8060 -160 {lab=trim4}
N 7960 -230 8040 -230 {lab=trim4}
N 8100 -230 8180 -230 {lab=trimb4}
N 8020 70 8020 0 {lab=vin}
N 8180 70 8180 0 {lab=vin}
N 8020 100 8050 100 {lab=vin}
N 8050 100 8050 0 {lab=vin}
N 8180 100 8150 100 {lab=vin}
N 8150 100 8150 0 {lab=vin}
N 8020 130 8020 370 {lab=q4}
N 8180 130 8180 370 {lab=qb4}
N 8020 430 8020 800 {lab=vss}
N 8020 400 8050 400 {lab=vss}
N 8050 400 8050 460 {lab=vss}
N 8050 460 8020 460 {lab=vss}
N 8180 430 8180 800 {lab=vss}
N 8180 400 8150 400 {lab=vss}
N 8150 400 8150 460 {lab=vss}
N 8150 460 8180 460 {lab=vss}
N 8220 100 8250 100 {lab=q4}
N 8220 400 8250 400 {lab=q4}
N 8250 100 8250 400 {lab=q4}
N 8020 220 8250 220 {lab=q4}
N 7980 100 7950 100 {lab=qb4}
N 7980 400 7950 400 {lab=qb4}
N 7950 100 7950 400 {lab=qb4}
N 8180 250 7950 250 {lab=qb4}
N 7460 300 8020 300 {lab=q4}
N 8180 300 8740 300 {lab=qb4}
N 7840 430 7840 300 {lab=q4}
N 7840 490 7840 550 {}
N 7840 610 7840 800 {lab=vss}
N 7800 460 7770 460 {lab=wen}
N 7840 460 7870 460 {lab=vss}
N 7800 580 7770 580 {lab=trimb4}
N 7840 580 7870 580 {lab=vss}
N 7870 580 7870 640 {lab=vss}
N 7870 640 7840 640 {lab=vss}
N 7400 70 7400 0 {lab=vin}
N 7400 100 7370 100 {lab=vin}
N 7370 100 7370 0 {lab=vin}
N 7400 130 7400 470 {lab=selb4}
N 7400 530 7400 800 {lab=vss}
N 7400 500 7370 500 {lab=vss}
N 7370 500 7370 560 {lab=vss}
N 7370 560 7400 560 {lab=vss}
N 7440 100 7460 100 {lab=q4}
N 7440 500 7460 500 {lab=q4}
N 7460 100 7460 500 {lab=q4}
N 7400 300 7320 300 {lab=selb4}
N 8360 430 8360 300 {lab=qb4}
N 8360 490 8360 550 {}
N 8360 610 8360 800 {lab=vss}
N 8400 460 8430 460 {lab=wen}
N 8360 460 8330 460 {lab=vss}
N 8400 580 8430 580 {lab=trim4}
N 8360 580 8330 580 {lab=vss}
N 8330 580 8330 640 {lab=vss}
N 8330 640 8360 640 {lab=vss}
N 8520 430 8520 300 {lab=qb4}
N 8520 490 8520 800 {lab=vss}
N 8560 460 8590 460 {lab=su}
N 8520 460 8490 460 {lab=vss}
N 8490 460 8490 520 {lab=vss}
N 8490 520 8520 520 {lab=vss}
N 8670 430 8670 300 {lab=qb4}
N 8670 490 8670 800 {lab=vss}
N 8800 70 8800 0 {lab=vin}
N 8800 100 8830 100 {lab=vin}
N 8830 100 8830 0 {lab=vin}
N 8800 130 8800 470 {lab=sel4}
N 8800 530 8800 800 {lab=vss}
N 8800 500 8830 500 {lab=vss}
N 8830 500 8830 560 {lab=vss}
N 8830 560 8800 560 {lab=vss}
N 8760 100 8740 100 {lab=qb4}
N 8760 500 8740 500 {lab=qb4}
N 8740 100 8740 500 {lab=qb4}
N 8800 300 8880 300 {lab=sel4}
C {devices/ipin.sym} 7960 -230 0 0 {name=p9 lab=trim4 sim_pinnumber=9}
C {devices/opin.sym} 8880 300 0 0 {name=p15 lab=sel4 sim_pinnumber=15}
C {devices/opin.sym} 7320 300 0 1 {name=p20 lab=selb4 sim_pinnumber=20}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8080 -300 0 0 {name=MTP4 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8080 -160 0 0 {name=MTN4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 8140 -370 0 1 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 8140 -90 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8180 -230 0 1 {name=l69 sig_type=std_logic lab=trimb4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8000 100 0 0 {name=MQP4 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8200 100 0 1 {name=MBP4 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 400 0 0 {name=MQN4 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8200 400 0 1 {name=MBN4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 8020 170 0 1 {name=l70 sig_type=std_logic lab=q4}
C {devices/lab_wire.sym} 8180 170 0 0 {name=l71 sig_type=std_logic lab=qb4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7820 460 0 0 {name=MQE4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7820 580 0 0 {name=MQD4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 7770 460 0 0 {name=l72 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 7870 460 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7770 580 0 0 {name=l74 sig_type=std_logic lab=trimb4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7420 100 0 1 {name=MOBP4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7420 500 0 1 {name=MOBN4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8380 460 0 1 {name=MBE4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8380 580 0 1 {name=MBD4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 8430 460 0 1 {name=l75 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 8330 460 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8430 580 0 1 {name=l77 sig_type=std_logic lab=trim4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8540 460 0 1 {name=MPS4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 8590 460 0 1 {name=l78 sig_type=std_logic lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8670 460 0 0 {name=CB4 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8780 100 0 0 {name=MOP4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8780 500 0 0 {name=MON4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
