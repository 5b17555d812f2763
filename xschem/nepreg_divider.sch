v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Trimmed output divider, gain 2} -160 -580 0 0 0.4 0.4 {}
T {15.2 kOhm units, six a half, for 550 um2
of body a half, drawn in one row where the
halves share centroid and second moment} -560 -320 0 0 0.2 0.2 {}
T {the same unit as the upper half} -560 3540 0 0 0.2 0.2 {}
T {8.865 um: with the fine string across it,
the segment is 1.20% of the string at tt,
27 C, so code 0 gives +21.9 mV and code 31
gives -20.0 mV against code 16} -560 1640 0 0 0.2 0.2 {}
T {0.47 pF from out to the segment's top,
to cancel the pole that the tap and the
tree put on fb; its L and MF are swept
with Cc, Cf and Cff (make size)} 140 -320 0 0 0.2 0.2 {}
T {6 um units, 53 kOhm in all, 23 times RS,
so the 33 taps split the segment evenly
whatever its own value} 240 -120 0 0 0.2 0.2 {}
T {W 1 / L 0.5, the smallest g5v0d10v5 switch.
No divider current flows through the tree, so
its resistance only adds to the tap's resistance
in series with the amplifier's gate} 560 -160 0 0 0.2 0.2 {}
T {Code c puts tap c on fb. Bit i of c is high
on sel_i (at vin) and low on selb_i, and
code 16 is the centre of the fine string.} 1300 40 0 0 0.2 0.2 {}
N -160 -420 100 -420 {lab=out}
N 0 -420 0 -370 {lab=out}
N 100 -420 100 -190 {lab=out}
N 0 -310 0 -290 {lab=u1}
N 0 -230 0 -210 {lab=u2}
N 0 -150 0 -130 {lab=u3}
N 0 -70 0 -50 {lab=u4}
N 0 10 0 30 {lab=u5}
N 0 90 0 100 {lab=tap32}
N 0 100 100 100 {lab=tap32}
N 100 -130 100 100 {lab=tap32}
N 100 100 200 100 {lab=tap32}
N 0 100 0 1670 {lab=tap32}
N 0 1730 0 3300 {lab=tap0}
N 0 3300 200 3300 {lab=tap0}
N 0 3300 0 3310 {lab=tap0}
N 0 3370 0 3390 {lab=l1}
N 0 3450 0 3470 {lab=l2}
N 0 3530 0 3550 {lab=l3}
N 0 3610 0 3630 {lab=l4}
N 0 3690 0 3710 {lab=l5}
N 0 3770 0 3820 {lab=vss}
N -160 3820 0 3820 {lab=vss}
N -60 -340 -60 3820 {lab=vss}
N -20 -340 -60 -340 {lab=vss}
N -20 -260 -60 -260 {lab=vss}
N -20 -180 -60 -180 {lab=vss}
N -20 -100 -60 -100 {lab=vss}
N -20 -20 -60 -20 {lab=vss}
N -20 60 -60 60 {lab=vss}
N -20 1700 -60 1700 {lab=vss}
N -20 3340 -60 3340 {lab=vss}
N -20 3420 -60 3420 {lab=vss}
N -20 3500 -60 3500 {lab=vss}
N -20 3580 -60 3580 {lab=vss}
N -20 3660 -60 3660 {lab=vss}
N -20 3740 -60 3740 {lab=vss}
N 160 150 160 3250 {lab=vss}
N 180 150 160 150 {lab=vss}
N 180 250 160 250 {lab=vss}
N 180 350 160 350 {lab=vss}
N 180 450 160 450 {lab=vss}
N 180 550 160 550 {lab=vss}
N 180 650 160 650 {lab=vss}
N 180 750 160 750 {lab=vss}
N 180 850 160 850 {lab=vss}
N 180 950 160 950 {lab=vss}
N 180 1050 160 1050 {lab=vss}
N 180 1150 160 1150 {lab=vss}
N 180 1250 160 1250 {lab=vss}
N 180 1350 160 1350 {lab=vss}
N 180 1450 160 1450 {lab=vss}
N 180 1550 160 1550 {lab=vss}
N 180 1650 160 1650 {lab=vss}
N 180 1750 160 1750 {lab=vss}
N 180 1850 160 1850 {lab=vss}
N 180 1950 160 1950 {lab=vss}
N 180 2050 160 2050 {lab=vss}
N 180 2150 160 2150 {lab=vss}
N 180 2250 160 2250 {lab=vss}
N 180 2350 160 2350 {lab=vss}
N 180 2450 160 2450 {lab=vss}
N 180 2550 160 2550 {lab=vss}
N 180 2650 160 2650 {lab=vss}
N 180 2750 160 2750 {lab=vss}
N 180 2850 160 2850 {lab=vss}
N 180 2950 160 2950 {lab=vss}
N 180 3050 160 3050 {lab=vss}
N 180 3150 160 3150 {lab=vss}
N 180 3250 160 3250 {lab=vss}
N 200 100 200 120 {lab=tap32}
N 200 180 200 220 {lab=tap31}
N 200 280 200 320 {lab=tap30}
N 200 380 200 420 {lab=tap29}
N 200 480 200 520 {lab=tap28}
N 200 580 200 620 {lab=tap27}
N 200 680 200 720 {lab=tap26}
N 200 780 200 820 {lab=tap25}
N 200 880 200 920 {lab=tap24}
N 200 980 200 1020 {lab=tap23}
N 200 1080 200 1120 {lab=tap22}
N 200 1180 200 1220 {lab=tap21}
N 200 1280 200 1320 {lab=tap20}
N 200 1380 200 1420 {lab=tap19}
N 200 1480 200 1520 {lab=tap18}
N 200 1580 200 1620 {lab=tap17}
N 200 1680 200 1720 {lab=tap16}
N 200 1780 200 1820 {lab=tap15}
N 200 1880 200 1920 {lab=tap14}
N 200 1980 200 2020 {lab=tap13}
N 200 2080 200 2120 {lab=tap12}
N 200 2180 200 2220 {lab=tap11}
N 200 2280 200 2320 {lab=tap10}
N 200 2380 200 2420 {lab=tap9}
N 200 2480 200 2520 {lab=tap8}
N 200 2580 200 2620 {lab=tap7}
N 200 2680 200 2720 {lab=tap6}
N 200 2780 200 2820 {lab=tap5}
N 200 2880 200 2920 {lab=tap4}
N 200 2980 200 3020 {lab=tap3}
N 200 3080 200 3120 {lab=tap2}
N 200 3180 200 3220 {lab=tap1}
N 200 3280 200 3300 {lab=tap0}
N 200 200 370 200 {lab=tap31}
N 200 300 370 300 {lab=tap30}
N 200 400 370 400 {lab=tap29}
N 200 500 370 500 {lab=tap28}
N 200 600 370 600 {lab=tap27}
N 200 700 370 700 {lab=tap26}
N 200 800 370 800 {lab=tap25}
N 200 900 370 900 {lab=tap24}
N 200 1000 370 1000 {lab=tap23}
N 200 1100 370 1100 {lab=tap22}
N 200 1200 370 1200 {lab=tap21}
N 200 1300 370 1300 {lab=tap20}
N 200 1400 370 1400 {lab=tap19}
N 200 1500 370 1500 {lab=tap18}
N 200 1600 370 1600 {lab=tap17}
N 200 1700 370 1700 {lab=tap16}
N 200 1800 370 1800 {lab=tap15}
N 200 1900 370 1900 {lab=tap14}
N 200 2000 370 2000 {lab=tap13}
N 200 2100 370 2100 {lab=tap12}
N 200 2200 370 2200 {lab=tap11}
N 200 2300 370 2300 {lab=tap10}
N 200 2400 370 2400 {lab=tap9}
N 200 2500 370 2500 {lab=tap8}
N 200 2600 370 2600 {lab=tap7}
N 200 2700 370 2700 {lab=tap6}
N 200 2800 370 2800 {lab=tap5}
N 200 2900 370 2900 {lab=tap4}
N 200 3000 370 3000 {lab=tap3}
N 200 3100 370 3100 {lab=tap2}
N 200 3200 370 3200 {lab=tap1}
N 200 3300 370 3300 {lab=tap0}
N 430 3200 430 3300 {lab=n1_0}
N 430 3000 430 3100 {lab=n1_1}
N 430 2800 430 2900 {lab=n1_2}
N 430 2600 430 2700 {lab=n1_3}
N 430 2400 430 2500 {lab=n1_4}
N 430 2200 430 2300 {lab=n1_5}
N 430 2000 430 2100 {lab=n1_6}
N 430 1800 430 1900 {lab=n1_7}
N 430 1600 430 1700 {lab=n1_8}
N 430 1400 430 1500 {lab=n1_9}
N 430 1200 430 1300 {lab=n1_10}
N 430 1000 430 1100 {lab=n1_11}
N 430 800 430 900 {lab=n1_12}
N 430 600 430 700 {lab=n1_13}
N 430 400 430 500 {lab=n1_14}
N 430 200 430 300 {lab=n1_15}
N 430 3250 570 3250 {lab=n1_0}
N 430 3050 570 3050 {lab=n1_1}
N 430 2850 570 2850 {lab=n1_2}
N 430 2650 570 2650 {lab=n1_3}
N 430 2450 570 2450 {lab=n1_4}
N 430 2250 570 2250 {lab=n1_5}
N 430 2050 570 2050 {lab=n1_6}
N 430 1850 570 1850 {lab=n1_7}
N 430 1650 570 1650 {lab=n1_8}
N 430 1450 570 1450 {lab=n1_9}
N 430 1250 570 1250 {lab=n1_10}
N 430 1050 570 1050 {lab=n1_11}
N 430 850 570 850 {lab=n1_12}
N 430 650 570 650 {lab=n1_13}
N 430 450 570 450 {lab=n1_14}
N 430 250 570 250 {lab=n1_15}
N 630 3050 630 3250 {lab=n2_0}
N 630 2650 630 2850 {lab=n2_1}
N 630 2250 630 2450 {lab=n2_2}
N 630 1850 630 2050 {lab=n2_3}
N 630 1450 630 1650 {lab=n2_4}
N 630 1050 630 1250 {lab=n2_5}
N 630 650 630 850 {lab=n2_6}
N 630 250 630 450 {lab=n2_7}
N 630 3150 770 3150 {lab=n2_0}
N 630 2750 770 2750 {lab=n2_1}
N 630 2350 770 2350 {lab=n2_2}
N 630 1950 770 1950 {lab=n2_3}
N 630 1550 770 1550 {lab=n2_4}
N 630 1150 770 1150 {lab=n2_5}
N 630 750 770 750 {lab=n2_6}
N 630 350 770 350 {lab=n2_7}
N 830 2750 830 3150 {lab=n3_0}
N 830 1950 830 2350 {lab=n3_1}
N 830 1150 830 1550 {lab=n3_2}
N 830 350 830 750 {lab=n3_3}
N 830 2950 970 2950 {lab=n3_0}
N 830 2150 970 2150 {lab=n3_1}
N 830 1350 970 1350 {lab=n3_2}
N 830 550 970 550 {lab=n3_3}
N 1030 2150 1030 2950 {lab=n4_0}
N 1030 550 1030 1350 {lab=n4_1}
N 1030 2550 1170 2550 {lab=n4_0}
N 1030 950 1170 950 {lab=n4_1}
N 1230 950 1230 2550 {lab=fb}
N 1230 1750 1400 1750 {lab=fb}
C {devices/iopin.sym} -160 -420 0 1 {name=p1 lab=out sim_pinnumber=1}
C {devices/iopin.sym} 1400 1750 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {devices/iopin.sym} -160 3820 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {devices/ipin.sym} 1500 200 0 0 {name=p4 lab=sel0 sim_pinnumber=4}
C {devices/ipin.sym} 1500 250 0 0 {name=p5 lab=sel1 sim_pinnumber=5}
C {devices/ipin.sym} 1500 300 0 0 {name=p6 lab=sel2 sim_pinnumber=6}
C {devices/ipin.sym} 1500 350 0 0 {name=p7 lab=sel3 sim_pinnumber=7}
C {devices/ipin.sym} 1500 400 0 0 {name=p8 lab=sel4 sim_pinnumber=8}
C {devices/ipin.sym} 1500 500 0 0 {name=p9 lab=selb0 sim_pinnumber=9}
C {devices/ipin.sym} 1500 550 0 0 {name=p10 lab=selb1 sim_pinnumber=10}
C {devices/ipin.sym} 1500 600 0 0 {name=p11 lab=selb2 sim_pinnumber=11}
C {devices/ipin.sym} 1500 650 0 0 {name=p12 lab=selb3 sim_pinnumber=12}
C {devices/ipin.sym} 1500 700 0 0 {name=p13 lab=selb4 sim_pinnumber=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -160 2 0 {name=CX W=13 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -340 0 0 {name=RT1 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -260 0 0 {name=RT2 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -180 0 0 {name=RT3 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=RT4 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -20 0 0 {name=RT5 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 60 0 0 {name=RT6 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1700 0 0 {name=RS L=8.865 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3340 0 0 {name=RB1 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3420 0 0 {name=RB2 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3500 0 0 {name=RB3 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3580 0 0 {name=RB4 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3660 0 0 {name=RB5 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3740 0 0 {name=RB6 L=65 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 150 0 0 {name=RF32 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 250 0 0 {name=RF31 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 350 0 0 {name=RF30 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 450 0 0 {name=RF29 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 550 0 0 {name=RF28 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 650 0 0 {name=RF27 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 750 0 0 {name=RF26 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 850 0 0 {name=RF25 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 950 0 0 {name=RF24 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1050 0 0 {name=RF23 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1150 0 0 {name=RF22 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1250 0 0 {name=RF21 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1350 0 0 {name=RF20 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1450 0 0 {name=RF19 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1550 0 0 {name=RF18 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1650 0 0 {name=RF17 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1750 0 0 {name=RF16 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1850 0 0 {name=RF15 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1950 0 0 {name=RF14 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2050 0 0 {name=RF13 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2150 0 0 {name=RF12 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2250 0 0 {name=RF11 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2350 0 0 {name=RF10 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2450 0 0 {name=RF9 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2550 0 0 {name=RF8 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2650 0 0 {name=RF7 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2750 0 0 {name=RF6 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2850 0 0 {name=RF5 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2950 0 0 {name=RF4 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3050 0 0 {name=RF3 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3150 0 0 {name=RF2 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3250 0 0 {name=RF1 L=6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 160 150 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -300 0 0 {name=w1 sig_type=std_logic lab=u1}
C {devices/lab_wire.sym} 0 -220 0 0 {name=w2 sig_type=std_logic lab=u2}
C {devices/lab_wire.sym} 0 -140 0 0 {name=w3 sig_type=std_logic lab=u3}
C {devices/lab_wire.sym} 0 -60 0 0 {name=w4 sig_type=std_logic lab=u4}
C {devices/lab_wire.sym} 0 20 0 0 {name=w5 sig_type=std_logic lab=u5}
C {devices/lab_wire.sym} 50 100 0 0 {name=w6 sig_type=std_logic lab=tap32}
C {devices/lab_wire.sym} 0 3380 0 0 {name=w7 sig_type=std_logic lab=l1}
C {devices/lab_wire.sym} 0 3460 0 0 {name=w8 sig_type=std_logic lab=l2}
C {devices/lab_wire.sym} 0 3540 0 0 {name=w9 sig_type=std_logic lab=l3}
C {devices/lab_wire.sym} 0 3620 0 0 {name=w10 sig_type=std_logic lab=l4}
C {devices/lab_wire.sym} 0 3700 0 0 {name=w11 sig_type=std_logic lab=l5}
C {devices/lab_wire.sym} 300 200 0 0 {name=w31 sig_type=std_logic lab=tap31}
C {devices/lab_wire.sym} 300 300 0 0 {name=w30 sig_type=std_logic lab=tap30}
C {devices/lab_wire.sym} 300 400 0 0 {name=w29 sig_type=std_logic lab=tap29}
C {devices/lab_wire.sym} 300 500 0 0 {name=w28 sig_type=std_logic lab=tap28}
C {devices/lab_wire.sym} 300 600 0 0 {name=w27 sig_type=std_logic lab=tap27}
C {devices/lab_wire.sym} 300 700 0 0 {name=w26 sig_type=std_logic lab=tap26}
C {devices/lab_wire.sym} 300 800 0 0 {name=w25 sig_type=std_logic lab=tap25}
C {devices/lab_wire.sym} 300 900 0 0 {name=w24 sig_type=std_logic lab=tap24}
C {devices/lab_wire.sym} 300 1000 0 0 {name=w23 sig_type=std_logic lab=tap23}
C {devices/lab_wire.sym} 300 1100 0 0 {name=w22 sig_type=std_logic lab=tap22}
C {devices/lab_wire.sym} 300 1200 0 0 {name=w21 sig_type=std_logic lab=tap21}
C {devices/lab_wire.sym} 300 1300 0 0 {name=w20 sig_type=std_logic lab=tap20}
C {devices/lab_wire.sym} 300 1400 0 0 {name=w19 sig_type=std_logic lab=tap19}
C {devices/lab_wire.sym} 300 1500 0 0 {name=w18 sig_type=std_logic lab=tap18}
C {devices/lab_wire.sym} 300 1600 0 0 {name=w17 sig_type=std_logic lab=tap17}
C {devices/lab_wire.sym} 300 1700 0 0 {name=w16 sig_type=std_logic lab=tap16}
C {devices/lab_wire.sym} 300 1800 0 0 {name=w15 sig_type=std_logic lab=tap15}
C {devices/lab_wire.sym} 300 1900 0 0 {name=w14 sig_type=std_logic lab=tap14}
C {devices/lab_wire.sym} 300 2000 0 0 {name=w13 sig_type=std_logic lab=tap13}
C {devices/lab_wire.sym} 300 2100 0 0 {name=w12 sig_type=std_logic lab=tap12}
C {devices/lab_wire.sym} 300 2200 0 0 {name=w41 sig_type=std_logic lab=tap11}
C {devices/lab_wire.sym} 300 2300 0 0 {name=w40 sig_type=std_logic lab=tap10}
C {devices/lab_wire.sym} 300 2400 0 0 {name=w39 sig_type=std_logic lab=tap9}
C {devices/lab_wire.sym} 300 2500 0 0 {name=w38 sig_type=std_logic lab=tap8}
C {devices/lab_wire.sym} 300 2600 0 0 {name=w37 sig_type=std_logic lab=tap7}
C {devices/lab_wire.sym} 300 2700 0 0 {name=w36 sig_type=std_logic lab=tap6}
C {devices/lab_wire.sym} 300 2800 0 0 {name=w35 sig_type=std_logic lab=tap5}
C {devices/lab_wire.sym} 300 2900 0 0 {name=w34 sig_type=std_logic lab=tap4}
C {devices/lab_wire.sym} 300 3000 0 0 {name=w33 sig_type=std_logic lab=tap3}
C {devices/lab_wire.sym} 300 3100 0 0 {name=w32 sig_type=std_logic lab=tap2}
C {devices/lab_wire.sym} 300 3200 0 0 {name=w42 sig_type=std_logic lab=tap1}
C {devices/lab_wire.sym} 300 3300 0 0 {name=w43 sig_type=std_logic lab=tap0}
C {devices/lab_wire.sym} 500 3250 0 0 {name=w50 sig_type=std_logic lab=n1_0}
C {devices/lab_wire.sym} 500 3050 0 0 {name=w51 sig_type=std_logic lab=n1_1}
C {devices/lab_wire.sym} 500 2850 0 0 {name=w52 sig_type=std_logic lab=n1_2}
C {devices/lab_wire.sym} 500 2650 0 0 {name=w53 sig_type=std_logic lab=n1_3}
C {devices/lab_wire.sym} 500 2450 0 0 {name=w54 sig_type=std_logic lab=n1_4}
C {devices/lab_wire.sym} 500 2250 0 0 {name=w55 sig_type=std_logic lab=n1_5}
C {devices/lab_wire.sym} 500 2050 0 0 {name=w56 sig_type=std_logic lab=n1_6}
C {devices/lab_wire.sym} 500 1850 0 0 {name=w57 sig_type=std_logic lab=n1_7}
C {devices/lab_wire.sym} 500 1650 0 0 {name=w58 sig_type=std_logic lab=n1_8}
C {devices/lab_wire.sym} 500 1450 0 0 {name=w59 sig_type=std_logic lab=n1_9}
C {devices/lab_wire.sym} 500 1250 0 0 {name=w60 sig_type=std_logic lab=n1_10}
C {devices/lab_wire.sym} 500 1050 0 0 {name=w61 sig_type=std_logic lab=n1_11}
C {devices/lab_wire.sym} 500 850 0 0 {name=w62 sig_type=std_logic lab=n1_12}
C {devices/lab_wire.sym} 500 650 0 0 {name=w63 sig_type=std_logic lab=n1_13}
C {devices/lab_wire.sym} 500 450 0 0 {name=w64 sig_type=std_logic lab=n1_14}
C {devices/lab_wire.sym} 500 250 0 0 {name=w65 sig_type=std_logic lab=n1_15}
C {devices/lab_wire.sym} 700 3150 0 0 {name=w70 sig_type=std_logic lab=n2_0}
C {devices/lab_wire.sym} 700 2750 0 0 {name=w71 sig_type=std_logic lab=n2_1}
C {devices/lab_wire.sym} 700 2350 0 0 {name=w72 sig_type=std_logic lab=n2_2}
C {devices/lab_wire.sym} 700 1950 0 0 {name=w73 sig_type=std_logic lab=n2_3}
C {devices/lab_wire.sym} 700 1550 0 0 {name=w74 sig_type=std_logic lab=n2_4}
C {devices/lab_wire.sym} 700 1150 0 0 {name=w75 sig_type=std_logic lab=n2_5}
C {devices/lab_wire.sym} 700 750 0 0 {name=w76 sig_type=std_logic lab=n2_6}
C {devices/lab_wire.sym} 700 350 0 0 {name=w77 sig_type=std_logic lab=n2_7}
C {devices/lab_wire.sym} 900 2950 0 0 {name=w80 sig_type=std_logic lab=n3_0}
C {devices/lab_wire.sym} 900 2150 0 0 {name=w81 sig_type=std_logic lab=n3_1}
C {devices/lab_wire.sym} 900 1350 0 0 {name=w82 sig_type=std_logic lab=n3_2}
C {devices/lab_wire.sym} 900 550 0 0 {name=w83 sig_type=std_logic lab=n3_3}
C {devices/lab_wire.sym} 1100 2550 0 0 {name=w90 sig_type=std_logic lab=n4_0}
C {devices/lab_wire.sym} 1100 950 0 0 {name=w91 sig_type=std_logic lab=n4_1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 3280 1 0 {name=M0_0 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 3180 1 0 {name=M0_1 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 3080 1 0 {name=M0_2 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2980 1 0 {name=M0_3 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2880 1 0 {name=M0_4 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2780 1 0 {name=M0_5 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2680 1 0 {name=M0_6 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2580 1 0 {name=M0_7 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2480 1 0 {name=M0_8 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2380 1 0 {name=M0_9 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2280 1 0 {name=M0_10 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2180 1 0 {name=M0_11 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 2080 1 0 {name=M0_12 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1980 1 0 {name=M0_13 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1880 1 0 {name=M0_14 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1780 1 0 {name=M0_15 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1680 1 0 {name=M0_16 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1580 1 0 {name=M0_17 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1480 1 0 {name=M0_18 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1380 1 0 {name=M0_19 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1280 1 0 {name=M0_20 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1180 1 0 {name=M0_21 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 1080 1 0 {name=M0_22 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 980 1 0 {name=M0_23 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 880 1 0 {name=M0_24 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 780 1 0 {name=M0_25 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 680 1 0 {name=M0_26 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 580 1 0 {name=M0_27 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 480 1 0 {name=M0_28 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 380 1 0 {name=M0_29 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 280 1 0 {name=M0_30 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 180 1 0 {name=M0_31 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 3260 0 0 {name=g0_0 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 3160 0 0 {name=g0_1 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 3060 0 0 {name=g0_2 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 2960 0 0 {name=g0_3 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 2860 0 0 {name=g0_4 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 2760 0 0 {name=g0_5 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 2660 0 0 {name=g0_6 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 2560 0 0 {name=g0_7 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 2460 0 0 {name=g0_8 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 2360 0 0 {name=g0_9 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 2260 0 0 {name=g0_10 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 2160 0 0 {name=g0_11 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 2060 0 0 {name=g0_12 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 1960 0 0 {name=g0_13 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 1860 0 0 {name=g0_14 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 1760 0 0 {name=g0_15 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 1660 0 0 {name=g0_16 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 1560 0 0 {name=g0_17 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 1460 0 0 {name=g0_18 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 1360 0 0 {name=g0_19 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 1260 0 0 {name=g0_20 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 1160 0 0 {name=g0_21 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 1060 0 0 {name=g0_22 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 960 0 0 {name=g0_23 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 860 0 0 {name=g0_24 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 760 0 0 {name=g0_25 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 660 0 0 {name=g0_26 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 560 0 0 {name=g0_27 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 460 0 0 {name=g0_28 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 360 0 0 {name=g0_29 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 400 260 0 0 {name=g0_30 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 400 160 0 0 {name=g0_31 sig_type=std_logic lab=sel0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 3230 1 0 {name=M1_0 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 3030 1 0 {name=M1_1 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 2830 1 0 {name=M1_2 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 2630 1 0 {name=M1_3 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 2430 1 0 {name=M1_4 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 2230 1 0 {name=M1_5 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 2030 1 0 {name=M1_6 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 1830 1 0 {name=M1_7 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 1630 1 0 {name=M1_8 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 1430 1 0 {name=M1_9 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 1230 1 0 {name=M1_10 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 1030 1 0 {name=M1_11 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 830 1 0 {name=M1_12 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 630 1 0 {name=M1_13 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 430 1 0 {name=M1_14 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 230 1 0 {name=M1_15 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 600 3210 0 0 {name=g1_0 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 3010 0 0 {name=g1_1 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 2810 0 0 {name=g1_2 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 2610 0 0 {name=g1_3 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 2410 0 0 {name=g1_4 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 2210 0 0 {name=g1_5 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 2010 0 0 {name=g1_6 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 1810 0 0 {name=g1_7 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 1610 0 0 {name=g1_8 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 1410 0 0 {name=g1_9 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 1210 0 0 {name=g1_10 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=g1_11 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 810 0 0 {name=g1_12 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 610 0 0 {name=g1_13 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 600 410 0 0 {name=g1_14 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 600 210 0 0 {name=g1_15 sig_type=std_logic lab=sel1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 3130 1 0 {name=M2_0 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 2730 1 0 {name=M2_1 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 2330 1 0 {name=M2_2 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 1930 1 0 {name=M2_3 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 1530 1 0 {name=M2_4 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 1130 1 0 {name=M2_5 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 730 1 0 {name=M2_6 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 330 1 0 {name=M2_7 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 3110 0 0 {name=g2_0 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 800 2710 0 0 {name=g2_1 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 800 2310 0 0 {name=g2_2 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 800 1910 0 0 {name=g2_3 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 800 1510 0 0 {name=g2_4 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 800 1110 0 0 {name=g2_5 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 800 710 0 0 {name=g2_6 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 800 310 0 0 {name=g2_7 sig_type=std_logic lab=sel2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 2930 1 0 {name=M3_0 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 2130 1 0 {name=M3_1 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 1330 1 0 {name=M3_2 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 530 1 0 {name=M3_3 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2910 0 0 {name=g3_0 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 1000 2110 0 0 {name=g3_1 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 1000 1310 0 0 {name=g3_2 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 1000 510 0 0 {name=g3_3 sig_type=std_logic lab=sel3}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 2530 1 0 {name=M4_0 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 930 1 0 {name=M4_1 W=1 L=0.5 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2510 0 0 {name=g4_0 sig_type=std_logic lab=selb4}
C {devices/lab_pin.sym} 1200 910 0 0 {name=g4_1 sig_type=std_logic lab=sel4}
