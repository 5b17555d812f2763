v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up} 20 -430 0 0 0.4 0.4 {}
T {Core beta multiplier} 480 -430 0 0 0.4 0.4 {}
T {Sink and cascode bias} 20 390 0 0 0.4 0.4 {}
T {Floor sink} 740 390 0 0 0.4 0.4 {}
T {Delayed pull-up release} 960 390 0 0 0.4 0.4 {}
T {en starts at 0 V and only the sensed core current charges it,
so a fast supply ramp cannot release the pull-up} 960 420 0 0 0.2 0.2 {}
T {weak pull-up of su:
three in series give
about 0.5 uA} 310 -250 0 0 0.2 0.2 {}
T {copy of MN1, 2 uA
pulls su low once
the core runs} 160 130 0 1 0.2 0.2 {}
T {pulls pbias low
while su is high} 430 -100 0 0 0.2 0.2 {}
T {core mirror, L of 4 um
for output resistance} 560 -210 0 1 0.2 0.2 {}
T {core mirror diode,
matched to MP3} 800 -210 0 0 0.2 0.2 {}
T {core diode, weak
inversion at 2 uA
(0.1 uA/um)} 560 130 0 1 0.2 0.2 {}
T {MN2a to MN2d: four units, so K = 4 puts n Vt ln 4 across RS} 740 215 0 0 0.2 0.2 {}
T {28 kOhm sets the unit
current near 2 uA} 1515 262 0 0 0.2 0.2 {}
T {copy of the
core current} 160 610 0 0 0.2 0.2 {}
T {weak diode, Vgs one
sink Vdsat above
the NMOS cascodes} 160 850 0 0 0.2 0.2 {}
T {copy of the
core current} 420 610 0 0 0.2 0.2 {}
T {strong-inversion
diode, unit of the
folding and floor
sinks} 380 850 0 1 0.2 0.2 {}
T {diode, leaves Vdsat
plus 50 mV across
the top mirror} 640 610 0 0 0.2 0.2 {}
T {copy of MN5} 640 850 0 0 0.2 0.2 {}
T {2 pF holds the NMOS cascode
gate to vss on supply edges,
so Cff's charge reaches the gate} -360 800 0 0 0.2 0.2 {}
T {eight times MN5, 16 uA
floor keeps the pass
device near 75 uA; 20 uA
put Iq at fast_hot
above 100 uA} 860 850 0 0 0.2 0.2 {}
T {copy of MN1, senses
the core current} 1120 850 0 0 0.2 0.2 {}
T {diode, turns the
sensed current into
a PMOS gate voltage} 1080 610 0 1 0.2 0.2 {}
T {copy of MSD, charges
en at the core current} 1320 610 0 0 0.2 0.2 {}
T {2 pF, releases the
pull-up 2 to 3 us
after the bias runs} 1495 862 0 0 0.2 0.2 {}
T {empties en while su
is high, so the pull-up
returns if the bias dies} 1320 850 0 0 0.2 0.2 {}
T {holds the pass gate
at vin until en rises} 1580 610 0 0 0.2 0.2 {}
T {Undervoltage lockout} 20 1090 0 0 0.4 0.4 {}
T {uvlo is high below the falling trip and empties en beside MIN,
so the pull-up holds the gate and the release waits as at power-up} 20 1125 0 0 0.2 0.2 {}
T {trip swings only down to the IR drop of RD1 to RD4,
near the switches' threshold at 125 C, so two inverters
drive MUH and MUE from rail to rail} 1200 1060 0 0 0.2 0.2 {}
T {RU1 to RU22, RD1 to RD4:
equal 0.35 x 100 um units
of about 100 kOhm, so the
ratios hold over resistor
corners, 1.4 uA at 3.3 V} 620 1230 0 0 0.2 0.2 {}
T {sense at 0.515 of vin:
falling trip near 2.43 V} 620 1400 0 0 0.2 0.2 {}
T {RU23 is 70 um long and
shorted by MUH: sense at
11/22 of vin, rising trip
near 2.51 V. The 80 mV of
hysteresis leaves room for
3 sigma of mismatch (about
110 mV) inside 2.3 to 2.65 V} 620 1480 0 0 0.2 0.2 {}
T {a quarter of
the core current} 880 1195 0 0 0.2 0.2 {}
T {W 4 / L 5 over RD1 to RD4.
The IR drop rises with
temperature as Vgs falls,
so the trip level at sense
holds near 1.26 V over
corners} 820 1560 0 0 0.2 0.2 {}
T {shorts RU23 while
uvlo is high, W 10
keeps it near 2% of
a unit} 1440 1470 0 0 0.2 0.2 {}
T {empties en while
uvlo is high} 1680 1470 0 0 0.2 0.2 {}
T {long inverter, leaks
a few nA with trip at
its low level} 1240 1470 0 0 0.2 0.2 {}
N 0 -340 820 -340 {lab=vin}
N 0 300 1620 300 {lab=vss}
N 0 480 1680 480 {lab=vin}
N 0 980 1680 980 {lab=vss}
N 580 -240 580 -340 {lab=vin}
N 780 -240 780 -340 {lab=vin}
N 580 100 580 300 {lab=vss}
N 420 -10 420 300 {lab=vss}
N 180 100 180 300 {lab=vss}
N 1100 580 1100 480 {lab=vin}
N 1300 580 1300 480 {lab=vin}
N 1560 580 1560 480 {lab=vin}
N 400 580 400 480 {lab=vin}
N 140 580 140 480 {lab=vin}
N 620 580 620 480 {lab=vin}
N 1100 820 1100 980 {lab=vss}
N 1300 820 1300 980 {lab=vss}
N 400 820 400 980 {lab=vss}
N 140 820 140 980 {lab=vss}
N 620 820 620 980 {lab=vss}
N 840 820 840 980 {lab=vss}
N 60 -240 60 300 {lab=vss}
N 60 -240 140 -240 {lab=vss}
N 180 -240 300 -240 {lab=vin}
N 60 -150 140 -150 {lab=vss}
N 180 -150 300 -150 {lab=vin}
N 60 -60 140 -60 {lab=vss}
N 180 -60 300 -60 {lab=vin}
N 300 -60 300 -340 {lab=vin}
N 180 -270 180 -340 {lab=vin}
N 180 -210 180 -180 {lab=sp2}
N 180 -120 180 -90 {lab=sp1}
N 180 -30 180 70 {lab=su}
N 180 -10 380 -10 {lab=su}
N 340 -10 340 -100 {lab=su}
N 220 100 260 100 {lab=nb}
N 260 100 260 40 {lab=nb}
N 260 40 580 40 {lab=nb}
N 420 -40 420 -150 {lab=pbias}
N 420 -150 700 -150 {lab=pbias}
N 700 -150 700 -190 {lab=pbias}
N 620 -240 740 -240 {lab=pbias}
N 780 -210 780 -190 {lab=pbias}
N 780 -190 700 -190 {lab=pbias}
N 700 -190 700 -240 {lab=pbias}
N 580 -210 580 70 {lab=nb}
N 780 -210 780 70 {lab=pbias}
N 580 40 660 40 {lab=nb}
N 660 40 660 100 {lab=nb}
N 660 100 660 200 {lab=nb}
N 620 100 740 100 {lab=nb}
N 780 40 1580 40 {lab=pbias}
N 970 70 970 40 {lab=pbias}
N 1160 70 1160 40 {lab=pbias}
N 1350 70 1350 40 {lab=pbias}
N 780 130 780 170 {lab=rs}
N 780 100 885 100 {lab=vss}
N 970 130 970 170 {lab=rs}
N 970 100 1075 100 {lab=vss}
N 1160 130 1160 170 {lab=rs}
N 1160 100 1265 100 {lab=vss}
N 1350 130 1350 170 {lab=rs}
N 1350 100 1455 100 {lab=vss}
N 780 170 1500 170 {lab=rs}
N 1500 170 1500 200 {lab=rs}
N 1500 260 1500 300 {lab=vss}
N 1480 230 1480 280 {lab=vss}
N 1480 280 1500 280 {lab=vss}
N 660 200 1310 200 {lab=nb}
N 930 100 930 200 {lab=nb}
N 1120 100 1120 200 {lab=nb}
N 1310 100 1310 200 {lab=nb}
N 0 670 60 670 {lab=pbias}
N 60 670 60 580 {lab=pbias}
N 60 580 100 580 {lab=pbias}
N 60 670 320 670 {lab=pbias}
N 320 670 320 580 {lab=pbias}
N 320 580 360 580 {lab=pbias}
N 140 610 140 790 {lab=ncasc}
N 140 750 80 750 {lab=ncasc}
N 80 750 80 820 {lab=ncasc}
N 80 820 100 820 {lab=ncasc}
N 140 710 200 710 {lab=ncasc}
N 80 750 -60 750 {lab=ncasc}
N -60 750 -60 790 {lab=ncasc}
N -60 850 -60 980 {lab=vss}
N -60 980 0 980 {lab=vss}
N 400 610 400 790 {lab=nbias}
N 400 750 480 750 {lab=nbias}
N 480 750 480 820 {lab=nbias}
N 440 820 580 820 {lab=nbias}
N 400 710 460 710 {lab=nbias}
N 620 610 620 790 {lab=pcasc}
N 620 630 560 630 {lab=pcasc}
N 560 630 560 580 {lab=pcasc}
N 560 580 580 580 {lab=pcasc}
N 620 710 680 710 {lab=pcasc}
N 500 820 500 920 {lab=nbias}
N 500 920 760 920 {lab=nbias}
N 760 920 760 820 {lab=nbias}
N 760 820 800 820 {lab=nbias}
N 840 790 840 710 {lab=out}
N 840 710 920 710 {lab=out}
N 1100 610 1100 790 {lab=sd}
N 1100 630 1180 630 {lab=sd}
N 1180 630 1180 580 {lab=sd}
N 1140 580 1260 580 {lab=sd}
N 1300 610 1300 790 {lab=en}
N 1300 700 1480 700 {lab=en}
N 1480 700 1480 790 {lab=en}
N 1480 850 1480 980 {lab=vss}
N 1480 700 1480 580 {lab=en}
N 1480 580 1520 580 {lab=en}
N 1560 610 1560 670 {lab=gate}
N 1560 670 1640 670 {lab=gate}
N 0 1180 1800 1180 {lab=vin}
N 0 1900 1800 1900 {lab=vss}
N 100 1180 100 1230 {lab=vin}
N 100 1290 100 1310 {lab=#net1}
N 100 1370 100 1390 {lab=#net2}
N 100 1450 100 1470 {lab=#net3}
N 100 1530 100 1550 {lab=#net4}
N 100 1610 100 1630 {lab=#net5}
N 100 1690 100 1710 {lab=#net6}
N 100 1770 100 1790 {lab=#net7}
N 100 1850 100 1880 {lab=#net8}
N 100 1880 300 1880 {lab=#net8}
N 300 1880 300 1850 {lab=#net8}
N 80 1260 80 1900 {lab=vss}
N 300 1770 300 1790 {lab=#net9}
N 300 1690 300 1710 {lab=#net10}
N 300 1610 300 1630 {lab=sense}
N 300 1530 300 1550 {lab=#net11}
N 300 1450 300 1470 {lab=#net12}
N 300 1370 300 1390 {lab=#net13}
N 300 1290 300 1310 {lab=#net14}
N 300 1230 300 1210 {lab=#net15}
N 300 1210 500 1210 {lab=#net15}
N 500 1210 500 1230 {lab=#net15}
N 280 1240 280 1820 {lab=vss}
N 500 1290 500 1310 {lab=#net16}
N 500 1370 500 1390 {lab=#net17}
N 500 1450 500 1470 {lab=#net18}
N 500 1530 500 1550 {lab=#net19}
N 500 1610 500 1630 {lab=#net20}
N 500 1690 500 1710 {lab=hyst}
N 500 1770 500 1900 {lab=vss}
N 480 1260 480 1900 {lab=vss}
N 1020 1260 1020 1180 {lab=vin}
N 1020 1290 1020 1410 {lab=trip}
N 1020 1440 1110 1440 {lab=vss}
N 1020 1470 1020 1500 {lab=degeneration}
N 1020 1560 1020 1580 {lab=#net22}
N 1020 1640 1020 1660 {lab=#net23}
N 1020 1720 1020 1740 {lab=#net24}
N 1020 1800 1020 1900 {lab=vss}
N 1000 1530 1000 1900 {lab=vss}
N 1020 1340 1180 1340 {lab=trip}
N 1180 1290 1180 1390 {lab=trip}
N 1220 1180 1220 1290 {lab=vin}
N 1220 1320 1220 1360 {lab=uvlob}
N 1220 1390 1220 1900 {lab=vss}
N 1220 1340 1300 1340 {lab=uvlob}
N 1300 1290 1300 1390 {lab=uvlob}
N 1340 1180 1340 1290 {lab=vin}
N 1340 1320 1340 1360 {lab=uvlo}
N 1340 1390 1340 1900 {lab=vss}
N 1340 1340 1620 1340 {lab=uvlo}
N 1380 1340 1380 1440 {lab=uvlo}
N 1420 1410 1420 1380 {lab=hyst}
N 1420 1380 1440 1380 {lab=hyst}
N 1420 1440 1420 1900 {lab=vss}
N 1620 1340 1620 1440 {lab=uvlo}
N 1660 1410 1660 1380 {lab=en}
N 1660 1380 1680 1380 {lab=en}
N 1660 1440 1660 1900 {lab=vss}
C {devices/iopin.sym} 0 -340 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} 920 710 0 0 {name=p3 lab=out sim_pinnumber=3}
C {devices/iopin.sym} 1640 670 0 0 {name=p4 lab=gate sim_pinnumber=4}
C {devices/iopin.sym} 0 670 0 1 {name=p5 lab=pbias sim_pinnumber=5}
C {devices/iopin.sym} 680 710 0 0 {name=p6 lab=pcasc sim_pinnumber=6}
C {devices/iopin.sym} 460 710 0 0 {name=p7 lab=nbias sim_pinnumber=7}
C {devices/iopin.sym} 200 710 0 0 {name=p8 lab=ncasc sim_pinnumber=8}
C {devices/iopin.sym} 340 -100 3 0 {name=p9 lab=su sim_pinnumber=9}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 1 {name=MN1 W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 100 0 0 {name=MN2a W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 100 0 0 {name=MN2b W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 100 0 0 {name=MN2c W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1330 100 0 0 {name=MN2d W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 230 0 0 {name=RS L=120 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 1 {name=MP3 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -240 0 0 {name=MP4 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -10 0 0 {name=MSU W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -60 0 0 {name=MSP1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -150 0 0 {name=MSP2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -240 0 0 {name=MSP3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 1 {name=MSN W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 820 0 0 {name=MSM W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 580 0 1 {name=MSD W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 580 0 0 {name=MSE W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 820 0 0 {name=CEN W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 820 0 0 {name=CNC W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 820 0 0 {name=MIN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 580 0 0 {name=MPU W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 580 0 0 {name=MP5 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 820 0 1 {name=MN5 W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 580 0 0 {name=MP6 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 820 0 0 {name=MN6 W=1 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 820 0 0 {name=MN7 W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 580 0 0 {name=MP7 W=2.5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 820 0 0 {name=MNF W=16 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 0 480 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 980 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 180 -195 0 1 {name=l3 sig_type=std_logic lab=sp2}
C {devices/lab_wire.sym} 180 -105 0 1 {name=l4 sig_type=std_logic lab=sp1}
C {devices/lab_wire.sym} 180 40 0 1 {name=l5 sig_type=std_logic lab=su}
C {devices/lab_wire.sym} 580 -60 0 1 {name=l6 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 885 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1075 100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1265 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1455 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1440 170 0 1 {name=l12 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1060 820 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 1100 720 0 1 {name=l14 sig_type=std_logic lab=sd}
C {devices/lab_wire.sym} 1300 740 0 1 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 820 0 0 {name=l16 sig_type=std_logic lab=su}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1260 0 0 {name=RU1 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1340 0 0 {name=RU2 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1420 0 0 {name=RU3 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1500 0 0 {name=RU4 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1580 0 0 {name=RU5 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1660 0 0 {name=RU6 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1740 0 0 {name=RU7 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1820 0 0 {name=RU8 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1820 0 0 {name=RU9 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1740 0 0 {name=RU10 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1660 0 0 {name=RU11 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1580 0 0 {name=RU12 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1500 0 0 {name=RU13 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1420 0 0 {name=RU14 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1340 0 0 {name=RU15 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1260 0 0 {name=RU16 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1260 0 0 {name=RU17 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1340 0 0 {name=RU18 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1420 0 0 {name=RU19 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1500 0 0 {name=RU20 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1580 0 0 {name=RU21 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1660 0 0 {name=RU22 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1740 0 0 {name=RU23 L=70 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1260 0 0 {name=MUP W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1440 0 0 {name=MUV W=4 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1530 0 0 {name=RD1 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1610 0 0 {name=RD2 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1690 0 0 {name=RD3 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1770 0 0 {name=RD4 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1440 0 0 {name=MUH W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 1440 0 0 {name=MUE W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1290 0 0 {name=MUIP W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1390 0 0 {name=MUIN W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1290 0 0 {name=MULP W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1390 0 0 {name=MULN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 300 1620 0 1 {name=l20 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 500 1700 0 1 {name=l21 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l23 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 1120 1340 0 0 {name=l24 sig_type=std_logic lab=trip}
C {devices/lab_wire.sym} 1260 1340 0 0 {name=l29 sig_type=std_logic lab=uvlob}
C {devices/lab_wire.sym} 1500 1340 0 0 {name=l30 sig_type=std_logic lab=uvlo}
C {devices/lab_pin.sym} 1440 1380 0 1 {name=l25 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1680 1380 0 1 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1110 1440 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1020 1485 0 1 {name=l28 sig_type=std_logic lab=degeneration}
