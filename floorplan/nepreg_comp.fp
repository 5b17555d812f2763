# nepreg_comp floorplan

group cc 1 1 CC
group rz 1 2 RZ
group cf 1 3 CF
group cff 1 4 CFF

route mid  metal3 2.0 cc rz
route gate metal3 2.0 cc
route out  metal2 2.0 rz cf
route fa   metal3 2.0 cf cff
route vin  metal3 2.0 cff
