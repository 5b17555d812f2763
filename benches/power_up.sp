* Nepreg output peak during supply ramps from 1 us to 1 ms
.include $ROOT/benches/fixture.inc

* ramp time and load, changed by the control loop
.param ramp=1u
.param iload=50u

* The default reltol lets the step grow past the release of the pass gate and moved the peak
* by up to 0.5 V. At 1e-4 ngspice's own step stays within 1 mV of a 1 ns fixed step.
.option reltol=1e-4

Vsupply supply 0 pwl(0 0 {ramp} {vdd})

Vload load 0 dc {iload}
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vin)
foreach ramp 1u 2u 3u 4u 5u 7u 10u 1m
  * the second pass of each ramp runs at 5 mA
  alterparam iload=50u
  foreach load light heavy
    alterparam ramp=$ramp
    reset

    * run 30 us past the ramp end
    let stop = $ramp + 30u
    tran $&stop $&stop uic
    wrdata power_up_{$ramp}_{$load}.dat v(out) v(vin)
    alterparam iload=5m
  end
end
.endc
.end
