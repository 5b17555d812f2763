* Nepreg model block: divider ratio, current, switch path and noise at the tap
.include header.spice
.include cells.spice

Vout out 0 dc 1.8 ac 1

* code 16 on the select lines, as the latches give it at power-up
Vselect select 0 dc {vdd}
Xdivider out fb 0 0 0 0 0 select select select select select 0 nepreg_divider

* test current into fb, zero unless the deck sets it
Iprobe 0 fb dc 0

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=12

* ratio and current with the output at its nominal value
op
let divider_ratio = v(fb)/v(out)
let divider_current_a = -i(vout)
print divider_ratio divider_current_a

* resistance of the conducting switches, from 10 nA pushed through them into the code's tap
alter iprobe dc=10n
op
let switch_resistance_ohm = (v(fb) - v(xdivider.tap16))/10n
print switch_resistance_ohm
alter iprobe dc=0

* Take the thermal noise at the tap above the tree, one summary per point for each resistor's
* share. The kit gives a fully-on switch negative thermal noise, so the switches get their own
* 4kTR term in the model instead.
noise v(xdivider.tap16) vout dec 10 10 100k 1
setplot previous
wrdata divider_noise.dat onoise_spectrum
write divider_noise.raw
.endc
.end
