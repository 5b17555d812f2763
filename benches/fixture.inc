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

* Drive the trim code and its strobe at the out domain's levels through 1 kOhm. They hold the
* latches transparent on code 16, the power-up code, unless a bench alters them: the latches are
* bistable, and an operating point reached by gmin stepping can leave them on any code.
Vtrim0 trim0_drive 0 dc 0 pwl(0 0 1 0)
Vtrim1 trim1_drive 0 dc 0 pwl(0 0 1 0)
Vtrim2 trim2_drive 0 dc 0 pwl(0 0 1 0)
Vtrim3 trim3_drive 0 dc 0 pwl(0 0 1 0)
Vtrim4 trim4_drive 0 dc 1.8 pwl(0 1.8 1 1.8)
Vtrim_we trim_we_drive 0 dc 1.8 pwl(0 1.8 1 1.8)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
Rtrim_we trim_we_drive trim_we 1k

Xdut vin 0 ref out trim0 trim1 trim2 trim3 trim4 trim_we nepreg

* Start the loop near its regulating point and the lockout released. Without a guess the
* operating point needs ngspice's transient fallback more often (8 of the dc bench's 57 runs at
* tt, against 5 with it), because the gmin steps pass through states where the lockout empties en.
.nodeset v(out)=1.8 v(xdut.fb)=0.9 v(ref)=0.9 v(xdut.gate)={vdd - 1}
.nodeset v(xdut.su)=0 v(xdut.xbias.en)={vdd} v(xdut.xbias.uvlo)=0 v(xdut.xbias.uvlob)={vdd}
.nodeset v(xdut.xbias.trip)=0
