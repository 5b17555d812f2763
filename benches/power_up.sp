* Nepreg output peak during supply ramps from 1 us to 1 ms
.include $ROOT/benches/fixture.inc

* ramp time, load and dip edge, changed by the control loop
.param ramp=1u
.param iload=50u
.param edge=1u

* The default reltol lets the step grow past the release of the pass gate and moved the peak
* by up to 0.5 V. At 1e-4 ngspice's own step stays within 1 mV of a 1 ns fixed step.
.option reltol=1e-4

* dips = 0 ramps the supply from 0 V, dips = 1 holds it at the corner's value and adds Vdip
.param dips=0
Vsupply rail 0 pwl(0 {dips*vdd} {ramp} {vdd})

* Dips to 0, 1.5, 1.6, 1.9 and 2.3 V, 100 us apart, each held for 20 us with equal falling
* and returning edges
.param depth={dips*vdd}
Vdip supply rail pwl(0 0
+ {20u} 0 {20u + edge} {-depth} {40u + edge} {-depth} {40u + 2*edge} 0
+ {120u} 0 {120u + edge} {1.5*dips - depth} {140u + edge} {1.5*dips - depth} {140u + 2*edge} 0
+ {220u} 0 {220u + edge} {1.6*dips - depth} {240u + edge} {1.6*dips - depth} {240u + 2*edge} 0
+ {320u} 0 {320u + edge} {1.9*dips - depth} {340u + edge} {1.9*dips - depth} {340u + 2*edge} 0
+ {420u} 0 {420u + edge} {2.3*dips - depth} {440u + edge} {2.3*dips - depth} {440u + 2*edge} 0)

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

* dips from the settled output, the second pass of each edge at 5 mA
alterparam dips=1
foreach edge 100n 1u
  alterparam iload=50u
  foreach load light heavy
    alterparam edge=$edge
    reset
    tran 0.5u 520u
    wrdata power_up_dips_{$edge}_{$load}.dat v(out) v(vin)
    alterparam iload=5m
  end
end
.endc
.end
