# nepreg_divider floorplan

spacing 0.5

# switch tree, level 4 at the bottom
group level4  1 1 M4_0 M4_1
group level3  2 1 M3_0 M3_1 M3_2 M3_3
group level2  3 1 M2_0 M2_1 M2_2 M2_3 M2_4 M2_5 M2_6 M2_7
group level1  4 1 M1_0 M1_1 M1_2 M1_3 M1_4 M1_5 M1_6 M1_7 M1_8 M1_9 M1_10 M1_11 M1_12 M1_13 M1_14 M1_15
group level0  5 1 M0_0 M0_1 M0_2 M0_3 M0_4 M0_5 M0_6 M0_7 M0_8 M0_9 M0_10 M0_11 M0_12 M0_13 M0_14 M0_15 M0_16 M0_17 M0_18 M0_19 M0_20 M0_21 M0_22 M0_23 M0_24 M0_25 M0_26 M0_27 M0_28 M0_29 M0_30 M0_31

# fine string with the trim segment at its centre
group segment 6 1 RF1 RF2 RF3 RF4 RF5 RF6 RF7 RF8 RF9 RF10 RF11 RF12 RF13 RF14 RF15 RF16 RS RF17 RF18 RF19 RF20 RF21 RF22 RF23 RF24 RF25 RF26 RF27 RF28 RF29 RF30 RF31 RF32
dummy segment vss 2

# halves, interleaved in one row in the layout, and the cancelling capacitor
group upper   7 1 RT1 RT2 RT3 RT4 RT5 RT6
dummy upper vss 1
group lower   7 2 RB1 RB2 RB3 RB4 RB5 RB6
dummy lower vss 1
group cx      7 3 CX

# segment ends
route tap32 metal3 1.0 upper segment cx
route tap0  metal3 0.4 lower segment level0
route out   metal3 1.0 upper cx

# taps
route tap1  metal2 0.3 segment level0
route tap2  metal2 0.3 segment level0
route tap3  metal2 0.3 segment level0
route tap4  metal2 0.3 segment level0
route tap5  metal2 0.3 segment level0
route tap6  metal2 0.3 segment level0
route tap7  metal2 0.3 segment level0
route tap8  metal2 0.3 segment level0
route tap9  metal2 0.3 segment level0
route tap10 metal2 0.3 segment level0
route tap11 metal2 0.3 segment level0
route tap12 metal2 0.3 segment level0
route tap13 metal2 0.3 segment level0
route tap14 metal2 0.3 segment level0
route tap15 metal2 0.3 segment level0
route tap16 metal2 0.3 segment level0
route tap17 metal2 0.3 segment level0
route tap18 metal2 0.3 segment level0
route tap19 metal2 0.3 segment level0
route tap20 metal2 0.3 segment level0
route tap21 metal2 0.3 segment level0
route tap22 metal2 0.3 segment level0
route tap23 metal2 0.3 segment level0
route tap24 metal2 0.3 segment level0
route tap25 metal2 0.3 segment level0
route tap26 metal2 0.3 segment level0
route tap27 metal2 0.3 segment level0
route tap28 metal2 0.3 segment level0
route tap29 metal2 0.3 segment level0
route tap30 metal2 0.3 segment level0
route tap31 metal2 0.3 segment level0

# tree nodes
route n1_0  metal2 0.3 level0 level1
route n1_1  metal2 0.3 level0 level1
route n1_2  metal2 0.3 level0 level1
route n1_3  metal2 0.3 level0 level1
route n1_4  metal2 0.3 level0 level1
route n1_5  metal2 0.3 level0 level1
route n1_6  metal2 0.3 level0 level1
route n1_7  metal2 0.3 level0 level1
route n1_8  metal2 0.3 level0 level1
route n1_9  metal2 0.3 level0 level1
route n1_10 metal2 0.3 level0 level1
route n1_11 metal2 0.3 level0 level1
route n1_12 metal2 0.3 level0 level1
route n1_13 metal2 0.3 level0 level1
route n1_14 metal2 0.3 level0 level1
route n1_15 metal2 0.3 level0 level1
route n2_0  metal2 0.3 level1 level2
route n2_1  metal2 0.3 level1 level2
route n2_2  metal2 0.3 level1 level2
route n2_3  metal2 0.3 level1 level2
route n2_4  metal2 0.3 level1 level2
route n2_5  metal2 0.3 level1 level2
route n2_6  metal2 0.3 level1 level2
route n2_7  metal2 0.3 level1 level2
route n3_0  metal2 0.3 level2 level3
route n3_1  metal2 0.3 level2 level3
route n3_2  metal2 0.3 level2 level3
route n3_3  metal2 0.3 level2 level3
route n4_0  metal2 0.3 level3 level4
route n4_1  metal2 0.3 level3 level4
route fb    metal2 0.3 level4

# select lines, one pair a level
route sel0  metal1 0.3 level0
route selb0 metal1 0.3 level0
route sel1  metal1 0.3 level1
route selb1 metal1 0.3 level1
route sel2  metal1 0.3 level2
route selb2 metal1 0.3 level2
route sel3  metal1 0.3 level3
route selb3 metal1 0.3 level3
route sel4  metal1 0.3 level4
route selb4 metal1 0.3 level4
