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
block trim    1 4 build/xschem/nepreg_trim.spice    floorplan/nepreg_trim.fp

# loop
route gate  metal2 1.0 ea comp pass bias
route out   metal3 5.0 pass comp divider bias cout trim
route fb    metal1 0.5 divider ea
route fa    metal2 0.5 comp ea

# bias lines
route pbias metal2 0.5 bias ea pass
route pcasc metal2 0.5 bias ea
route nbias metal2 0.5 bias ea
route ncasc metal2 0.5 bias ea

# trim code and the dead-bias preset
route su    metal1 0.5 bias trim
route sel0  metal2 0.5 trim divider
route sel1  metal2 0.5 trim divider
route sel2  metal2 0.5 trim divider
route sel3  metal2 0.5 trim divider
route sel4  metal2 0.5 trim divider
route selb0 metal2 0.5 trim divider
route selb1 metal2 0.5 trim divider
route selb2 metal2 0.5 trim divider
route selb3 metal2 0.5 trim divider
route selb4 metal2 0.5 trim divider

# supply
route vin   metal3 5.0 pass comp ea bias trim

# ports of nepreg_wires, in the order of the instance in spice/nepreg.spice
ports vss
ports gate gate__ea gate__comp gate__pass gate__bias
ports out out__pass out__comp out__divider out__bias out__cout out__trim
ports fb fb__divider fb__ea
ports fa fa__comp fa__ea
ports pbias pbias__bias pbias__ea pbias__pass
ports pcasc pcasc__bias pcasc__ea
ports nbias nbias__bias nbias__ea
ports ncasc ncasc__bias ncasc__ea
ports su su__bias su__trim
ports sel0 sel0__trim sel0__divider
ports sel1 sel1__trim sel1__divider
ports sel2 sel2__trim sel2__divider
ports sel3 sel3__trim sel3__divider
ports sel4 sel4__trim sel4__divider
ports selb0 selb0__trim selb0__divider
ports selb1 selb1__trim selb1__divider
ports selb2 selb2__trim selb2__divider
ports selb3 selb3__trim selb3__divider
ports selb4 selb4__trim selb4__divider
ports vin vin__pass vin__comp vin__ea vin__bias vin__trim
