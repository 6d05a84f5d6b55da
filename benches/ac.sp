* cromag ac: transimpedance, bandwidth and common-mode rejection at zero codes
.include benches/channel.inc
.include benches/static.inc


* Iin into the sensor's field input; a common-mode input pulls both drains alike
.param dm_ac=1 cm_ac=0
iin 0 fin dc 0 ac {dm_ac}
icm1 d1 tail dc 0 ac {cm_ac}
icm2 d2 tail dc 0 ac {cm_ac}

.control
set num_threads=1
op
ac dec 20 1 100meg
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac dec 20 1 100meg
let vdm = ac1.v(outp) - ac1.v(outn)
let vcm = ac2.v(outp) - ac2.v(outn)
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdm vcm
.endc
.end
