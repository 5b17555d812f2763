* Nepreg model check: whole regulator at the corner's supply and 0.05 mA, one device at a time
* shifted each way
.include header.spice
.include cells.spice
.include nepreg.spice
.include settings.spice

Vsupply supply 0 dc {supply}
Rsupply supply vin 1
Vreference reference 0 dc {vref}
Rreference reference ref 10k

* code 16 written through the transparent latches, since the latches are bistable at DC
Vcode code 0 dc 1.8
Xdut vin 0 ref out 0 0 0 0 code code nepreg

* load current set by v(load), fading out below 0.2 V so it never pulls out below ground
Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

* node voltages of the unshifted regulator, when the model has them: without them every op here
* ends in ngspice's transient op, whose end point misses DC by microvolts
.include nodeset.spice

.control
* the bias cell's shifts move the output by microvolts, finer than the default tolerances resolve
option numdgt=12 reltol=1e-6 vntol=1e-9
set filetype=ascii
* shifts
.endc
.end
