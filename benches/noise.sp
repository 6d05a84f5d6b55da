* cromag noise: input-referred current noise from .noise, referred to the source of Iin
.include benches/channel.inc
.include benches/static.inc

* A trimmed channel always has one DAC on, so Icaln is held at the nominal
* null of a 0.9 uA sensor offset (112 steps of 8 nA).
.param sensor_offset=0.9u code_n=112

iin 0 fin dc 0 ac 1

* operating point as in the ac bench (optran)
.control
set num_threads=1
optran 1 1 1 25n 40u 0
noise v(outp,outn) iin dec 50 1 1k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* each device's part, integrated over the sweep
setplot noise2
print all > noise_parts.txt
.endc
.end
