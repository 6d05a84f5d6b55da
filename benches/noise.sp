* cromag noise: input-referred current noise from .noise, referred to the source of Iin
.include benches/channel.inc
.include benches/static.inc

iin 0 fin dc 0 ac 1

* operating point as in the ac bench (optran)
.control
set num_threads=1
optran 1 1 1 25n 40u 0
noise v(outp,outn) iin dec 50 1 1k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
