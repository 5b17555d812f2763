* Nepreg trim code sweep with the code latches transparent
.include $ROOT/benches/fixture.inc

Vsupply supply 0 dc {vdd}

Vload load 0 dc 50u
Bload out 0 I=v(load)*min(max(v(out), 0)/0.2, 1)

.option reltol=1e-4

.control
* Step the code from 0 to 31 in a transient, with the strobe held high by the fixture, and take
* the settled output of each code. An operating point per code would have to flip the latches
* by Newton's method, which fails and falls back to ngspice's transient op.
let first = 20u
let hold = 12u
let points = vector(2 + 4*31)
let points[0] = 0
let points[1] = 0
let code = 1
while code lt 32
  let start = first + (code - 1)*hold
  let points[4*code - 2] = start
  let points[4*code - 1] = code - 1
  let points[4*code] = start + 10n
  let points[4*code + 1] = code
  let code = code + 1
end
alter @vcode[pwl] = points
save v(out)
tran 50n 400u
let vout_code = vector(32)
let code = 0
while code lt 32
  let stop = first + code*hold
  let start = stop - 2u
  meas tran settled avg v(out) from=$&start to=$&stop
  let vout_code[code] = settled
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
