# nepreg_trim floorplan

spacing 0.5

# NMOS row: detector and enable, then one group a bit
group detector 1 1 MGN1 MGN2 MGN3 MRC MOKN
group strobe   1 2 MWIN MWN1 MWN2 MEN1 MEN2
group bit0n    1 3 MQN0 MBN0 MQE0 MQD0 MBE0 MBD0 MPS0 MOBN0 MON0 MTN0
group bit1n    1 4 MQN1 MBN1 MQE1 MQD1 MBE1 MBD1 MPS1 MOBN1 MON1 MTN1
group bit2n    1 5 MQN2 MBN2 MQE2 MQD2 MBE2 MBD2 MPS2 MOBN2 MON2 MTN2
group bit3n    1 6 MQN3 MBN3 MQE3 MQD3 MBE3 MBD3 MPS3 MOBN3 MON3 MTN3
group bit4n    1 7 MQN4 MBN4 MQE4 MQD4 MBE4 MBD4 MPS4 MOBN4 MON4 MTN4

# PMOS row
group release  2 1 MRS MOKP
group shifter  2 2 MWIP MWP1 MWP2 MEP1 MEP2
group bit0p    2 3 MQP0 MBP0 MOBP0 MOP0 MTP0
group bit1p    2 4 MQP1 MBP1 MOBP1 MOP1 MTP1
group bit2p    2 5 MQP2 MBP2 MOBP2 MOP2 MTP2
group bit3p    2 6 MQP3 MBP3 MOBP3 MOP3 MTP3
group bit4p    2 7 MQP4 MBP4 MOBP4 MOP4 MTP4

# MIMs
group skew     3 1 CQ0 CQ1 CQ2 CQ3 CB4 CGB
group delaycap 3 2 CRD

# long devices of the detector and the delay, one row each
group pullup   4 1 MGP1 MGP2 MGP3 MGP4 MGP5 MGP6 MGP7 MGP8
group delay    5 1 MRD1 MRD2 MRD3 MRD4 MRD5 MRD6 MRD7 MRD8

# out-good detector and release
route okb      metal1 0.5 pullup detector release skew
route okd      metal1 0.5 delay detector release delaycap
route okdb     metal1 0.5 release detector shifter strobe

# write strobe and enable
route trim_we  metal1 0.5 shifter strobe
route trim_web metal1 0.5 shifter strobe
route weh      metal1 0.5 shifter strobe
route wehb     metal1 0.5 shifter strobe
route wen      metal1 0.5 strobe shifter bit0n bit1n bit2n bit3n bit4n
route su       metal1 0.5 bit0n bit1n bit2n bit3n bit4n

# bits
route q0       metal1 0.5 bit0p bit0n skew
route qb0      metal1 0.5 bit0p bit0n
route trim0    metal1 0.5 bit0p bit0n
route trimb0   metal1 0.5 bit0p bit0n
route sel0     metal1 0.5 bit0p bit0n
route selb0    metal1 0.5 bit0p bit0n
route q1       metal1 0.5 bit1p bit1n skew
route qb1      metal1 0.5 bit1p bit1n
route trim1    metal1 0.5 bit1p bit1n
route trimb1   metal1 0.5 bit1p bit1n
route sel1     metal1 0.5 bit1p bit1n
route selb1    metal1 0.5 bit1p bit1n
route q2       metal1 0.5 bit2p bit2n skew
route qb2      metal1 0.5 bit2p bit2n
route trim2    metal1 0.5 bit2p bit2n
route trimb2   metal1 0.5 bit2p bit2n
route sel2     metal1 0.5 bit2p bit2n
route selb2    metal1 0.5 bit2p bit2n
route q3       metal1 0.5 bit3p bit3n skew
route qb3      metal1 0.5 bit3p bit3n
route trim3    metal1 0.5 bit3p bit3n
route trimb3   metal1 0.5 bit3p bit3n
route sel3     metal1 0.5 bit3p bit3n
route selb3    metal1 0.5 bit3p bit3n
route q4       metal1 0.5 bit4p bit4n
route qb4      metal1 0.5 bit4p bit4n skew
route trim4    metal1 0.5 bit4p bit4n
route trimb4   metal1 0.5 bit4p bit4n
route sel4     metal1 0.5 bit4p bit4n
route selb4    metal1 0.5 bit4p bit4n

# supplies
route out      metal2 0.5 pullup detector shifter bit0p bit1p bit2p bit3p bit4p
route vin      metal2 1.0 release shifter bit0p bit1p bit2p bit3p bit4p skew pullup delay
route vss      metal2 1.0 detector strobe bit0n bit1n bit2n bit3n bit4n skew delaycap delay
