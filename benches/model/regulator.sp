* Nepreg model check: whole regulator DC output at each supply and load, and its output noise
.include header.spice
.include cells.spice
.include nepreg.spice

Vsupply supply 0 dc {vdd}
Rsupply supply vin 1

* the reference's own 10 kOhm is left noiseless, because the output noise excludes the reference
Vreference reference 0 dc {vref} ac 1
Rreference reference ref 10k noisy=0

* code 16 written through the transparent latches, since the latches are bistable at DC
Vcode code 0 dc 1.8
Xdut vin 0 ref out 0 0 0 0 code code nepreg

* load current set by v(load), fading out below 0.2 V so it never pulls out below ground
Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.csparam corner_supply={vdd}

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=12

* output at each supply and load
foreach supply 2.7 3.3 3.6
  alter vsupply dc=$supply
  alter vload dc=50u
  op
  let vout_light = v(out)
  print vout_light
  alter vload dc=5m
  op
  let vout_heavy = v(out)
  print vout_heavy
end

* output noise density at the corner's supply and light load
alter vsupply dc=$&corner_supply
alter vload dc=50u
op
noise v(out) vreference dec 10 10 100k
setplot previous
wrdata regulator_noise.dat onoise_spectrum

* every device's share at 1 kHz, to find a generator that the models get wrong
noise v(out) vreference dec 1 1k 10k 1
setplot previous
write regulator_noise_shares.raw
.endc
.end
