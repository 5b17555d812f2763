* Nepreg model block: divider ratio with one unit at a time shifted each way
.include header.spice
.include cells.spice

Vout out 0 dc 1.8
Xdivider out fb 0 nepreg_divider

.control
option numdgt=12
op
let ratio = v(fb)/v(out)
print ratio

* shifts
.endc
.end
