# cromag_caldac: unit mismatch at 8 nA

With units of w=1u l=32u (32 um2) the dac bench over 10 mismatch samples at tt gave a DNL sigma of 0.25 LSB from code 63 to 64 and a worst sample of -0.36 LSB. At 8 nA the units run in weak inversion, where a unit's current error is its threshold error times gm/Id (near 30 per volt), so the area alone buys less than a square-law estimate suggests. At that sigma one sample in 40 would fall below -0.5 LSB, which the 30 samples of the dac_dnl row would hit about half the time.

The units are now w=1u l=64u. The longer channel also halves the pull of the drain voltage on the unit current, which matters because the reference's drain only follows d1 to within about 0.1 to 0.25 V (cromag_bias DAC reference note).
