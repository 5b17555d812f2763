* Nepreg trim code sweep at DC with the code latches transparent
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.control
* keep the results in a plot of their own, since every op opens a new one
setplot new
set results = $curplot
let vout_code = vector(32)

* step the code with the strobe held high by the fixture, so each op takes it
let code = 0
while code lt 32
  * Set each line's time-zero value with its DC value, because an operating point that falls
  * back to ngspice's transient op ramps the sources to their time-zero values.
  let level = 1.8*(floor(code/2) lt code/2)
  alter vtrim0 dc=$&level
  alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
  let level = 1.8*(floor(code/4) lt floor(code/2)/2)
  alter vtrim1 dc=$&level
  alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
  let level = 1.8*(floor(code/8) lt floor(code/4)/2)
  alter vtrim2 dc=$&level
  alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
  let level = 1.8*(floor(code/16) lt floor(code/8)/2)
  alter vtrim3 dc=$&level
  alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
  let level = 1.8*(floor(code/32) lt floor(code/16)/2)
  alter vtrim4 dc=$&level
  alter @vtrim4[pwl] = [ 0 $&level 1 $&level ]
  op
  set vout = $&v(out)
  setplot $results
  let vout_code[code] = $vout
  let code = code + 1
end

* a higher code taps higher on the string, so every step lowers the output
let steps = 1000*(vout_code[0,30] - vout_code[1,31])
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let rising = 0
let index = 0
while index lt 31
  if steps[index] le 0
    let rising = rising + 1
  end
  let index = index + 1
end
let code0 = vout_code[0]
let code16 = vout_code[16]
let code31 = vout_code[31]
let span_up = 1000*(code0 - code16)
let span_down = 1000*(code16 - code31)
echo "vout_code0_v = $&code0"
echo "vout_code16_v = $&code16"
echo "vout_code31_v = $&code31"
echo "span_up_mv = $&span_up"
echo "span_down_mv = $&span_down"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "rising_steps = $&rising"
.endc
.end
