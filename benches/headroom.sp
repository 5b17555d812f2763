* Nepreg saturation headroom at light and heavy load
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.control
* show cuts device names to 21 characters
op
show m : vds vdsat vgs id > headroom_light.txt

alter vload dc=5m
op
show m : vds vdsat vgs id > headroom_heavy.txt
.endc
.end
