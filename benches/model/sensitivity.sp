* Nepreg model block: amplifier balance point with one device at a time shifted each way
.include header.spice
.include cells.spice
.include settings.spice

Vsupply vin 0 dc {supply}
Vreference reference 0 dc {vref}
Rreference reference ref 10k
Vfb fb 0 dc {vref}

* gate held at the pass device's light-load voltage; the balance is where this source carries
* no current
Vgate gate 0 dc {gate}
Vout out 0 dc 1.8

Xbias vin 0 out gate pbias pcasc nbias ncasc su nepreg_bias
Xea vin 0 ref fb gate fa pbias pcasc nbias ncasc nepreg_ea

.csparam base={vref}

.control
* the bias cell's shifts move fb by microvolts, finer than the default tolerances resolve
option numdgt=12 reltol=1e-6 vntol=1e-9

* find the balance: a first point, the slope from 1 mV more, then two Newton steps
op
let current_first = i(vgate)
set current_first = "$&current_first"
alter vfb dc = base + 1m
op
let slope = (i(vgate) - ($current_first))/1m
set slope = "$&slope"
let root = 1m - i(vgate)/($slope)
set root = "$&root"
alter vfb dc = base + $root
op
let root = v(fb) - base - i(vgate)/($slope)
set root = "$&root"
alter vfb dc = base + $root
op
let balance = v(fb) - i(vgate)/($slope)
print balance

* each shift starts from the balance and takes two Newton steps at the first slope
* shifts
.endc
.end
