# nepreg_ea floorplan

spacing 0.5

# NMOS row
group sinks   1 1 MSA MSB
group ncas    1 2 MCA MCB

# input row
group pair    2 1 MA1 MB1 MB2 MA2 MA3 MB3 MB4 MA4
group tail    2 2 MT

# dummy fingers of the drawn cell, every terminal on one net
dummy pair    tail 32
dummy sinks   vss  4
dummy mirror  vin  2

# PMOS load row
group pcas    3 1 MQA MQB
group mirror  3 2 MLA MLB

# input pair
route tail   metal1 1.0 tail pair
route ref    metal2 0.5 pair
route fb     metal2 0.5 pair

# folding nodes
route fa     metal1 0.5 pair sinks ncas
route fbf    metal1 0.5 pair sinks ncas

# output branch
route gate   metal2 1.0 ncas pcas
route md     metal1 0.5 ncas pcas mirror
route ta     metal1 0.5 pcas mirror
route tb     metal1 0.5 pcas mirror

# bias inputs
route pbias  metal2 0.5 tail
route nbias  metal2 0.5 sinks
route ncasc  metal2 0.5 ncas
route pcasc  metal2 0.5 pcas

# supply
route vin    metal2 2.0 tail mirror
