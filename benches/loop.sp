* Nepreg loop gain by Tian's method at light, heavy and no load, and with added output capacitance
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

* capacitance of the integrator's load on out, zero unless a case adds it
Cext out 0 0

* current into out, zero unless the last run sets its AC value
Iout 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.fb_div) v(xdut.fb_ea) i(v.xdut.vloop)

* load current and added capacitance of each case, in the order of the foreach below
set loads = ( 50u 5m 0 50u 5m )
set caps = ( 0 0 0 20p 20p )
let k = 1
foreach load light heavy none light_cload heavy_cload
  alter vload dc=$loads[$&k]
  alter cext $caps[$&k]

  * voltage injection
  alter @v.xdut.vloop[acmag]=1
  alter @i.xdut.iloop[acmag]=0
  ac dec 40 0.1 1g
  wrdata loop_{$load}_v.dat v(xdut.fb_div) v(xdut.fb_ea) i(v.xdut.vloop)

  * current injection
  alter @v.xdut.vloop[acmag]=0
  alter @i.xdut.iloop[acmag]=1
  ac dec 40 0.1 1g
  wrdata loop_{$load}_i.dat v(xdut.fb_div) v(xdut.fb_ea) i(v.xdut.vloop)
  let k = k + 1
end

* Take fb_ea against out with a current into out driving the running loop at 0.05 mA, which
* gives the divider and the tree as the amplifier's input loads them
alter vload dc=50u
alter cext 0
alter @v.xdut.vloop[acmag]=0
alter @i.xdut.iloop[acmag]=0
alter @iout[acmag]=1
save v(out) v(xdut.fb_ea)
ac dec 40 1k 1g
wrdata loop_fb.dat v(out) v(xdut.fb_ea)
.endc
.end
