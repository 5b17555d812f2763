* Nepreg line step from 2.7 to 3.6 V and back with 1 us edges
.include $ROOT/benches/fixture.inc

* The supply steps between the specification's ends whatever the corner's vdd: up at 20 us,
* back down at 60 us.
Vsupply supply 0 pwl(0 2.7 20u 2.7 21u 3.6 60u 3.6 61u 2.7)

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vin)
* the second pass runs at 5 mA
foreach load light heavy
  tran 5n 100u
  wrdata line_step_{$load}.dat v(out) v(vin)
  alter vload dc=5m
end
.endc
.end
