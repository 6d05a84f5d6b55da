* cromag range: steps of +-0.5 uA with the codes held at the null of a sensor offset
.include benches/channel.inc
.include benches/static.inc
.include benches/dac_unit.inc
.param sensor_offset=0.9u
.csparam range_offset={sensor_offset}

iin 0 fin dc 0

* Operating points as in the ac bench (optran). Each DC sweep finds its own
* operating point (about 10 s). A sweep of the input is smooth, but a sweep of
* the codes puts the DAC's bit inverters at mid-rail, where Newton failed at
* many points at ss_cold and ff_hot. So the null comes from two sweeps of the
* input. At zero codes the input that nulls Vdiff, over the DAC unit, gives a
* first code within a few steps (the DAC's step at the input is 1 to 2% above
* the unit). At that code the input that nulls Vdiff is the rest, to be taken
* up by whole steps of the same DAC (Icaln for a positive offset, Icalp for a
* negative one). meas misses a crossing between the first two points of a
* sweep, so neither sweep starts next to its null.
.control
set num_threads=1
optran 1 1 1 25n 40u 0
dc iin -2u 2u 0.25u
let vdiff = v(outp) - v(outn)
meas dc offset_input when vdiff=0
let unit = abs(i(vunit_replica)[8]) / 64
let first_code = floor(abs(offset_input) / unit + 0.5)
if first_code > 127
  let first_code = 127
end

* Vectors stay in the plot of their sweep, so these go on as variables.
set first_code = $&first_code
set unit = $&unit
if range_offset > 0
  alter vcode_n dc = $first_code
  set direction = -1
else
  alter vcode_p dc = $first_code
  set direction = 1
end

dc iin -0.5u 0.5u 0.05u
let vdiff = v(outp) - v(outn)
meas dc rest_input when vdiff=0
let null_code = $first_code + floor($direction * rest_input / $unit + 0.5)
if null_code > 127
  let null_code = 127
end
if null_code < 0
  let null_code = 0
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
