* Nepreg model block: error amplifier with its bias, output current near balance
.include header.spice
.include cells.spice
.include settings.spice

Vsupply vin 0 dc {supply}
Vreference reference 0 dc {vref}
Rreference reference ref 10k
Vfb fb 0 dc {vref}

* gate held where the pass device needs it; the loop settles where this source carries no current
Vgate gate 0 dc {gate}

* floor sink's drain held at the nominal output
Vout out 0 dc 1.8

Xbias vin 0 out gate pbias pcasc nbias ncasc su nepreg_bias
Xea vin 0 ref fb gate fa pbias pcasc nbias ncasc nepreg_ea

.csparam bracket={bracket}
.csparam gate_low={gate}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* estimate the balancing fb from two operating points
op
let floor_current_a = -i(vout)
let mirror_v = v(xea.md)
print floor_current_a mirror_v
let fb_first = v(fb)
let current_first = i(vgate)
set fb_first = $&fb_first
set current_first = $&current_first
alter vfb dc=$fb_first+1m
op
let slope = (i(vgate) - $current_first)/1m
let estimate = $fb_first - $current_first/slope

* sweep fb across the estimate at the gate and 10 mV above it
let fb_start = estimate - bracket
let fb_stop = estimate + bracket
let fb_step = bracket/5
let gate_high = gate_low + 0.01
save i(vgate) v(xea.md)
dc vfb $&fb_start $&fb_stop $&fb_step vgate $&gate_low $&gate_high 0.01
wrdata amplifier.dat i(vgate) v(xea.md)
.endc
.end
