# First-integrator settling at the slow corners

## What failed

The i1_settle bench (schematic, 25.6 MHz, worst -6 dBFS step ud = +0.5 with v = -1, DAC driven through the
comparator and latch) left 0.29% of the 0.295 V step at ss_hot at the end of phi2, against the specification's
0.05%. It read 0.047% at tt, 0.019% at ss_cold and 0.0047% at ff_cold. An earlier version of this note put the
miss on ota1's transconductance. That was wrong, and the attempts made on that basis are kept in the table at the
end.

## Cause

In phi2, d2 ties the second integrator's summing nodes to x1. x1 first kicks about 0.2 V the wrong way through
the integrating capacitors and then settles to +0.3 V, and d2 hands this to ota2 as a step of its own. With
20 uA a side, ota2 could not follow. Its summing nodes were 85 mV apart 5 ns into the window and still 5 mV apart
at its end. Through d2 that charge reached x1 and excited ota1's slow settling tail, so x1 waited for ota2.

We ran copies of the ss_hot deck, cells as they were, with every node of interest saved:

| deck | i1_settle |
|---|---|
| as it was | 0.291% |
| integrator2 replaced by 0.4 pF from each x1 output to a fixed 0.28 V | 0.018% |

The nodes of the first deck over the last 2 ns before the reading point:

| node | at the end | change over the last 2 ns |
|---|---|---|
| x2, differential | 227 mV | +10.4 mV |
| ota2 summing nodes, differential | 5.1 mV | -4.0 mV |
| ota2 fold nodes f1, f2 | | -2.0 mV, +3.4 mV |
| ota2 cascode gates gb1, gb2 | | -4.2 mV, +6.8 mV |
| ota2 output common mode, ctrl, cmfb | | below 0.12 mV |
| x1, differential | | +0.55 mV |
| ota1 summing nodes, differential | 0.9 mV | -0.33 mV |
| ota1 cascode gates | | -0.9 mV, -0.8 mV |

ota2's differential path (summing nodes, fold nodes, boosters and output) was still moving, while its common mode
and bias had settled. With the ideal load x1 moved 0.03 mV over the same 2 ns. The summing-node difference of ota2
peaked at 85 mV and decayed with about 3.5 ns (43.6 mV at 10 ns, 10.9 mV at 15 ns, 6.1 mV at 17 ns).

## Fix

- integrator2's capacitors are halved: c2 0.1 pF, d2 0.2 pF, integrating 0.25 pF per side. The coefficients
  (0.4 and 0.8) are unchanged. This halves both the charge that ota2 must take and the coupling from ota2's summing
  nodes back into x1. kT/C of this branch is shaped by the first integrator and stays negligible in band.
- ota2 carries twice the current at the same densities: 80 uA in the tail, 40 uA in each output branch, with the
  sinks, cascodes and the common-mode switch scaled along. The boosters are unchanged.

Neither change alone was enough. The screening runs below were made on the ss_hot deck with the reference in the
same run but still with the 1 ns step ceiling, which reads about 0.006% low at ss_hot (see "Bench"), and with an
earlier clock generator, so they rank the options but are not final figures.

| integrator2 capacitors | ota2 current | other | i1_settle, ss_hot, screening |
|---|---|---|---|
| 0.2 / 0.4 / 0.5 pF | 1x | | 0.287% |
| 0.2 / 0.4 / 0.5 pF | 2x | | 0.073% |
| 0.2 / 0.4 / 0.5 pF | 2x | booster tails and followers doubled | 0.077% |
| 0.15 / 0.3 / 0.375 pF | 2x | | 0.031% |
| 0.1 / 0.2 / 0.25 pF | 1.5x | | 0.026% |
| 0.1 / 0.2 / 0.25 pF | 2x | | 0.016% |
| 0.1 / 0.2 / 0.25 pF | 2x | 0.2 pF or 0.3 pF from each x1 to ground | 0.021%, 0.027% |
| ideal 0.4 pF load | | | 0.014% |

Smaller capacitors cannot go further, because they are ota1's load in phi1 and its phase margin there falls with
them. In copies of ota1_ac at ss_cold with the c2 and d2 loads scaled, the phi1 margin was 65.1 degrees at full
size, 63.3 at three quarters, 61.2 at half and 59.5 at a third. With half size it is 72.4 at tt, 71.5 at ss_hot and
71.0 at ff_cold (74.4, 74.8 and 72.5 before). ota1_ac returns the d2 plate through a 10 um switch, and with the
4 um switch that integrator2 uses the half-size figure at ss_cold is 62.0 degrees. A fixed load on x1 wins the
margin back only at the settling cost of larger capacitors: 0.3 pF gave 63.5 degrees and 0.027%, three-quarter
capacitors 63.3 degrees and 0.031%.

## Figures

Schematic, with the bench as it now stands. integrator1 lost its wire estimates when its layout was added, and the
clock generator was being reworked during these runs, so two sets are given. The first set was run while
integrator1 still carried its wire estimates, and took the step from x1 at the p2d edge, which was then within
9 mV of the held value.

| corner | i1_settle, integrator1 with wire estimates | i1_settle, working tree at the end | ota2_pm | ota2_cm_pm |
|---|---|---|---|---|
| tt | 0.0001% | 0.0010% | 81.2 deg | 86.8 deg |
| ss_hot | 0.022% | 0.014% | 84.3 deg | 86.9 deg |
| ss_cold | 0.014% | 0.0097% | 84.9 deg | 85.3 deg |
| ff_cold | 0.0014% | 0.0014% | 78.7 deg | 86.6 deg |

At tt x1 approaches its final value from below (0.36 mV short 12 ns into the window, 0.007 mV at 17 ns) and
overshoots by 3 uV later, so the near-zero figure is not a chance zero crossing.

The extracted integrator1 of the working tree at the end, which is not final, reads 0.056% at tt, 0.103% at
ss_hot, 0.093% at ss_cold and 0.014% at ff_cold with this integrator2. With integrator2 replaced by an ideal
0.2 pF load it still reads 0.095% at ss_hot, so the extracted first integrator misses on its own and the
second integrator is no longer what it waits for.
That miss had its own causes in ota1's layout (its common-mode refresh switches and its booster followers), found
and fixed in the note "First integrator layout", section "Third attempt". With that fix the schematic reads
0.0015% at tt, 0.0188% at ss_hot, 0.0024% at ss_cold and 0.0015% at ff_cold.

ota2 and the bias draw 309.5 uA at tt and 25.6 MHz against 224.5 uA before (ota2_ac operating point), 85 uA or
0.10 mW more, and 94.1 uA against 72.4 uA in slow mode, 21.7 uA or 0.026 mW more. Added to the figures of the
last whole sign-off (1.30 mW and 0.34 mW) this gives 1.40 mW and 0.37 mW before the clock generator's saving.
The loop was not rerun.

## Bench

The bench now takes its reference from the same run. The clock stops low after the release cycle, so the measured
phi2 simply continues, and x1 is read 0.5 ns before the time at which p2 would have fallen (one period after its
last fall, which repeats within 2 ps from cycle to cycle) and again at the end of the run. The old 2.56 MHz
reference run did not start its step from the state of the fast run. At ss_cold x1 stood at 0.132 mV before the
fast step and at 0.00004 mV before the slow one, which is 0.045% of the step, and at ss_hot the settled values
still differed by 10 uV (0.004%) with equal starting points. The two structures therefore disagree even with tight
tolerances, and the new one is the measure of what the step leaves at the end of phi2.

The step is now taken from x1 as held just before p2 rises. With the clock generator of the working tree at the
end, x1 had already kicked 26 to 86 mV the wrong way by the time p2d rose, which enlarged the step and shrank the
figure by up to 22%.

The step ceiling had to come down. With a 1 ns ceiling and reltol 1e-4 the step control accepts errors of a few
tenths of a millivolt on nodes near 0.6 V, and x1's last tens of microvolts were lost: the bench read 0.0035% at
ss_cold where the tight run reads 0.0133%. The old bench had the same weakness.

Each change was measured against a tight run of the new structure (reltol 1e-5, 0.1 ns ceiling, 20 reset cycles,
200 ns reference), which itself moved by 0.00003% at ss_cold with reltol 3e-6 and a 0.05 ns ceiling. CPU seconds
are one core of a shared machine, where the same deck varied by up to 40% with the machine's load. The ss_hot
column was run as one chain, one deck at a time.

| deck | ss_hot | CPU | ss_cold | CPU |
|---|---|---|---|---|
| old bench: 2.56 MHz reference run, 20 reset cycles, 1 ns ceiling | 0.020% | 423 s | 0.046% | 280 s |
| old bench, reltol 1e-5 and 0.1 ns ceiling | 0.027% | 1402 s | 0.042% | 974 s |
| tight reference: new structure, reltol 1e-5, 0.1 ns ceiling | 0.0225% | 311 s | 0.0133% | 281 s |
| reference in the same run, reltol 1e-4, 1 ns ceiling | 0.0163% | 176 s | 0.0035% | 123 s |
| the same with reltol 1e-5 | | | 0.0081% | 286 s |
| the same with a 0.2 ns ceiling | | | 0.0131% | 165 s |
| the same with a 0.1 ns ceiling | 0.0226% | 178 s | 0.0133% | 171 s |
| and 8 reset cycles | | | 0.0139% | 80 s |
| and 4 reset cycles | 0.0221% | 49 s | 0.0136% | 55 s |
| and a 100 ns reference, the bench as it stands | 0.0223% | 42 s | 0.0137% | 43 s |

Against the old bench the run is about seven times cheaper. Taking the reference from the same run saves the
whole 2.56 MHz run (about 250 s at ss_hot and 160 s at ss_cold). The 0.1 ns ceiling costs 2 s at ss_hot and 48 s at
ss_cold and is what makes the figure agree. Four reset cycles instead of twenty save 129 s and 116 s, and a 100 ns
reference instead of 200 ns saves 8 s and 12 s. The bench agrees with the tight reference within 0.0004% at both
corners. The old bench at ss_hot took 296 s in an earlier, quieter run, which gives an idea of the spread.

Saved nodes were already down to the four vectors that the measures read (x1p, x1n, p2 and p2d), so nothing was cut
there.

## Attempts

All at ss_hot on the schematic, one change at a time. Attempts 1 and 2 ran on the OTAs before every sink was put
under common-mode control (note "Start-up common mode with mismatch"), attempts 3 and 4 after it. Attempts 1 to 4
were read with the old bench and aimed at ota1, which was not the cause.

| attempt | change | error |
|---|---|---|
| 1 | every switch_tg and switch_n twice as wide | 0.254% (against 0.237%, read at the crossing) |
| 2 | output chopper twice as wide | 0.277% (against 0.237%, read at the crossing) |
| 3 | booster tails at 4.5 and 6 uA, booster and follower both at 6 uA, or a 35 fF booster capacitor | 0.289 to 0.298% (against 0.293%) |
| 4 | 2 pF of cap_cmim on each of vbp, vbpc, vbn and vbnc | 0.293 to 0.297% (against 0.293%) |
| 5 | integrator2 replaced by an ideal 0.4 pF load (diagnostic) | 0.018% (against 0.291%) |
| 6 | ota2 at twice the current | 0.073% (screening, against 0.287%) |
| 7 | integrator2's capacitors halved and ota2 at twice the current | 0.022% |
