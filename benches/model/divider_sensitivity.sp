* Nepreg model block: divider ratio with one unit at a time shifted each way
.include header.spice
.include cells.spice

Vout out 0 dc 1.8

* code 16 on the select lines, as the latches give it at power-up
Vselect select 0 dc {vdd}
Xdivider out fb 0 0 0 0 0 select select select select select 0 nepreg_divider

.control
option numdgt=12
op
let ratio = v(fb)/v(out)
print ratio

* shifts
.endc
.end
