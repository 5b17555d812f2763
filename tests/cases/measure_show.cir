Two small blocks of BSIM4 devices for the show table reader
.model nch nmos level=54 version=4.5
.model pch pmos level=54 version=4.5

* one device in a wrapper, as the kit's devices are
.subckt nunit d g s b
mmain d g s b nch w=2u l=1u
.ends
.subckt punit d g s b
mmain d g s b pch w=4u l=1u
.ends

* common source stage with a diode load
.subckt stage vdd in out
xmn out in 0 0 nunit
xmp out out vdd vdd punit
.ends

* weak diode, a device held off and a shorted dummy
.subckt bias vdd nb
xmd nb nb 0 0 nunit
xmoff vdd nb nb 0 nunit
xmdummy 0 0 0 0 nunit
.ends

.subckt top vdd in out nb
xstage vdd in out stage
xbias vdd nb bias
.ends

Vdd vdd 0 3.3
Vin in 0 dc 0.9
xdut vdd in out nb top

.control
set num_threads=1
* the second pass drives the stage harder
foreach load light heavy
  op
  show m : vds vdsat vgs id > headroom_{$load}.txt
  foreach device xstage.xmn xstage.xmp xbias.xmd xbias.xmoff xbias.xmdummy
    print @m.xdut.{$device}.mmain[vds] @m.xdut.{$device}.mmain[vdsat] @m.xdut.{$device}.mmain[vgs]
  end
  alter vin dc=1.4
end
.endc
.end
