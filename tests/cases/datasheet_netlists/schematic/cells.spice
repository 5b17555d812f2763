* The cells of bench loop
.include "/project/build/wired/nepreg_bias.spice"
.include "/project/build/wired/nepreg_ea.spice"
.include "/project/build/wired/nepreg_comp.spice"
.include "/project/build/wired/nepreg_pass.spice"
.include "/project/build/wired/nepreg_divider.spice"
.include "/project/build/wired/nepreg_cout.spice"
