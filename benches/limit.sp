* Nepreg current limit with the output shorted to vss through 1 Ohm
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

* load current set by v(load), fading out below 0.2 V so it never pulls out below ground
Vload load 0 dc 5m
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

* conductance of the short in S, stepped from 0 to 1 over 100 ns at 10 us in the transient,
* and switched off by v(shorton) for the load ramp
Vshort short 0 dc 0 pwl(0 0 10u 0 10.1u 1)
Vshorton shorton 0 dc 1
Bshort out 0 I=v(out)*v(short)*v(shorton)

* load ramp from 5 to 205 mA over 400 us, switched on by v(rampon) for its own transient
Vramp ramp 0 dc 0 pwl(0 0 10u 0 410u 200m)
Vrampon rampon 0 dc 0
Bramp out 0 I=v(ramp)*v(rampon)*min(max(v(out), 0)/0.2, 1)

.control
* clamp at full load, where it must stay off
op
let clamp_heavy = @m.xdut.xpass.xmcl.msky130_fd_pr__pfet_g5v0d10v5[id]
let clamp_current_na = 1e9*clamp_heavy
let gate_heavy = v(xdut.gate)
echo "clamp_current_na = $&clamp_current_na"
echo "gate_heavy_v = $&gate_heavy"

* apply the short at 10 us, once from each load
set wr_singlescale
set wr_vecnames
save v(out) v(short) v(xdut.gate) @m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
alter vload dc=50u
tran 2n 30u
let ishort = v(out)*v(short)
let ipass = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata limit_light.dat ishort ipass

* take the limit from the light run's end, 20 us after the short, where the load has faded to
* microamps; an operating point with the short in place fails to converge at some corners once
* the lockout's hysteresis loop is in the bias, and ngspice then returns the unshorted state
let last = length(ishort) - 1
let current_limit = 1000*ishort[last]
let gate_short = v(xdut.gate)[last]
echo "current_limit_ma = $&current_limit"
let clamp_distance = 1000*(op1.gate_heavy - gate_short)
echo "gate_short_v = $&gate_short"
echo "clamp_distance_mv = $&clamp_distance"

alter vload dc=5m
tran 2n 30u
let ishort = v(out)*v(short)
let ipass = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata limit_heavy.dat ishort ipass

* ramp the load from 5 mA until the output has fallen by 2%; a sweep of the DC load needs gmin
* stepping at every point once the limit binds, so a slow ramp finds the onset instead
alter vshorton dc=0
alter vrampon dc=1
save v(out) v(ramp)
tran 50n 410u
meas tran onset_time when v(out)=1.764 fall=1
meas tran onset_ramp find v(ramp) at=onset_time
let onset_ma = 1000*(5m + onset_ramp)
echo "onset_ma = $&onset_ma"
.endc
.end
