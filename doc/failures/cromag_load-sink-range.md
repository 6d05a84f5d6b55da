# cromag_load: output sinks after a trim at the drains

With the trim at the drains the buffers carry the share plus half the sensor offset, up to 1.29 uA at bias_scale 1.2, and the loads supply only 1.48 uA at ff, 1.08 V, 85 C with res wcs. The first cut's sinks (w=6.5u l=8u, 50k) stopped near 0.43 uA there, because vcmfb cannot fall below the drop across the error amplifier's mirror degeneration with the whole tail in it, and the cm bench at that crossing with Icaln at code 112 against a 1.08 uA sensor offset read the output common mode 65 mV low.

The attempts, all with the cm bench (schematic cells, core extracted), at ff_hot_low for the trimmed case and at ff_hot (1.32 V, bias_scale 0.8, zero codes) for the top of the range:

| sinks | error amplifier mirror | trimmed, ff_hot_low | top, ff_hot |
|---|---|---|---|
| w=6.5u l=8u, 50k (first cut) | w=1u l=8u, 325k | -65 mV | 2.75 mV |
| w=3.25u l=16u, 50k | w=0.5u l=16u, 325k | not run | 19.8 mV |
| w=4.5u l=11.5u, 50k | w=1u l=18u, 325k | -55.1 mV | 3.1 mV |
| w=4.5u l=11.5u, 50k | w=1u l=18u, 162k | -34.5 mV | not run |
| w=4.5u l=11.5u, 50k | w=1u l=18u, 20k | -22.9 mV | 5.9 mV |
| w=3.75u l=14u, 30k | w=1u l=26u, 20k | -24.8 mV | 4.1 mV |
| w=3.75u l=14u, 30k | w=8u l=4u, 20k | +16.4 mV | 49.4 mV |
| w=3.75u l=14u, 30k | w=20u l=8u, 20k | +33.0 mV | 85.2 mV |
| w=4.5u l=11.5u, 30k | w=1u l=18u, 20k | -24.9 mV | 3.9 mV |

A quarter of the first cut's W/L kept the sinks from the 2.4 uA they need at 1.32 V. Cutting the mirror's degeneration lowers the floor of vcmfb, but once the drop is gone the floor is the mirror device's own vdsat, which is large for a long narrow device. A wide mirror has a small vdsat, but its diode then sits far below the gate voltage the sinks need, and the error amplifier's gain is too low to pull vcmfb that far, so the outputs sit high at both ends.

Sinks of half the first cut's W/L with 50k left 7 mV of margin in the trimmed case, but the opmargin bench then put the sinks 22.1 mV into triode at ff_hot and bias_scale 0.8, where they carry about 2.4 uA and 0.12 V of it drops across the degeneration. We kept that W/L (w=4.5u l=11.5u) with 30k, which gives the sinks 27.9 mV of margin there, and a mirror of about 1/7 of a sink (w=1u l=18u) with 20k of degeneration. The trimmed case at ff_hot_low then reads -24.9 mV, 5.1 mV inside the 30 mV row. A second error amplifier stage, or a level shift between the error amplifier and the sinks' gates, would give more, and neither was tried.
