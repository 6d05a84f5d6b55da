# Channel operating point at ss_cold

With every block on transistors, ngspice could not find the operating point at ss_cold: plain Newton, both gmin steppings, source stepping and the transient fallback all ran off to nan, for the nominal run and for most mismatch samples. A 10 us power-up transient of the same netlist settles normally (the startup bench gives 13 us), so the circuit has one working state and the trouble is the DC solution alone. Holding vcmfb at its settled value made Newton converge at once, which puts the difficulty in the closed common-mode loop. Replacing every rppd by a plain resistor did not help, so the resistors' thermal nodes are not the cause, and ngspice's optran (with and without a supply ramp), KLU and nodesets on the main nets each helped only some samples.

We now run every bench with rshunt = 1 GOhm from each node to ground. It converged every case tried (the nominal run and five mismatch seeds at ss_cold), moves the outputs by about 1 mV, and adds 0.5 to 0.75 nA of leakage at each node, equal on both sides, which is negligible against the 0.625 uA shares and the 30 nA offset limit. The root cause inside the loop is still not known.

The bench's ideal 2.5 uA reference could also force the ibias pin far above vdd while the cascoded reference diode was still off. The reference is now a PMOS mirror on its own supply whose seed scales with that supply, as a real bias block would behave.
