# cromag_caldac: unit mismatch at 8 nA

With units of w=1u l=32u (32 um2) the dac bench over 10 mismatch samples at tt gave a DNL sigma of 0.25 LSB from code 63 to 64 and a worst sample of -0.36 LSB. At 8 nA the units run in weak inversion, where a unit's current error is its threshold error times gm/Id (near 30 per volt), so the area alone buys less than a square-law estimate suggests. At that sigma one sample in 40 would fall below -0.5 LSB, which the 30 samples of the dac_dnl row would hit about half the time.

The units are now w=1u l=64u. The longer channel also halves the pull of the drain voltage on the unit current, which matters because the reference's drain only follows d1 to within about 0.1 to 0.25 V (cromag_bias DAC reference note).

The kick of the units' channel charge on the drains later forced a shorter unit (note on drain transients). Units of 2u x 16u kept 32 um2 but gave 0.29, 0.35 and 0.24 LSB of DNL sigma from code 63 to 64 over 10 samples at tt, ss_cold and ff_hot, with samples at -0.50 and -0.60 LSB. Halving the area should have cost a factor of 1.4, and it cost 2.2. The wider, shorter unit runs deeper in weak inversion, where gm/Id and with it the current error of a threshold error are largest. The units are now 2u x 32u (64 um2), with 0.22, 0.26 and 0.18 LSB of sigma and no sample below -0.39 LSB. Over 100 samples (make dac-dnl) the sigma is 0.16, 0.19 and 0.13 LSB, against 0.13, 0.15 and 0.11 LSB for the 1u x 64u units.
