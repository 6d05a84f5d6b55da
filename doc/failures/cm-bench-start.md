# cm bench: a start from the rail that was lost

The cm bench used to start each of its two transients from an operating point with the outputs set to vdd or 0 V by `.ic`, and that operating point was helped by the nodeset from a power-up at tt. With the nodeset removed, a single run of the cm bench at ss_cold (bias_scale 1.0, schematic) found no operating point for the start from vdd by Newton, gmin stepping or source stepping. ngspice then fell back to its default operating point by transient, which runs without the `.ic` clamps, so that run started with the outputs at 0.747 V, printed 2.588 mV and passed without any error. The other two bias_scale runs converged by dynamic gmin stepping, so the loss came and went from one run to the next.

The bench no longer needs an operating point. It powers the channel up from zero (uic, with the 10 us supply ramp) while a bench conductance of 1 mS holds each output at its start level, ramped with the supply, and lets go at 30 us. Every other node has settled by then, so the loop starts from the rail as the test intends, and it has 60 us to recover before the figure is read over the last 20 us. A single run at ss_cold, bias_scale 1.0, then held the outputs at 1.075 V and at 0.012 V until 30 us and settled both to 0.7474 V within 10 us (vcm_error 2.588 mV), in 37 s of CPU for both transients in place of about 100 s.

To save CI time the outputs are now let go at 20 us and the runs end at 70 us, which leaves 50 us to recover before the same 20 us window. The channel has settled by 13.5 us after the start of its supply ramp at every sign-off corner (start-up bench, CI run of commit 7ee2aca, core extracted).
