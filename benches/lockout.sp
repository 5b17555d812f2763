* Nepreg undervoltage lockout on a slow supply ramp
.include $ROOT/benches/fixture.inc

* The supply falls from the corner's value to 1.8 V at 0.1 mV/us, rests 20 us and rises back at
* the same rate. Near its trip the comparator has little overdrive and is slow, so at 2 mV/us
* the hysteresis read 15 mV too wide, while halving 0.1 mV/us moves each trip by 0.5 mV at most.
.param rate=100
.param fall_start=20u
.param fall_end={fall_start + (vdd - 1.8)/rate}
.param rise_start={fall_end + 20u}
.param rise_end={rise_start + (vdd - 1.8)/rate}
.param stop={rise_end + 30u}
Vsupply supply 0 pwl(0 {vdd} {fall_start} {vdd} {fall_end} 1.8 {rise_start} 1.8 {rise_end} {vdd})

Bload out 0 I=50u*min(max(v(out), 0)/0.2, 1)

.tran 1u {stop}

.control
set wr_singlescale
set wr_vecnames
* uvlo drives the lockout's switches and is high while it holds the pass gate at vin
save v(vin) v(out) v(xdut.xbias.uvlo)
run
wrdata lockout.dat v(vin) v(xdut.xbias.uvlo) v(out)
.endc
.end
