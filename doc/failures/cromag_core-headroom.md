# cromag_core: PMOS headroom at ss_cold with bias_scale 1.2

With 0.2 V of degeneration the Ibp and Ibn cascodes came out 46 mV inside triode at ss_cold, 1.08 V and bias_scale 1.2 once d1 and d2 were raised far enough for the sensor halves. The rppd drop grows with the current and with the res_wcs sheet, so it reached 0.26 V there and left too little for two PMOS devices between vdd and d. We cut the degeneration to 0.166 V (266k a unit). Ibp and Ibn flicker is still only 0.14 nA rms of input noise at tt, and the cascodes keep 41 mV at that corner.
