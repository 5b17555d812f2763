* Nepreg bench fixture: supply, reference and device under test

.include $ROOT/spice/nepreg.spice

* leaves with their estimated wires; sign-off replaces the cells that it lists
.include $ROOT/build/wired/nepreg_bias.spice
.include $ROOT/build/wired/nepreg_ea.spice
.include $ROOT/build/wired/nepreg_comp.spice
.include $ROOT/build/wired/nepreg_pass.spice
.include $ROOT/build/wired/nepreg_divider.spice
.include $ROOT/build/wired/nepreg_cout.spice

* supply rail resistance, the bench drives node supply
Rsupply supply vin 1

* reference through its 10 kOhm source
Vreference reference 0 {vref}
Rreference reference ref 10k

Xdut vin 0 ref out nepreg
