* cromag ac: transimpedance, bandwidth and common-mode rejection at zero codes
.include benches/channel.inc
.include benches/static.inc


* Iin into the sensor's field input. The common-mode input pulls both drains
* alike to vss, so it does not return through the sensor halves.
.param dm_ac=1 cm_ac=0
iin 0 fin dc 0 ac {dm_ac}
icm1 d1 0 dc 0 ac {cm_ac}
icm2 d2 0 dc 0 ac {cm_ac}

* Operating point by Newton with ngspice's gmin and source stepping, and where
* they fail by a 40 us power-up transient (optran), three times the channel's
* slowest start-up at any corner. Plain Newton does not converge at ss_cold,
* and with 100 ns steps the transient stopped with a time step too small on
* some mismatch samples. reset clears the setting, so it is given again after
* each one.
.control
set num_threads=1
optran 1 1 1 25n 40u 0
ac dec 10 1 100meg
alterparam dm_ac=0
alterparam cm_ac=1
reset
optran 1 1 1 25n 40u 0
ac dec 10 1 100meg
let vdm = ac1.v(outp) - ac1.v(outn)
let vcm = ac2.v(outp) - ac2.v(outn)
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdm vcm
.endc
.end
