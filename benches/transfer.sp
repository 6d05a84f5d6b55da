* cromag transfer: Vdiff against Iin from -2 to +2 uA with the codes held
.include benches/channel.inc
.include benches/static.inc

* The channel bench's sensor offset and the code that its search finds at tt,
* which is also the die of the model's long field sweep
.param sensor_offset=0.4u code_n=48

* Iin held 4 us at each level, first up from zero and then down from zero
iin 0 fin pwl(0 0 4u 0u 4.05u 0.25u 8u 0.25u 8.05u 0.5u 12u 0.5u 12.05u 0.75u 16u 0.75u
+ 16.05u 1u 20u 1u 20.05u 1.25u 24u 1.25u 24.05u 1.5u 28u 1.5u 28.05u 1.75u 32u 1.75u
+ 32.05u 2u 36u 2u 36.05u -0.25u 40u -0.25u 40.05u -0.5u 44u -0.5u 44.05u -0.75u
+ 48u -0.75u 48.05u -1u 52u -1u 52.05u -1.25u 56u -1.25u 56.05u -1.5u 60u -1.5u
+ 60.05u -1.75u 64u -1.75u 64.05u -2u)

* The levels are steps of a transient after the ac bench's 40 us power-up
* (optran), not a dc sweep: under dc the same power-up stopped with a time
* step too small on d1 even at zero input.
.control
set num_threads=1
save v(outp) v(outn)
optran 0 0 0 25n 40u 0
tran 250n 68u
let vdiff = v(outp) - v(outn)
let reached = time[length(time) - 1]

* Vdiff over the last 0.75 us of each level, and its drift from the 0.75 us before
let iin_ua = vector(17)
let vdiff_mv = vector(17)
let settling_mv = 0
let index = 0
foreach level 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2 -0.25 -0.5 -0.75 -1 -1.25 -1.5 -1.75 -2
  let stop = (index + 1) * 4e-6
  let middle = stop - 0.75e-6
  let early = stop - 1.5e-6
  meas tran before avg vdiff from=$&early to=$&middle
  meas tran after avg vdiff from=$&middle to=$&stop
  let iin_ua[index] = $level
  let vdiff_mv[index] = 1e3 * after
  let drift = 1e3 * abs(after - before)
  if drift > settling_mv
    let settling_mv = drift
  end
  let index = index + 1
end

if reached < 67.9e-6
  echo "transfer: the transient stopped at $&reached s"
else
  echo "settling_mv = $&settling_mv"
  setplot new
  let iin_ua = tran1.iin_ua
  let vdiff_mv = tran1.vdiff_mv
  setscale iin_ua
  set wr_singlescale
  set wr_vecnames
  wrdata transfer.txt vdiff_mv
end
.endc
.end
