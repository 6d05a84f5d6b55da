# cromag_cmfb: differential signal leaking into the common mode

With 200k averaging resistors, a 200 mV differential output step moved the output common mode by 5.7 mV at tt. The resistors carried about 0.43 uA against the 0.625 uA follower bias, and the followers' nonlinear gate-source voltage turned that swing into a common-mode shift. Raising each averaging resistor to 600k (w=0.5u) cut the shift to 1.6 mV at tt and under 2 mV at ss_cold and ff_hot.
