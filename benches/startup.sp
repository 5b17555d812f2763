* Nepreg power-up from 0 V with a 10 us supply ramp
.include $ROOT/benches/fixture.inc

* rail ramps from 0 V in 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.control
set wr_singlescale
set wr_vecnames

* hold the strobe low, as the register does after its reset, so the latches come up on their
* own preset
alter @vstrobe[pwl] = [ 0 0 1 0 ]

save v(out) v(vin) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
* the second pass runs at 5 mA
foreach load light heavy
  tran 20n 40u uic
  let ibias = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
  wrdata startup_{$load}.dat v(out) v(vin) ibias

  * read the code from the select lines at the end
  let last = length(v(vin)) - 1
  let half = v(vin)[last]/2
  let code = (v(xdut.sel0)[last] gt half) + 2*(v(xdut.sel1)[last] gt half)
  let code = code + 4*(v(xdut.sel2)[last] gt half) + 8*(v(xdut.sel3)[last] gt half)
  let code = code + 16*(v(xdut.sel4)[last] gt half)
  echo "power_up_code = $&code"
  alter vload dc=5m
end
.endc
.end
