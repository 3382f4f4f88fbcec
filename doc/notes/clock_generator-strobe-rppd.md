# Strobe delay on an rppd resistor

## What failed

Whole-circuit runs stopped with "timestep too small, trouble with node vcm" in about one run of three, always in
the cycle's first few nanoseconds, just as the strobe began to rise. The cycle varied with the input, the corner,
the mismatch sample and the solver, and a given deck stopped at the same time point every time. Tighter abstol and
vntol, on-chip decoupling of vcm and the references, and the KLU solver each moved or cleared one failure while
another run failed elsewhere. In two clean-clone sign-offs the same five of fifteen loop runs stalled on their
first attempt (ss_cold at 6.4 MHz, ss_hot at 25.6 MHz, tt at 6.4 MHz, tt at 0 FS and mismatch sample 5).

## Cause

The strobe was held about 3 ns after p1 by a slow ramp into one input of a NOR. First an rppd resistor (29 kohm)
charged a 127 fF MIM capacitor, and then a long NMOS (0.3/1.2 um) discharged it. Replacing the rppd cleared the one
deck that always stopped, but the next whole sign-off stalled the same way. The state at a stall (note "Time step
of the loop bench") shows why. The ramp moves slowly, so the step control takes steps of about 0.4 ns, and in one
of them the NOR output rose from 0.03 to 0.53 V while its input fell by only 0.1 V. Newton then fails from that
point. The resistor was never the cause. Any input that crosses a fast gate's threshold over nanoseconds allows
such a step.

## Fix

The delay is now a chain of eleven long-channel inverters (0.3 um NMOS, 1.1 um PMOS, L = 0.68 um) from the phase 1
bus, ending in the same NOR with n1. Each stage drives only the next stage's gate, so every edge in the chain is
about as fast as the stage delay itself and every gate input sees a logic edge. The strobe still falls with n1,
before p1 falls, so the StrongARM resets while the strobe is low through the whole of phi2. The chain has no
capacitor and draws 4.3 uA at tt and 25.6 MHz, about what the capacitor took. It adds 20 transistors, and with the
latch clear of note "Comparator latch balanced while powered down" the clock generator has 229.

## Results

benches/clock_generator.sp, schematic, 25.6 MHz, with the switch loads of note "Clock generator supply current".
The edge is the slowest 10 to 90% edge of the last two stages, which drive the last inverter and the NOR.

| corner | strobe after p1 (ns) | slowest edge in the delay (ns) | decision at 10 uV (ns) | latch settled before p2d (ns) |
|---|---|---|---|---|
| tt | 2.89 | 0.40 | 0.76 | 16.1 |
| ss_hot | 4.27 | 0.57 | 1.36 | 14.2 |
| ss_cold | 3.14 | 0.37 | 1.90 | 14.7 |
| ff_cold | 1.98 | 0.30 | 0.46 | 17.2 |

The long NMOS gave 2.66, 4.89, 3.79 and 1.49 ns at those corners. The outputs at their loads have edges of 0.06 to
0.42 ns, so the delay's own edges are of the same order.

The two loop cases that stalled on their first attempt most often both went through on their first attempt
(loop bench, schematic, 144 cycles at reltol 2e-4).

| run | solver_attempts | latch_margin_ns | power_mw | dc_error_pct |
|---|---|---|---|---|
| ss_cold, 6.4 MHz, +0.5 FS | 1 | 74.2 | 0.312 | 0 |
| tt, 6.4 MHz, +0.5 FS | 1 | 74.8 | 0.361 | 0.122 |

An earlier sizing of the drivers with the same delay also ran both cases through on the first attempt, on the
160-cycle deck at reltol 1e-4. Two cases are not a proof. The remaining loop runs and the mismatch samples were not
run with this delay.
