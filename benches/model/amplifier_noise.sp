* Nepreg model block: error amplifier noise referred to its input, with and without its bias
.include header.spice
.include cells.spice
.include settings.spice

Vsupply vin 0 dc {supply}
Vreference ref 0 dc {vref}

* fb at the balancing value found with the gate held, so the free gate settles near it
Vfb fb 0 dc {fb} ac 1
Vout out 0 dc 1.8

Xbias vin 0 out gate pbias pcasc nbias ncasc su nepreg_bias
Xea vin 0 ref fb gate fa pbias pcasc nbias ncasc nepreg_ea

* a second amplifier on noiseless sources set to the same bias voltages
Vfb_quiet fb_quiet 0 dc {fb} ac 1
Vpbias_quiet pbias_quiet 0 dc 0
Vpcasc_quiet pcasc_quiet 0 dc 0
Vnbias_quiet nbias_quiet 0 dc 0
Vncasc_quiet ncasc_quiet 0 dc 0
Xea_quiet vin 0 ref fb_quiet gate_quiet fa_quiet pbias_quiet pcasc_quiet nbias_quiet ncasc_quiet nepreg_ea

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* copy the bias voltages to the quiet amplifier
op
alter vpbias_quiet dc=$&v(pbias)
alter vpcasc_quiet dc=$&v(pcasc)
alter vnbias_quiet dc=$&v(nbias)
alter vncasc_quiet dc=$&v(ncasc)
op
let gate_v = v(gate)
let gate_quiet_v = v(gate_quiet)
print gate_v gate_quiet_v

* input-referred noise with the bias in place, then without it
noise v(gate) vfb dec 10 10 100k
setplot previous
wrdata amplifier_noise.dat inoise_spectrum
setplot op2
noise v(gate_quiet) vfb_quiet dec 10 10 100k
setplot previous
wrdata amplifier_quiet_noise.dat inoise_spectrum
.endc
.end
