* Nepreg regulator, level above the leaf cells

.include $ROOT/build/wired/nepreg_wires.spice

.subckt nepreg vin vss ref out trim0 trim1 trim2 trim3 trim4 trim_we
Xbias vin_bias vss out_bias gate_bias pbias_bias pcasc_bias nbias_bias ncasc_bias su_bias
+ nepreg_bias
Xea vin_ea vss ref fb_ea gate_ea fa_ea pbias_ea pcasc_ea nbias_ea ncasc_ea nepreg_ea
Xcomp vin_comp out_comp gate_comp fa_comp vss nepreg_comp
Xpass vin_pass gate_pass out_pass pbias_pass vss nepreg_pass
Xdivider out_divider fb_divider vss sel0_divider sel1_divider sel2_divider sel3_divider sel4_divider
+ selb0_divider selb1_divider selb2_divider selb3_divider selb4_divider nepreg_divider
Xcout out_cout vss nepreg_cout
Xtrim vin_trim vss out_trim su_trim trim0 trim1 trim2 trim3 trim4 trim_we
+ sel0_trim sel1_trim sel2_trim sel3_trim sel4_trim selb0_trim selb1_trim selb2_trim selb3_trim
+ selb4_trim nepreg_trim

* estimated wires between the blocks, written from floorplan/nepreg.fp
Xwires vss
+ gate gate_ea gate_comp gate_pass gate_bias
+ out out_pass out_comp out_divider out_bias out_cout out_trim
+ fb fb_divider fb_div
+ fa fa_comp fa_ea
+ pbias pbias_bias pbias_ea pbias_pass
+ pcasc pcasc_bias pcasc_ea
+ nbias nbias_bias nbias_ea
+ ncasc ncasc_bias ncasc_ea
+ su su_bias su_trim
+ sel0 sel0_trim sel0_divider
+ sel1 sel1_trim sel1_divider
+ sel2 sel2_trim sel2_divider
+ sel3 sel3_trim sel3_divider
+ sel4 sel4_trim sel4_divider
+ selb0 selb0_trim selb0_divider
+ selb1 selb1_trim selb1_divider
+ selb2 selb2_trim selb2_divider
+ selb3 selb3_trim selb3_divider
+ selb4 selb4_trim selb4_divider
+ vin vin_pass vin_comp vin_ea vin_bias vin_trim
+ nepreg_wires

* loop probe at the amplifier's fb input, zero unless a bench sets its AC value
Vloop fb_ea fb_div dc 0 ac 0
Iloop 0 fb_div dc 0 ac 0
.ends
