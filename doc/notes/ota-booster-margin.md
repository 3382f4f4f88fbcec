# Cascode boosters and the hold-phase margin

## What failed

With the boosters at full speed the phase margin of ota1 in the phi1 (hold) state fell to 48 degrees at tt,
against 84 degrees without boosting. In phi1 the input and DAC capacitors are off the summing node, the feedback
factor is about 0.9 and the crossover moves up to 200 MHz.

## Cause

The boosters' unity-gain frequency was about 200 MHz, on top of the main loop's crossover in phi1, so their pole
and zero added phase lag at the crossover.

## Fix

A 50 fF MIM capacitor at each booster's high-impedance node sets the booster's unity gain near 60 MHz, well under
the main crossover. The margin in phi1 is back to 72 to 75 degrees except at ss_cold (65 degrees). A slower
booster then slowed large-step settling at ss_hot: with 1.5 uA per booster the error 18.7 ns after the worst step
was 0.17% at ss_hot. At 3 uA in the booster pair and 3 uA in the follower the error is 0.020% at ss_hot and
0.013% at ss_cold. Wider output chopper gates (80 um) brought the ss_cold margin from 60 to 65 degrees.

## Both bias modes and the probe in series

The AC benches (scripts/ac_bench.py around benches/ota1_ac.sp and benches/ota2_ac.sp) now measure each phase with
slow low and with slow high, where every bias runs at a quarter, and report the worst of the four cases. The
common-mode loop was broken across the series switch Xrs, so the pole of its on-resistance with the sinks' gates
lay outside the measured loop. The bench now runs a copy of the netlist whose Xrs ends on a node of its own, and
the probe joins that node to the sink gates, in series with Xrs. `signoff sim signoff/lirette.toml ota1_ac ota2_ac`
and `signoff sim crossings/crossings.toml ota1_ac ota2_ac` on commit b23eb5d (schematic):

| corner | ota1 gain | ota1 margin | ota1 common-mode margin | ota2 margin | ota2 common-mode margin |
|---|---|---|---|---|---|
| tt | 61.9 dB | 73.3 deg | 93.8 deg | 81.2 deg | 85.7 deg |
| ss_hot | 59.7 dB | 72.8 deg | 93.6 deg | 83.6 deg | 85.9 deg |
| ss_cold | 60.4 dB | 63.0 deg | 89.4 deg | 83.4 deg | 82.2 deg |
| ff_cold | 62.9 dB | 72.0 deg | 94.5 deg | 78.7 deg | 85.2 deg |
| ss_cold_bcs (crossing) | 60.4 dB | 61.4 deg | 90.5 deg | 81.5 deg | 81.5 deg |

ota1's gain and differential margin are worst with slow low. With slow high it reads 67.6 dB and 73.4 deg at
ss_cold. Its common-mode margin is worst with slow high at tt, ss_hot and ff_cold (93.6 to 94.5 deg against
96.7 to 97.4 deg with slow low). With the probe in series the common-mode margin at ss_cold reads 89.4 deg, against
94.3 deg across the switch.

## Hold-phase margin against the drawn integrator's settling

ota1's margin at ss_cold is 63.0 deg in phi1 and 61.4 deg at the ss_cold_bcs crossing, and the aim is 65 deg.
Copies of the ss_cold and ss_cold_bcs decks (build/pmdiag) with one booster part changed at a time:

| copy | ss_cold | ss_cold_bcs |
|---|---|---|
| as drawn (followers 6 uA, booster capacitor 50 fF) | 63.0 deg | 61.4 deg |
| booster tails doubled | 60.4 deg | |
| booster capacitor 25 fF | 59.3 deg | |
| booster capacitor 100 fF | 64.9 deg | 63.8 deg |
| cascode NMOS 1.5 or 0.67 times as wide | 63.3, 63.1 deg | |
| followers 12 uA | 64.5 deg | |
| followers 18 uA | 65.3 deg | 63.7 deg |
| followers 18 uA, booster capacitor 100 fF | 66.8 deg | 65.6 deg |

The margin in phi1 is set by the boosters' doublet near the main loop's crossover, and a faster follower or a
slower booster moves it away. Two of these were drawn and run on the extracted integrator
(`signoff sim signoff/integrator1.toml i1_settle`):

| attempt | ss_cold margin | i1_settle, extracted |
|---|---|---|
| 1: followers 18 uA (Xsi at 10.8 um) | 65.3 deg, 63.7 deg at ss_cold_bcs | 0.077% at ss_hot and 0.066% at ff_hot_low against 0.05%, 0.0013 to 0.021% elsewhere |
| 2: the same with booster capacitors of 100 fF | 66.8 deg, 65.6 deg at ss_cold_bcs | 0.43% at ss_hot, 0.16 to 0.26% at tt, ss_cold and tt_wcs |

Both were reverted. The same booster sets the phi1 margin and the tail of the drawn integrator's settling, which
rang at ss_hot with faster followers (note "First integrator layout", section "Third attempt") and now settles
slowly with a slower booster. The row ota1_pm is met, and the 65 deg aim stays open in the pending list until the
booster is drawn again with less wiring on its nodes.

## Planted booster fault and an unfound crossover

The first command version of the AC benches failed whenever ngspice reported a failed measure. With the planted
booster swap (tests/faults/ota1_booster_swap.patch) the loop gain at tt never reaches 0 dB in one case, its
crossover measure fails, and the bench gave no value, so the sign-off did not count the fault as caught (clean-clone
run of commit bd0a709). The plain deck had printed a margin there, taken from whichever case had set the vector
last. Each measure now starts from -1000 deg, so a crossover that is not found reads -820 deg for that case and
fails ota1_pm. The bench takes the failed measure's own lines, and gmin steps that fail before another finds the
operating point, as expected. The faulted copy reads ota1_gain -3.5 to 31.5 dB and ota1_pm -820 deg at tt.
