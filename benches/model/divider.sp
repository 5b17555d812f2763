* Nepreg model block: divider ratio, current and noise at the tap
.include header.spice
.include cells.spice

Vout out 0 dc 1.8 ac 1
Xdivider out fb 0 nepreg_divider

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

* thermal noise at the tap with the output held, one summary per point for each resistor's share
noise v(fb) vout dec 10 10 100k 1
setplot previous
wrdata divider_noise.dat onoise_spectrum
write divider_noise.raw
.endc
.end
