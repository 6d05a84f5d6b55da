* the whole channel at zero codes, Iin into the sensor's field input
.include benches/channel.inc
.include benches/static.inc

iin 0 fin dc 0 ac 1
