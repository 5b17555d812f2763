* The cells of bench loop
.include "/project/build/wired/nepreg_bias.spice"
.include "/project/build/wired/nepreg_ea.spice"
.include "/project/build/wired/nepreg_pass.spice"
.include "/project/build/wired/nepreg_divider.spice"
.include "/project/build/wired/nepreg_cout.spice"
* nepreg_comp, extracted by Magic
.subckt nepreg_comp out gate fa vss
.ends
