# Strobe delay on an rppd resistor

## What failed

Whole-circuit runs stopped with "timestep too small, trouble with node vcm" in about one run of three, always
in the cycle's first few nanoseconds, just as the strobe began to rise. The cycle varied with the input, the
corner, the mismatch sample and the solver, and a given deck stopped at the same time point every time. Tighter
abstol and vntol, on-chip decoupling of vcm and the references, and the KLU solver each moved or cleared one
failure while another run failed elsewhere.

## Cause

The strobe was delayed by an rppd resistor (29 kohm) charging a 127 fF MIM capacitor into a NOR input. With that
rppd replaced by an ideal resistor, purely as a diagnosis, the deck that always stopped at 980.35 ns ran through.
The rppd looked like the part that ngspice failed to converge on while the RC node swung rail to rail.

## Fix

The capacitor is now discharged by a long NMOS (0.3/1.2 um) and recharged by a PMOS, so the clock generator uses
no resistor. The same deck then ran through 980.35 ns. The clock generator bench gives a strobe delay of 2.66 ns
at tt, 3.79 ns at ss_cold, 4.89 ns at ss_hot and 1.49 ns at ff_cold, against 2.92, 4.25, 3.80 and 2.28 ns with the
rppd, and the latch still settles 13.7 to 17.7 ns before p2d rises.

The rppd was not the whole cause. In the next whole sign-off the tt run at 6.4 MHz stopped the same way in cycle
111, again as the strobe rose. The loop bench now repeats a stalled run with other solver settings
(note "Time step of the loop bench"), and the root cause is still open.
