# Clock generator operating point at ss_cold

## What failed

The clock generator bench with all its switch loads failed its operating point at ss_cold (ss, 1.08 V, -40 C).
Gmin stepping and source stepping failed, the transient operating point stopped with "timestep too small", and every
node came out as nan. The same deck converged at 1.08 V and 27 C, at 1.2 V and -40 C, and at ss_cold without the
load capacitors.

## Cause

We did not isolate it completely. At -40 C the PSP leakage of the off devices is far below a femtoampere, so the
stacked nodes of the latches and of the series gates are nearly floating, and with the load capacitors present
the Newton iteration did not find a solution. Raising gmin alone did not help.

## Fix

The benches set `.options rshunt=1e12`, a 1 Tohm shunt from every node to ground. It draws at most about 1 pA per
node and changes no timing figure. The loop and power-down benches may need the same option. A power-down leakage
figure taken with it should be checked against a run without it at the hot corner, where the operating point
converges.
