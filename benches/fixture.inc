* Nepreg bench fixture: supply, reference and device under test

.include $ROOT/spice/nepreg.spice

* leaves with their estimated wires; sign-off replaces the cells that it lists
.include $ROOT/build/wired/nepreg_bias.spice
.include $ROOT/build/wired/nepreg_ea.spice
.include $ROOT/build/wired/nepreg_comp.spice
.include $ROOT/build/wired/nepreg_pass.spice
.include $ROOT/build/wired/nepreg_divider.spice
.include $ROOT/build/wired/nepreg_cout.spice
.include $ROOT/build/wired/nepreg_trim.spice

* supply rail resistance, the bench drives node supply
Rsupply supply vin 1

* reference through its 10 kOhm source
Vreference reference 0 {vref}
Rreference reference ref 10k

* Drive the code lines and the strobe as the register does, at the level of out, which supplies
* it. Vcode sets the code (0 to 31, read to the nearest integer) and Vstrobe the strobe (0 or
* 1). By default the latches are held transparent on code 16, the power-up code, because they are
* bistable and an operating point reached by gmin stepping can leave them on any code.
Vcode code 0 dc 16 pwl(0 16 1 16)
Vstrobe strobe 0 dc 1 pwl(0 1 1 1)
Btrim0 trim0_drive 0 V=max(v(out), 0)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Btrim1 trim1_drive 0 V=max(v(out), 0)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Btrim2 trim2_drive 0 V=max(v(out), 0)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Btrim3 trim3_drive 0 V=max(v(out), 0)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Btrim4 trim4_drive 0 V=max(v(out), 0)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Btrim_we trim_we_drive 0 V=max(v(out), 0)*v(strobe)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
Rtrim_we trim_we_drive trim_we 1k

Xdut vin 0 ref out trim0 trim1 trim2 trim3 trim4 trim_we nepreg

* Start the loop near its regulating point and the lockout released, so that more operating
* points converge by Newton's method alone.
.nodeset v(out)=1.8 v(xdut.fb)=0.9 v(ref)=0.9 v(xdut.gate)={vdd - 1}
.nodeset v(xdut.su)=0 v(xdut.xbias.en)={vdd} v(xdut.xbias.uvlo)=0 v(xdut.xbias.uvlob)={vdd}
.nodeset v(xdut.xbias.trip)=0
