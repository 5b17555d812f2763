* Nepreg load step from 0.05 to 5 mA with 1 us edges
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

* step up at 20 us, back down at 60 us; the last point holds the light load
Bload out 0 I=pwl(time, 0, 50u, 20u, 50u, 21u, 5m, 60u, 5m, 61u, 50u, 1, 50u)*min(max(v(out), 0)/0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) @bload[i] @m.xdut.xpass.xmcl.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 5n 100u
let iload = @bload[i]
wrdata step.dat v(out) iload

* largest current of the current limit's clamp over both edges, which must stay off
let iclamp = @m.xdut.xpass.xmcl.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran clamp_peak max iclamp from=20u to=100u
let clamp_step = 1e9*clamp_peak
echo "clamp_step_na = $&clamp_step"
.endc
.end
