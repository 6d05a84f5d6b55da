* cromag range: steps of +-0.5 uA with the codes held at the null of a sensor offset
.include benches/channel.inc
.include benches/static.inc
.include benches/dac_unit.inc
.param sensor_offset=0.9u
.csparam range_offset={sensor_offset}

iin 0 fin dc 0

* Operating points as in the ac bench (optran). Each DC sweep costs one
* operating point (about 9 s) and each point after it about 0.4 s, so the
* null is found in two short sweeps. The input that nulls Vdiff at zero codes,
* over the DAC unit, gives the code to within a few steps (the DAC's step at
* the input is 2 to 3% below the unit). A sweep of the correcting DAC in half
* codes around it (Icaln for a positive offset, Icalp for a negative one) then
* gives the null: of the whole codes on both sides of Vdiff = 0, the one
* with the smaller Vdiff. The half codes only lead Newton from one whole code
* to the next. meas misses a crossing between the first two points of a
* sweep, so the first sweep starts well away from its null.
.control
set num_threads=1
optran 1 1 1 25n 40u 0
dc iin -2u 2u 0.5u
let vdiff = v(outp) - v(outn)
meas dc offset_input when vdiff=0
let unit = i(vunit_replica)[4] / 64
let estimate = floor(abs(offset_input) / unit + 0.5)
let low = estimate - 6
let high = estimate + 4
if low < 0
  let low = 0
end
if high > 127
  let high = 127
end
if range_offset > 0
  dc vcode_n $&low $&high 0.5
else
  dc vcode_p $&low $&high 0.5
end
* the null is the whole code with the smallest Vdiff, between codes of both signs
let vdiff = v(outp) - v(outn)
let count = length(vdiff)
let index = 0
let best = 0
let smallest = abs(vdiff[0])
let above = 0
let below = 0
while index < count
  let level = vdiff[$&index]
  if level > 0
    let above = 1
  else
    let below = 1
  end
  if abs(level) < smallest
    let smallest = abs(level)
    let best = index
  end
  let index = index + 2
end
let null_code = low + best / 2
if above * below = 0
  echo "no null from code $&low to $&high"
  quit 1
end
if range_offset > 0
  echo "code_n = $&null_code"
  alter vcode_n dc = $&null_code
else
  echo "code_p = $&null_code"
  alter vcode_p dc = $&null_code
end

* input steps with the codes held
dc iin -0.5u 0.5u 0.5u
let vdiff = v(outp) - v(outn)
let step_low_kohm = (vdiff[1] - vdiff[0]) / 0.5u / 1e3
let step_high_kohm = (vdiff[2] - vdiff[1]) / 0.5u / 1e3
let step_kohm = (step_low_kohm lt step_high_kohm) * step_low_kohm + (step_low_kohm ge step_high_kohm) * step_high_kohm
echo "step_low_kohm = $&step_low_kohm"
echo "step_high_kohm = $&step_high_kohm"
echo "step_kohm = $&step_kohm"
let share = i(vsharep) * (i(vsharep) lt i(vsharen)) + i(vsharen) * (i(vsharep) ge i(vsharen))
let share_min_ua = 1e6 * vecmin(share)
echo "share_min_ua = $&share_min_ua"
.endc
.end
