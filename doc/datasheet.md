# Lirette datasheet

Lirette is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It
converts a differential input of up to 0.8 V peak into a bitstream at 25.6 MHz (100 kHz band) or 6.4 MHz (25 kHz
band, `slow` high), both oversampled 128 times. The decimation filter is not part of the block.

Every figure below names the run that made it and says whether it comes from the schematic, an extracted layout or
the model. The first integrator is drawn and its extracted layout is simulated where a figure says so; every other
block is its schematic, and the behavioural model is not built yet.

## Operation

We use delayed input feedforward with NTF = (1 - z^-1)^2 and STF = z^-1. In normalised units (v = +/-1 is
+/-0.8 V differential):

| step | equation | coefficient |
|---|---|---|
| delayed input | ud[n] = u[n-1] | |
| quantizer | v[n] = sign(s x2[n] + ud[n]) | s = 10 (0.5 pF : 50 fF) |
| first integrator | x1[n+1] = x1[n] + a1 (ud[n] - v[n]) | a1 = 1 pF / 4 pF |
| second integrator | x2[n+1] = x2[n] + c2 x1[n] + d2 (x1[n+1] - x1[n]) | c2 = 0.1 / 0.25, d2 = 0.2 / 0.25 |

Two non-overlapping phases with delayed copies drive every switch, and the signal-side switches open on the
delayed phase. In phi1 the first integrator holds, one input pair and one feedforward pair sample the input, the
other pairs hold the previous sample, the adder forms s x2 + ud on the comparator's input nodes and the comparator
is strobed about 3 ns in. In phi2 the first integrator takes the held input sample and the DAC charge for v[n],
the second integrator takes c2 x1 and the step of x1 through d2, and the adder's comparator-side plates return to
vcmi. OTA1 is chopped at fs/2, and its chopper toggles in the gap before phi1, while both integrators hold.

Enable starts the bias at once. The sequencer synchronises enable to clk, holds both integrators, the d2 plates and
both common-mode feedback networks in reset until the 17th rising clock edge, then releases the loop and raises
ready. Enable low stops every switch and the bias asynchronously. `slow` is read only while enable is low.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | differential input about vcm, +/-0.4 V per side at full scale |
| vrefp, vrefn | input | reference, vcm +/- 0.4 V |
| vcm | input | common-mode reference, mid-supply |
| ibias | input | 10 uA into the bias block |
| clk | input | 25.6 or 6.4 MHz, 50% duty |
| enable | input | high runs the modulator, low powers it down |
| slow | input | high scales every bias current by 1/4 |
| bitstream | output | v[n], 1 for +1, valid from the comparator's decision to the next one |
| ready | output | high once the loop is released |

## Measured figures

Every figure below comes from one clean-clone run of `.ci/run` on commit fdc1b3c (exit 0, SIGNOFF OPEN for
signoff/lirette.toml with every failure on the pending list, SIGNOFF PASS for signoff/integrator1.toml): 20 minutes
of wall time on 8 cores (1177 s) and 136 core-minutes of CPU time, children included. All 15 loop runs went
through on their first attempt. The first integrator is its extracted layout in i1_settle, powerdown and integrator1's own
configuration. The loop bench runs its schematic, because the extracted integrator made a clean-clone run of commit
093a354 take 2480 s and 279 core-minutes; that run's loop figures on the extracted integrator, with startup_cm
missed at ff_cold and 6.4 MHz (10.25 mV), are in the pending list under loop-extracted-integrator1. Every other
block is its schematic.

| row of the specification | limit | figure | corners | bench |
|---|---|---|---|---|
| function_tt: decimated bitstream against DC inputs of -0.5 and 0 FS | at most 0.5% FS | 0.12% at -0.5 FS, 0.24% at 0 | tt, 25.6 MHz | loop |
| function_corners: the same at +0.5 FS | at most 0.5% FS | 0 to 0.12% | tt, ss_hot, ss_cold, ff_cold at 25.6 and 6.4 MHz | loop |
| startup_cm: integrator common modes from cycle 64 | at most 10 mV | 3.03 to 5.58 mV | the same runs | loop |
| startup_swing: integrator states over steady-state swing | at most 1.0 | 0.54 to 0.80 | the same runs | loop |
| startup_cm_mismatch | at most 10 mV | 3.95, 4.48, 5.55, 3.36 and 4.21 mV for samples 1 to 5 | tt, 25.6 MHz | loop |
| power_fast: supply, reference and bias | at most 1.5 mW | 1.38 mW | tt, 25.6 MHz | loop |
| power_slow | at most 0.5 mW | 0.36 mW | tt, 6.4 MHz | loop |
| powerdown_current | at most 1 uA | 0.73 uA | ff, 1.32 V, 85 C | powerdown |
| ota1_gain | at least 50 dB | 59.7 to 62.9 dB | every corner | ota1_ac |
| ota1_pm: the worse of phi1 and phi2 | at least 60 deg | 63.0 to 73.3 deg | every corner | ota1_ac |
| ota1_cm_pm | at least 45 deg | 94.3 to 98.0 deg | every corner | ota1_ac |
| ota2_pm: the worse of phi1 and phi2 | at least 60 deg | 78.7 to 84.9 deg | every corner | ota2_ac |
| ota2_cm_pm | at least 45 deg | 85.3 to 86.9 deg | every corner | ota2_ac |
| i1_settle: the worst -6 dBFS step, extracted first integrator | at most 0.05% | 0.0026 to 0.023% (worst at ss_hot); 0.0001 to 0.009% at three crossings in integrator1's configuration | every corner | i1_settle |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | logic |
| sndr_model, sndr_model_mismatch, rms_agreement | | not built yet | | |
| flow_setup, flow_hold, flow_violations | | not built yet | | |

DRC has no error and LVS matches on the drawn first integrator, and the planted layout fault (one integrating unit
swapped to the other side) fails LVS. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C), with passives at their worst case on the slow corners and best case on the fast
one. Everything that is unmet or not built stands in signoff/pending.

![Loop states at the typical corner](figures/loop_tt.png)

The figure shows the integrator states and common modes at the end of every phi2, and the bitstream, for a DC
input of +0.5 FS. It is drawn by scripts/plot_loop.py from the tt run at +0.5 FS and 25.6 MHz of an earlier
sign-off run (commit 8b87980, 192 cycles, integrator2 at twice its present capacitors), on the schematic, and has
not been redrawn since.

## Block figures

| block | figure | value | run |
|---|---|---|---|
| clock_generator | non-overlap | 0.51 to 1.16 ns | benches/clock_generator.sp, schematic, tt, ss_cold, ss_hot, ff_cold (note "Clock generator supply current") |
| clock_generator | strobe after p1 | 1.98 to 4.27 ns | same |
| clock_generator | supply current at 25.6 MHz | 97 to 129 uA, 112 uA at tt (28 uA at 6.4 MHz) | same, with the real switch gates as loads |
| comparator | decision at 10 uV | 0.46 to 1.90 ns | same |
| comparator | behind the adder, 10 uV | right at both signs, 1.87 ns at ss_cold | benches/comparator_adder.sp, schematic |
| switch_tg | worst on-resistance | 0.94 kohm at ss_cold | benches/tgate_sweep.sp, schematic |
| ota1 | flicker noise unchopped | 77.4 dB below a -6 dBFS tone at tt, 76.2 at ss_hot | benches/ota1_noise.sp, schematic, `.noise` estimate |
| bias | supply current | 113 uA, 29 uA slow, besides the 10 uA input | benches/bias_op.sp, schematic, tt |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate
from `.noise` with the switches frozen in phi2.
