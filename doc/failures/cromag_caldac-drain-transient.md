# cromag_caldac: drain transients at a code change

With the DACs on the drains, a code change now disturbs the input nodes. In calrange at tt, switching Icalp from code 0 to full code took d1 down to 0.39 V and up to 0.89 V within the next 3 us, and switching Icaln on and Icalp off at once took d2 to 1.01 V. In the channel bench at tt the MSB trial of Icaln at 40 us pulled the buffer on d2 73 mV into triode for under 0.5 us, so the buffer_margin_search row (at least 0 mV) read -73.2 mV. It had 88.4 mV when the DACs sourced into the outputs. The outputs had settled again well before the decision 5 us later (both margins at 94 mV or more), and the search ended at code_n 49 with the output 0.18 of a step from its null.

The charge comes from the units themselves. An off bit's sources sit at vdd and an on bit's at vss, so a change of a bit swings the sources of up to 64 units of 64 um2 by 1.2 V, and the channel charge that forms or goes away under those gates is drawn from or pushed into the drain. Source switches four times as long (l=2u) changed the peaks by under 20 mV (scratch copy of the calrange run). Lifting the off sources less far than vdd, or a cascode between each DAC and its drain (which would also take the unit drains' 0.12 pF off d1), should cut it and was not tried.


## The fix

We measured the charge in a scratch copy of the channel at tt, with the codes driven as the search drives them for a 0.4 uA offset and a meter between each DAC and its drain. When Icalp went from full code to zero, its drain took 0.55 pC within 50 ns, about 4.3 fC a unit. That is close to a third of a unit's channel charge, I L^2 / (2 mu kT/q), which the kit's quasi-static model hands to the drain as fast as the source moves. At 8 nA the charge grows with L squared and hardly depends on W, so the unit got shorter and wider in place of a slower switch.

Slower edges on the switch gates were tried first and did little. With the last inverter of each code buffer made of long devices (up to 0.5u x 40u), a separate inverter for each switch gate and a long PMOS lifter, the margin at tt read -56 and -38 mV. The switch gate rose in about 0.2 us, but the source still fell from 1.67 to 0.05 V within 20 ns. The units' current goes from nothing to full while the switch gate crosses about 0.1 V near its threshold, so spreading the charge over a microsecond would need a gate edge of about 0.1 V/us, which is not settled 5 us later.

The units that were compared, in the scratch copy (charge, d2 and margin) and in the dac bench over 10 mismatch samples (DNL):

| unit | drain charge, full code off | d2 during the search, tt | smaller buffer margin, search, tt | the same, ff_hot | DNL sigma at the MSB step, tt | drain capacitance, code 0 |
|---|---|---|---|---|---|---|
| 1u x 64u | 0.55 pC | 0.40 to 0.76 V | -73.7 mV | -122.7 mV | 0.13 LSB | 0.13 pF |
| 1u x 32u | | 0.46 to 0.58 V | 75.9 mV | | | |
| 1u x 16u | 0.064 pC | 0.49 to 0.52 V | 90.8 mV | | | |
| 2u x 16u | 0.064 pC | 0.49 to 0.52 V | 92.3 mV | -5.2 mV | 0.29 LSB | 0.25 pF |
| 2u x 32u | 0.16 pC | 0.47 to 0.57 V | 80.4 mV | -20.6 mV | 0.22 LSB | 0.25 pF |

The sigma of 1u x 64u is from 100 samples (cells document). The drain capacitance is the AC current into one DAC at 1 MHz, drain at 0.5 V, tt.

The 2u x 16u unit took the kick out of every corner, and the channel bench read 92.8, 158.8 and -0.63 mV at tt, ss_cold and ff_hot. But its DNL at the MSB step spread twice as far as the area alone predicts (0.29, 0.35 and 0.24 LSB of sigma at tt, ss_cold and ff_hot), we think because the wider, shorter unit runs deeper in weak inversion, where its current follows its threshold more closely. Two of the 30 samples fell below -0.5 LSB (-0.50 at tt and -0.60 at ss_cold), so the dac_dnl row was missed. The units are now 2u x 32u (64 um2), which keep the DNL row with room and take the kick down to 1.3 fC a unit. Each drain carries 0.25 pF of unit drains at code 0, more than the 0.1 pF budget of the architecture (section on the trim at the drains).

A shorter unit follows its drain more than a 64u one. The reference's follower holds dacref about 0.18 V above d1 at ss_cold and 0.23 V below it at ff_hot, so the step runs low at ss_cold and high at ff_hot. With 2u x 16u units and 31 reference units calrange read it 5.2% low and 20.3% high, and a smaller follower (1u x 8u) moved both ends down by about 8%, so the spread stayed. The reference now has 32 units of 2u x 32u on the same 0.25 uA, which centres the step.

Figures from the project's benches on the nominal die, with the extracted core and the 2u x 32u units (dac_dnl over 10 mismatch samples):

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer_margin_search, 1u x 64u units | -74.1 mV | | |
| buffer_margin_search | 80.6 mV | 149.2 mV | -24.2 mV |
| function (channel step) | 198.4 kOhm | 217.2 kOhm | 180.1 kOhm |
| code_n and null_steps after the search | 50, 0.13 | 53, 0.93 | 44, 0.69 |
| function_low_bias (bias_scale 0.8, 0.72 uA) | 198.7 kOhm | 217.4 kOhm | 180.4 kOhm |
| cal_range, each DAC | 1.017 uA | 0.944 uA | 1.142 uA |
| dac_step | +0.1% | -7.1% | +12.4% |
| dac_dnl, worst of 10 samples | -0.33 LSB | -0.39 LSB | -0.29 LSB |
| booster_phase_margin | 58.8 deg | 59.1 deg | 59.4 deg |
| booster_margin_null | 67.0 deg | 66.5 deg | 68.1 deg |
| range_step, worse offset | 198.7 kOhm | 217.4 kOhm | 180.5 kOhm |
| range_share | 0.743 uA | 0.766 uA | 0.749 uA |
| noise | 1.097 nA | 1.164 nA | 1.044 nA |
| vcm_error, worst of bias_scale 0.8 to 1.2 | 1.96 mV | 2.03 mV | 3.94 mV |
| vcm_error_trimmed | 1.44 mV | 4.54 mV | 0.82 mV |

The booster loop lost about 3 deg to the larger drain capacitance (62.1 to 62.7 deg before the DACs moved to the drains).

The margin at ff_hot is still missed. In the scratch copy at ff_hot, buffer 1 keeps only 5.6 mV before the search starts. The kicks still take the margin to -13.2 mV (buffer 1, at the MSB trial) and -20.6 mV (buffer 2, at the step from bit 6 to bit 5), against -85.6 and -122.7 mV with the 64u units. The turn-off of bit 6 drops d2 by 31 mV, the booster answers with up to 1.9 uA in buffer 2 (0.9 uA before) for a few tens of ns, and outp falls 18 mV. With 2u x 16u units the kick was gone, and what was left (-0.63 mV) was outp undershooting by about 25 mV after the MSB trial's 0.58 uA step, until the common-mode loop brought it back. So the margin at ff_hot needs more room at the buffers (60 mV at 0.75 V in the architecture's section on room at fast and hot) whichever unit is used.
