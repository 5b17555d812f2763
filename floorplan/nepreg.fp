# nepreg top-level floorplan

ground vss
spacing 1.0

# blocks
block ea      1 1 build/xschem/nepreg_ea.spice      floorplan/nepreg_ea.fp
block bias    1 2 build/xschem/nepreg_bias.spice    floorplan/nepreg_bias.fp
block divider 1 3 build/xschem/nepreg_divider.spice floorplan/nepreg_divider.fp
block comp    2 1 build/xschem/nepreg_comp.spice    floorplan/nepreg_comp.fp
block pass    2 2 build/xschem/nepreg_pass.spice    floorplan/nepreg_pass.fp
block cout    3 1 build/xschem/nepreg_cout.spice    floorplan/nepreg_cout.fp

# loop
route gate  metal2 1.0 ea comp pass bias
route out   metal3 5.0 pass comp divider bias cout
route fb    metal1 0.5 divider ea
route fa    metal2 0.5 comp ea

# bias lines
route pbias metal2 0.5 bias ea pass
route pcasc metal2 0.5 bias ea
route nbias metal2 0.5 bias ea
route ncasc metal2 0.5 bias ea

# supply
route vin   metal3 5.0 pass comp ea bias

# ports of nepreg_wires, in the order of the instance in spice/nepreg.spice
ports vss
ports gate gate__ea gate__comp gate__pass gate__bias
ports out out__pass out__comp out__divider out__bias out__cout
ports fb fb__divider fb__ea
ports fa fa__comp fa__ea
ports pbias pbias__bias pbias__ea pbias__pass
ports pcasc pcasc__bias pcasc__ea
ports nbias nbias__bias nbias__ea
ports ncasc ncasc__bias ncasc__ea
ports vin vin__pass vin__comp vin__ea vin__bias
