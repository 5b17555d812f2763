Linear two-stage loop with a known loop gain for the Tian probe
* Keep the values below plain numbers, because the test reads them to build
* the analytic loop gain.
.param gm1=1e-3 r1=1e6 c1=1.59e-9
.param gm2=1e-2 c2=1.59e-10
.param rlight=1e3 rheavy=1e2 rnone=1e4 cext=1e-10
.param rtop=1e5 rbot=1e5 rin=2e5 cin=2e-13
.param rl={rlight}
.param cadded=0

* gain stages
G1 0 n1 fb_ea 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 out 0 n1 0 {gm2}
Rload out 0 {rl}
C2 out 0 {c2}
Cext out 0 {cadded}

* divider and amplifier input
Rtop out fb_div {rtop}
Rbot fb_div 0 {rbot}
Rin fb_ea 0 {rin}
Cin fb_ea 0 {cin}

* loop probe
Vloop fb_ea fb_div dc 0 ac 0
Iloop 0 fb_div dc 0 ac 0

* drive of the running loop for the divider's own transfer
Iout 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* case light
alterparam rl={rlight}
alterparam cadded=0
reset
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 1 1g
wrdata loop_light_v.dat v(fb_div) v(fb_ea) i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 1 1g
wrdata loop_light_i.dat v(fb_div) v(fb_ea) i(vloop)

* case heavy
alterparam rl={rheavy}
alterparam cadded=0
reset
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 1 1g
wrdata loop_heavy_v.dat v(fb_div) v(fb_ea) i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 1 1g
wrdata loop_heavy_i.dat v(fb_div) v(fb_ea) i(vloop)

* case none
alterparam rl={rnone}
alterparam cadded=0
reset
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 1 1g
wrdata loop_none_v.dat v(fb_div) v(fb_ea) i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 1 1g
wrdata loop_none_i.dat v(fb_div) v(fb_ea) i(vloop)

* case light_cload
alterparam rl={rlight}
alterparam cadded={cext}
reset
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 1 1g
wrdata loop_light_cload_v.dat v(fb_div) v(fb_ea) i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 1 1g
wrdata loop_light_cload_i.dat v(fb_div) v(fb_ea) i(vloop)

* case heavy_cload
alterparam rl={rheavy}
alterparam cadded={cext}
reset
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 1 1g
wrdata loop_heavy_cload_v.dat v(fb_div) v(fb_ea) i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 1 1g
wrdata loop_heavy_cload_i.dat v(fb_div) v(fb_ea) i(vloop)

* divider and amplifier input, driven from out at light load
alterparam rl={rlight}
alterparam cadded=0
reset
alter @vloop[acmag]=0
alter @iloop[acmag]=0
alter @iout[acmag]=1
ac dec 50 1k 1g
wrdata loop_fb.dat v(out) v(fb_ea)
.endc
.end
