# Lirette datasheet

Lirette is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It
converts a differential input of up to 0.8 V peak into a bitstream at 25.6 MHz (100 kHz band) or 6.4 MHz (25 kHz
band, `slow` high), both oversampled 128 times. The decimation filter is not part of the block.

Every figure below names the run that made it and says whether it comes from the schematic, an extracted layout or
the model. At this stage every figure is from the schematic: no block is drawn yet and the behavioural model is
not built.

## Operation

We use delayed input feedforward with NTF = (1 - z^-1)^2 and STF = z^-1. In normalised units (v = +/-1 is
+/-0.8 V differential):

| step | equation | coefficient |
|---|---|---|
| delayed input | ud[n] = u[n-1] | |
| quantizer | v[n] = sign(s x2[n] + ud[n]) | s = 10 (0.5 pF : 50 fF) |
| first integrator | x1[n+1] = x1[n] + a1 (ud[n] - v[n]) | a1 = 1 pF / 4 pF |
| second integrator | x2[n+1] = x2[n] + c2 x1[n] + d2 (x1[n+1] - x1[n]) | c2 = 0.2 / 0.5, d2 = 0.4 / 0.5 |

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

Every figure is from the schematic, since no block is drawn yet. They come from one whole sign-off run
(`signoff run signoff/lirette.toml` in a clean clone, 44 minutes on 8 cores), made just before the loop bench
learned to repeat a stalled ngspice run. In that run four of the fifteen loop runs stalled (tt and ff_cold at
6.4 MHz, mismatch samples 4 and 5), and the table says where a figure is missing for that reason. The tt
figures at 6.4 MHz come from `signoff sim` of the repeating loop bench at tt.

| row of the specification | limit | figure | corners | bench |
|---|---|---|---|---|
| function_tt: decimated bitstream against DC inputs of -0.5 and 0 FS | at most 0.5% FS | 0.048% at both | tt, 25.6 MHz | loop |
| function_corners: the same at +0.5 FS | at most 0.5% FS | 0 to 0.096% | tt, ss_hot, ss_cold, ff_cold at 25.6 MHz; tt, ss_hot, ss_cold at 6.4 MHz (ff_cold at 6.4 MHz stalled) | loop |
| startup_cm: integrator common modes from cycle 64 | at most 10 mV | 1.7 to 5.6 mV | the same runs | loop |
| startup_swing: integrator states over steady-state swing | at most 1.0 | 0.80 to 0.82 | the same runs | loop |
| startup_cm_mismatch | at most 10 mV | 3.1, 7.5 and 8.1 mV (samples 4 and 5 stalled) | tt, 25.6 MHz | loop |
| power_fast: supply, reference and bias | at most 1.5 mW | 1.21 mW | tt, 25.6 MHz | loop |
| power_slow | at most 0.5 mW | 0.32 mW | tt, 6.4 MHz | loop |
| powerdown_current | at most 1 uA | 0.75 uA | ff, 1.32 V, 85 C | powerdown |
| ota1_gain | at least 50 dB | 59.7 to 62.9 dB | every corner | ota1_ac |
| ota1_pm: the worse of phi1 and phi2 | at least 60 deg | 64.9 to 74.8 deg | every corner | ota1_ac |
| ota1_cm_pm | at least 45 deg | 93.2 to 96.2 deg | every corner | ota1_ac |
| ota2_pm: the worse of phi1 and phi2 | at least 60 deg | 82.7 to 86.9 deg | every corner | ota2_ac |
| ota2_cm_pm | at least 45 deg | 88.0 to 89.1 deg | every corner | ota2_ac |
| i1_settle: the worst -6 dBFS step | at most 0.05% | 0.038% at tt, 0.004% at ff_cold, unmet at ss_cold (0.128%) and ss_hot (0.237%) | every corner | i1_settle, on the schematic until the layout exists |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | logic |
| sndr_model, sndr_model_mismatch, rms_agreement | | not built yet | | |
| flow_setup, flow_hold, flow_violations | | not built yet | | |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with
passives at their worst case on the slow corners and best case on the fast one. Everything that is unmet or not
built stands in signoff/pending.

![Loop states at the typical corner](figures/loop_tt.png)

The figure shows the integrator states and common modes at the end of every phi2, and the bitstream, for a DC
input of +0.5 FS. It is drawn by scripts/plot_loop.py from the loop bench run by `signoff sim` at tt, +0.5 FS and 25.6 MHz on the
schematic, whose figures equal those of the sign-off run.

## Block figures

| block | figure | value | run |
|---|---|---|---|
| clock_generator | non-overlap | 0.53 to 1.31 ns | benches/clock_generator.sp, schematic, tt, ss_cold, ss_hot, ff_cold |
| clock_generator | strobe after p1 | 1.49 to 4.89 ns | same |
| comparator | decision at 10 uV | 0.44 to 1.86 ns | same |
| comparator | behind the adder, 10 uV | right at both signs, 1.87 ns at ss_cold | benches/comparator_adder.sp, schematic |
| switch_tg | worst on-resistance | 0.94 kohm at ss_cold | benches/tgate_sweep.sp, schematic |
| ota1 | flicker noise unchopped | 77.4 dB below a -6 dBFS tone at tt, 76.2 at ss_hot | benches/ota1_noise.sp, schematic, `.noise` estimate |
| bias | current | 41 uA, 10.6 uA slow | hand run of bias alone, schematic, tt |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate
from `.noise` with the switches frozen in phi2.
