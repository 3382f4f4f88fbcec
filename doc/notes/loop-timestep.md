# Time step of the loop bench

## What failed

A 43-cycle run of the whole circuit at tt took 630 time points a cycle and 6 minutes of one core, which puts a
192-cycle run near half an hour. Faster settings gave wrong comparator decisions.

| settings | points a cycle | seconds for 43 cycles | bitstream |
|---|---|---|---|
| gear, reltol 1e-4, step ceiling 0.2 ns | 630 | 360 | reference |
| gear, reltol 1e-4, trtol 30, ceiling 2 ns | 261 | 246 | same as the reference |
| gear, reltol 1e-3, ceiling 2 ns | 183 | 169 | wrong decisions from cycle 24 |
| trapezoidal, reltol 1e-3, ceiling 2 ns | 126 | about 100 | StrongARM stuck mid-rail in some cycles, strobe ringing |

## Cause

The `.tran` step of 0.2 ns also set the largest step, so quiet parts of each phase cost as much as the edges.
A looser reltol loosens Newton's convergence as well as the truncation error, and the StrongARM then resolves
wrongly from a 200 mV input. The trapezoidal rule rings on the fast digital edges.

## Fix

The loop deck keeps gear and reltol 1e-4 and sets trtol 30 and a 2 ns step ceiling. The bitstream of the 43-cycle
run is the same bit for bit as the reference, and x1 and x2 agree within about 1 mV.

## Steps collapsing on the vcm pin

With those settings three more runs stopped with "timestep too small, trouble with node vcm": the tt run at
-0.5 FS in cycle 94 and the ss_hot run in cycle 84, both while the comparator decided, and two of five mismatch
samples at tt just after enable rose. The vcm pin had no capacitance of its own, only 50 ohm to the bench and
the junctions of the switches that return about 6 pF of plates to it every phase. An abstol of 100 pA and a vntol
of 10 uV carried the tt run through (0.096% against the input), and 2.4 pF of cap_cmim on vcm, vrefp and vrefn
in the top level carried the failing mismatch sample past enable. Both are kept, and the decoupling is what the
pins need anyway, since the DAC draws its reference charge in a fraction of a nanosecond.

They were not enough. In the next whole sign-off three of the first eight loop runs stopped the same way (tt at
+0.5 FS and at 0 FS, ss_hot at +0.5 FS), each exactly as the strobe began to rise. The tt run at 0 FS stopped at
980.35 ns every time it was repeated. The same deck with the KLU solver in place of SPARSE ran through that point,
but a run on KLU then stopped the same way in cycle 144. Replacing the rppd of the strobe delay
(note "Strobe delay on an rppd resistor") cleared the repeatable case, and the tt run at 6.4 MHz then stopped in cycle 111.

## Repeating a stalled run

A stall depends on the exact time points, so a run that stalls goes through with other solver settings. The loop
bench is therefore a short script (scripts/loop_bench.py) around the same deck. It runs the deck as written (KLU),
and after a stall again on SPARSE, with reltol 8e-5 on each solver, and with trtol 20, and prints `solver_attempts`
beside the figures. Every attempt's deck and log stay in the run folder, and a run whose five attempts all stall
fails. In the whole sign-off before this change 4 of 15 loop runs stalled. The root cause of the stalls is
still open.

## State at a stall

Mismatch sample 4 at tt stalled at 3.98795 us on both KLU and SPARSE. The same deck was run to that time with
every node saved. In its last accepted step, 0.43 ns long, the output of the strobe-delay NOR rose from 0.03 V to
0.53 V while its input, the long-NMOS ramp, fell from 0.68 V to 0.58 V. The step is accepted because trtol 30
loosens the truncation-error test, and Newton then fails from that point. The same deck with trtol 7 and with
trtol 15 ran through to 4.05 us, in 758 s and 651 s of CPU time for those 100 cycles (trtol 30 was not timed on
the same stretch). That is one case each, too few to set the deck's own trtol, so the bench still repeats a
stalled run.
