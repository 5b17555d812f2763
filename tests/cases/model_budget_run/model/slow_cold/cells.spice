* The cells of bench model
.include "/project/build/wired/nepreg_bias.spice"
.include "/project/build/wired/nepreg_pass.spice"
.include "/project/build/wired/nepreg_cout.spice"
* nepreg_ea, extracted by Magic
.subckt nepreg_ea vin vss ref fb gate fa pbias pcasc nbias ncasc
.ends
* nepreg_comp, extracted by Magic
.subckt nepreg_comp out gate fa vss
.ends
* nepreg_divider, extracted by Magic
.subckt nepreg_divider out fb vss
.ends
