* Nepreg regulator, level above the leaf cells

.include $ROOT/build/wired/nepreg_wires.spice

.subckt nepreg vin vss ref out
Xbias vin_bias vss out_bias gate_bias pbias_bias pcasc_bias nbias_bias ncasc_bias dead nepreg_bias
Xea vin_ea vss ref fb_ea gate_ea fa_ea pbias_ea pcasc_ea nbias_ea ncasc_ea nepreg_ea
Xcomp vin_comp out_comp gate_comp fa_comp vss nepreg_comp
Xpass vin_pass gate_pass out_pass pbias_pass vss nepreg_pass
Xdivider out_divider fb_divider vss vss vss vss vss vin vin vin vin vin vss nepreg_divider
Xcout out_cout vss nepreg_cout

* estimated wires between the blocks, written from floorplan/nepreg.fp
Xwires vss
+ gate gate_ea gate_comp gate_pass gate_bias
+ out out_pass out_comp out_divider out_bias out_cout
+ fb fb_divider fb_div
+ fa fa_comp fa_ea
+ pbias pbias_bias pbias_ea pbias_pass
+ pcasc pcasc_bias pcasc_ea
+ nbias nbias_bias nbias_ea
+ ncasc ncasc_bias ncasc_ea
+ vin vin_pass vin_comp vin_ea vin_bias
+ nepreg_wires

* loop probe at the amplifier's fb input, zero unless a bench sets its AC value
Vloop fb_ea fb_div dc 0 ac 0
Iloop 0 fb_div dc 0 ac 0
.ends
