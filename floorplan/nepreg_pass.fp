# nepreg_pass floorplan

# the pass device's body is vin, the AC ground of this cell
ground vin

group pass  1 1 MP
group sense 2 1 MS MSC MZD MCL MPR MBZ
group sinks 2 2 MNS MXD MX MNR

route gate  metal1 1.0 pass sense
route out   metal3 5.0 pass sense

# current limit
route x     metal1 0.5 sense sinks
route z     metal1 0.5 sinks sense
route nr    metal1 0.5 sense sinks
route pbias metal1 0.5 sense
route vss   metal1 1.0 sinks
