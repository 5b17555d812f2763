* Nepreg code kept through a short of the output
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

* Short out to vss through 1 Ohm from 30 to 50 us, while vin stays. The fixture's code lines and
* strobe follow out through the short, as the register's outputs do.
.param short_on=30u
.param short_off=50u
.param edge=100n

* conductance of the short in S
Vshort short 0 pwl(0 0 {short_on} 0 {short_on + edge} 1 {short_off} 1 {short_off + edge} 0)
Bshort out 0 I=v(out)*v(short)

.control
* code 31 from the start, written by a 1 us strobe at 5 us
alter @vcode[pwl] = [ 0 31 1 31 ]
alter @vstrobe[pwl] = [ 0 0 5u 0 5.01u 1 6u 1 6.01u 0 ]
save v(out) v(xdut.sel0) v(xdut.sel4)
tran 20n 130u
meas tran vout_before avg v(out) from=25u to=30u
meas tran vout_after avg v(out) from=125u to=130u
meas tran vout_shorted max v(out) from=35u to=50u
let kept = 1000*(vout_after - vout_before)
echo "vout_code31_v = $&vout_before"
echo "kept_mv = $&kept"
echo "vout_shorted_v = $&vout_shorted"
.endc
.end
