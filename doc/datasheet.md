# Lirette datasheet

Lirette is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It
converts a differential input of up to 0.8 V peak into a bitstream at 25.6 MHz (100 kHz band) or 6.4 MHz (25 kHz
band, `slow` high), both oversampled 128 times. The decimation filter is not part of the block.

Every figure below names the run that made it and says whether it comes from the schematic, an extracted layout or
the model. Both integrators are drawn and their extracted layouts are simulated where a figure says so; every other
block is its schematic. The behavioural model takes its parameters from block simulations at the same corner.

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
ready. At release both integrators' common modes lie within 13 mV of vcm at every corner and rate (12.6 mV at ss_cold
and 25.6 MHz, 3 mV at tt). Enable low stops every switch and the bias asynchronously.

As the bias block is drawn, `slow` is not latched: it acts at once, also while enable is high. Raising it closes
the switch Xslsw, which puts three more reference pairs (Xrefslt, Xrefsl) beside the one that takes the 10 uA
input, so every mirrored current falls to a quarter, and it opens Xpcbsw and Xncbsw, which lengthens the cascode
bias dividers for the quarter current; lowering it undoes both. Nothing resets or holds the loop when `slow`
changes, and the bias's settling after such a change is not simulated. Change `slow` with enable low, together
with the clock rate.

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

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 25.6 MHz (slow low) or 6.4 MHz (slow high), 50% duty |
| bias | 10 uA into ibias |
| reference | vrefp and vrefn at vcm +/- 0.4 V, from a low-impedance source (the benches use 50 ohm) |
| common mode | vcm at mid-supply |
| input | differential about vcm, full scale 0.8 V differential peak, source impedance up to 500 ohm per side |

## Measured figures

Every figure below comes from one clean-clone run of `.ci/run` on commit 0afa43e (exit 0), unless a row names a
hand run. signoff/integrator1.toml and signoff/integrator2.toml ended SIGNOFF PASS. signoff/lirette.toml ended
SIGNOFF OPEN, with powerdown_current its only failure, which stands in signoff/pending. The run took 30 minutes of
wall time on 8 cores (1773 s) and 197 core-minutes of CPU time, children included, within the budget of 200, and
every loop run went through on its first attempt. Its loop runs took 483 to 637 s each, against 557 to 803 s for
nearly the same decks in the run of commit 93d01a1 (2151 s, 242 core-minutes) and 587 to 763 s in that of commit
57eece0 (2047 s, 229 core-minutes), so the machine rather than the decks made the difference, and the budget still
holds only when the machine shares its cores well (pending list, ci-cpu-budget).

The clean-clone CI of commit e5c3742, which adds the first integrator's second substrate tie strip (the latch-up
reach below), also exited 0 with the same verdicts, every loop run on its first attempt, in 1749 s and 193.8
core-minutes; its loop runs took about 466 to 594 s each. Its figures, rounded as the table below gives them, are
those of the table but for sndr_model 79.14 to 80.54 dB (worst at ss_hot, 25.6 MHz), sndr_model_mismatch 79.43 to
79.66 dB, sndr_model_stretch 79.14 dB (unmet), startup_cm_mismatch 2.41 to 7.16 mV, and 66.3 to 78.5 dB of
sndr_model under the planted tail-width fault.

Both integrators are their extracted layouts wherever a bench simulates them: the loop and agreement runs,
i1_settle, powerdown and each integrator's own configuration, and for the first integrator the model's offset run.
The loop configuration simulates Magic's netlists with each transistor's drawn fingers merged into copies of one
finger (`make merged`), which costs three quarters of the finger-by-finger netlist and keeps its figures (note "Time
step of the loop bench", section "Merged fingers"). Every other block is its schematic.

| row of the specification | limit | figure | corners | bench |
|---|---|---|---|---|
| sndr_model: model SNDR at -6 dBFS, powers of 64 seeds | at least 78 dB | 79.16 to 80.58 dB (worst at ss_hot, 6.4 MHz) | tt, ss_hot, ss_cold, ff_cold at 25.6 and 6.4 MHz | model |
| sndr_model_mismatch | at least 78 dB | 79.50 to 79.67 dB | tt, 5 samples, both rates | model |
| sndr_model_stretch | at least 82 dB (stretch) | 79.16 dB, unmet | every corner, both rates | model |
| rms_agreement: x1 RMS over 256 cycles, model replay against transistors | at most 10% | 3.46% | tt, 25.6 MHz | agreement |
| function_tt: decimated bitstream against DC inputs of -0.5 and 0 FS | at most 0.5% FS | 0.12% at -0.5 FS, 0.12% at 0 | tt, 25.6 MHz | loop |
| function_corners: the same at +0.5 FS | at most 0.5% FS | 0 to 0.12% | tt, ss_hot, ss_cold, ff_cold at 25.6 and 6.4 MHz | loop |
| startup_cm: integrator common modes from cycle 64 | at most 10 mV | 2.78 to 7.65 mV (worst at ff_cold, 25.6 MHz, x1) | the same runs | loop |
| startup_swing: integrator states over steady-state swing | at most 1.0 | 0.53 to 0.82 | the same runs | loop |
| startup_cm_mismatch | at most 10 mV | 2.40 to 7.16 mV for samples 1 to 5 | tt, 25.6 MHz | loop |
| power_fast: supply, reference and bias | at most 1.5 mW | 1.438 mW | tt, 25.6 MHz | loop |
| power_slow | at most 0.5 mW | 0.376 mW | tt, 6.4 MHz | loop |
| powerdown_current: every pin, clock stopped | at most 1 uA | 1.53 uA, unmet (vdd 0.72, vcm 0.77, ibias 0.03 uA) | ff, 1.32 V, 85 C | powerdown |
| ota1_gain: the worst of both phases and bias modes | at least 50 dB | 59.1 to 62.2 dB | every corner | ota1_ac |
| ota1_pm: the worst of phi1 and phi2, slow low and high | at least 60 deg | 63.5 to 73.8 deg | every corner | ota1_ac |
| ota1_cm_pm: probe in series with the switch to the sinks | at least 45 deg | 91.1 to 94.2 deg | every corner | ota1_ac |
| ota2_pm: the worst of phi1 and phi2, slow low and high | at least 60 deg | 78.7 to 83.5 deg | every corner | ota2_ac |
| ota2_cm_pm | at least 45 deg | 70.1 to 81.8 deg | every corner | ota2_ac |
| residue_held, residue_held_mismatch: held chopper's response to a slow error over 2 a1 a cycle | 0.9 to 1.1 (own row) | 1.029 to 1.052 | every corner and sample, both rates | model |
| i1_settle: the worst -6 dBFS step, extracted first integrator | at most 0.05% | 0.0012 to 0.041% (worst at ss_hot); 0.0018 to 0.012% over seven corners in integrator1's configuration, where x1 drives the second integrator's schematic | every corner | i1_settle |
| i2_settle (own row): the d2 step after release, extracted second integrator | at most 3% | 0.083 to 1.58% (worst at ss_hot) | seven corners of integrator2's configuration | i2_settle |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | logic |
| flow_setup, flow_hold: routed sequencer, 5% derate | at least 0 ns | 29.84 ns setup, 0.136 ns hold (worst of slow and fast) | slow and fast Liberty | flow |
| flow_violations | 0 | 0 | routed database | flow |

The loop bench also prints both integrators' common mode at the end of the reset, the state that every conversion
starts from: 0.5 to 12.3 mV off target for x1 and 0.5 to 7.7 mV for x2 over the 15 loop runs, worst at ss_cold and
25.6 MHz (note "Integrator outputs during the reset"). startup_cm is met with 2.35 mV to spare, at ff_cold and 25.6
MHz, where x1 sets it (pending list, ota1-cmfb-charge). The drawn second integrator's wiring leaves charge on ota2's
refresh network, and ota2's refresh capacitors went from 20 to 100 fF to hold it; with 1 um switches those
capacitors did not settle at ss_cold, where x2 then read 9.25 mV, and the switches on their output-side plates are
8 um since commit 0afa43e (note "Second integrator layout", section "Refresh switches at ss_cold"). That change
took i1_settle at ss_hot from 0.033 to 0.041%.

DRC has no error and LVS matches on both drawn integrators. Every part of every active area in them lies within
20 um of a tie, as the kit's latch-up rules LU.a and LU.b ask, at most 14.0 um away (a hand run on this drawing
with a KLayout script, outside CI, since the sign-off's DRC does not judge the rule part by part; note "First
integrator layout", section "Checks"). The five planted faults are caught: in each
integrator's array one integrating unit swapped to the other side fails LVS, ota1's swapped booster inputs fail
ota1_gain (-19.0 to 25.4 dB), ota1's tail device with a digit of its width lost, in the schematic and the drawing
alike, fails sndr_model (66.3 to 78.6 dB, five of its eight points under 78 dB), and a reset counter that releases one
cycle early fails logic_bench.
The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C),
with passives at their worst case on the slow corners and best case on the fast one. The model's figures come from
the model, with parameters from the block simulations of the same run. Everything that is unmet or not built
stands in signoff/pending.

### Every row at every corner

The table below is generated by scripts/corner_table.py from the values file of the clean-clone run of commit 0afa43e
(build/signoff/lirette/spec/values.csv). The source column names the model, or the netlist that each row's runs
simulated, read from the cell list (cells.spice) in each run's folder. signoff's own table calls every row of this
configuration schematic, also where an integrator's extracted netlist ran (pending list, signoff-netlist-label).
The model bench lists the extracted first integrator for its offset run, and its residue run
simulates a schematic copy of the first integrator with an error source.

| row | unit | source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| sndr_model | dB | model, block runs on the extracted integrator1, schematic elsewhere | 79.48 (25.6 MHz)<br>79.59 (6.4 MHz) | 79.2 (25.6 MHz)<br>79.16 (6.4 MHz) | 80.15 (25.6 MHz)<br>80.58 (6.4 MHz) | 80.11 (25.6 MHz)<br>80.2 (6.4 MHz) |
| sndr_model_mismatch | dB | model, block runs on the extracted integrator1, schematic elsewhere | 79.5 (25.6 MHz, sample 1)<br>79.54 (25.6 MHz, sample 2)<br>79.53 (25.6 MHz, sample 3)<br>79.52 (25.6 MHz, sample 4)<br>79.55 (25.6 MHz, sample 5)<br>79.61 (6.4 MHz, sample 1)<br>79.63 (6.4 MHz, sample 2)<br>79.67 (6.4 MHz, sample 3)<br>79.57 (6.4 MHz, sample 4)<br>79.62 (6.4 MHz, sample 5) | - | - | - |
| sndr_model_stretch | dB | model, block runs on the extracted integrator1, schematic elsewhere | 79.48 (25.6 MHz)<br>79.59 (6.4 MHz) | 79.2 (25.6 MHz)<br>79.16 (6.4 MHz) | 80.15 (25.6 MHz)<br>80.58 (6.4 MHz) | 80.11 (25.6 MHz)<br>80.2 (6.4 MHz) |
| rms_agreement | % | extracted integrator1, integrator2, schematic elsewhere | 3.462 | - | - | - |
| i1_settle | % | extracted integrator1, integrator2, schematic elsewhere | 0.01952 | 0.04094 | 0.02457 | 0.001202 |
| ota1_gain | dB | schematic | 61.19 | 59.06 | 59.54 | 62.22 |
| ota1_pm | deg | schematic | 73.79 | 73.11 | 63.48 | 72.54 |
| ota1_cm_pm | deg | schematic | 93.46 | 93.5 | 91.11 | 94.2 |
| ota2_pm | deg | schematic | 81.1 | 83.49 | 83.27 | 78.72 |
| ota2_cm_pm | deg | schematic | 81.8 | 80.34 | 70.06 | 81.36 |
| function_tt | % of full scale | extracted integrator1, integrator2, schematic elsewhere | 0.122 (-0.5 FS)<br>0.122 (0.0 FS) | - | - | - |
| function_corners | % of full scale | extracted integrator1, integrator2, schematic elsewhere | 0 (25.6 MHz)<br>0 (6.4 MHz) | 0 (25.6 MHz)<br>0.122 (6.4 MHz) | 0.122 (25.6 MHz)<br>0.122 (6.4 MHz) | 0 (25.6 MHz)<br>0.122 (6.4 MHz) |
| startup_cm | mV | extracted integrator1, integrator2, schematic elsewhere | 5.374 (25.6 MHz)<br>3.784 (6.4 MHz) | 3.111 (25.6 MHz)<br>2.78 (6.4 MHz) | 7.512 (25.6 MHz)<br>3.498 (6.4 MHz) | 7.648 (25.6 MHz)<br>5.891 (6.4 MHz) |
| startup_swing |  | extracted integrator1, integrator2, schematic elsewhere | 0.7671 (25.6 MHz)<br>0.5291 (6.4 MHz) | 0.7448 (25.6 MHz)<br>0.7308 (6.4 MHz) | 0.7506 (25.6 MHz)<br>0.7338 (6.4 MHz) | 0.8167 (25.6 MHz)<br>0.8124 (6.4 MHz) |
| startup_cm_mismatch | mV | extracted integrator1, integrator2, schematic elsewhere | 6.411 (25.6 MHz, sample 1)<br>6.257 (25.6 MHz, sample 2)<br>2.403 (25.6 MHz, sample 3)<br>7.158 (25.6 MHz, sample 4)<br>6.774 (25.6 MHz, sample 5) | - | - | - |
| power_fast | mW | extracted integrator1, integrator2, schematic elsewhere | 1.438 (25.6 MHz) | - | - | - |
| power_slow | mW | extracted integrator1, integrator2, schematic elsewhere | 0.3761 (6.4 MHz) | - | - | - |
| powerdown_current | uA | extracted integrator1, integrator2, schematic elsewhere | - | - | - | 1.528 (85 C) |
| logic_bench |  | RTL | 0 | - | - | - |
| logic_reset |  | RTL | 0 | - | - | - |
| flow_setup | ns | routed gates | 29.84 | - | - | - |
| flow_hold | ns | routed gates | 0.1358 | - | - | - |
| flow_violations |  | routed gates | 0 | - | - | - |
| residue_held |  | model, block runs on the extracted integrator1, schematic elsewhere | 1.039 (25.6 MHz)<br>1.042 (6.4 MHz) | 1.034 (25.6 MHz)<br>1.036 (6.4 MHz) | 1.029 (25.6 MHz)<br>1.032 (6.4 MHz) | 1.049 (25.6 MHz)<br>1.052 (6.4 MHz) |
| residue_held_mismatch |  | model, block runs on the extracted integrator1, schematic elsewhere | 1.04 (25.6 MHz, sample 1)<br>1.039 (25.6 MHz, sample 2)<br>1.039 (25.6 MHz, sample 3)<br>1.038 (25.6 MHz, sample 4)<br>1.039 (25.6 MHz, sample 5)<br>1.042 (6.4 MHz, sample 1)<br>1.041 (6.4 MHz, sample 2)<br>1.04 (6.4 MHz, sample 3)<br>1.041 (6.4 MHz, sample 4)<br>1.041 (6.4 MHz, sample 5) | - | - | - |

### Unmet and open

| item | best figure | limit | reason |
|---|---|---|---|
| powerdown_current, every pin counted | 1.53 uA at ff, 1.32 V and 85 C (vdd 0.72, vcm 0.77, ibias 0.03 uA); 1.34 uA at the ff_hot_low crossing | at most 1 uA | ota1's and ota2's NMOS cascodes leak from the outputs, which the reset switches hold at vcm while enable is low; the fix (outputs held at vss, the vcm reset gates driven only while enable is high, and a disabled clock state that holds every plate) changes topology and waits for its review; a diagnostic copy of that state reads 0.90 to 1.07 uA, so the vdd leakage must be cut too (note "Power-down current at every pin", section "Change planned for its review") |
| sndr_model_stretch | 79.14 dB at ss_hot and 25.6 MHz (80.54 dB at ss_cold, 6.4 MHz), in the run of commit e5c3742 | at least 82 dB, stretch | larger sampling capacitors and more OTA current are needed; left until every row is met |
| startup_cm of 7 mV on the extracted integrators (the project's aim), x1 | 7.6 mV at ff_cold and 7.5 mV at ss_cold, 25.6 MHz (startup_cm 7.65 and 7.51 mV there); 7.9 mV in a hand run at ss_cold, 25.6 MHz and 0 FS | | ota1's cmfb-side switches' channel charge; the layout's part is removed by the shields of the fifth attempt, and the change of the common-mode feedback waits for its review; wider phi1 refresh switches settle ss_cold but raise ff_cold (note "ota1 common-mode feedback on the drawn integrator", section "Refresh switches in phi1") |
| the same aim, x2 | 7.2 mV in mismatch sample 4 at tt, 25.6 MHz; 5.7 mV at ff_cold, 25.6 MHz, the worst corner; 2.5 mV at ss_cold, where it read 9.3 mV before its refresh switches were widened | | the charge that the drawn second integrator's wiring leaves on ota2's refresh network is held by 100 fF refresh capacitors; removing it at its cause changes the common-mode feedback and waits for its review (note "Second integrator layout") |
| SNDR of 80 dB at every point (the project's aim) | 79.14 dB at ss_hot, in the run of commit e5c3742 | | ota1's white noise costs 1.9 to 2.5 dB (noise budget below) |
| ota1_pm of 65 deg at every corner and crossing (the project's aim) | 63.5 deg at ss_cold, 61.7 deg at ss_cold_bcs | | two attempts on the boosters broke i1_settle on the extracted integrator |
| powerdown at -40 C, a crossing outside the row's corner | no operating point at -40 C, and a start from zero fails at 85 C | | note "Corner crossings" |
| CI's CPU time and wall time | 197 core-minutes and 1773 s in the run above, within both; 242 core-minutes and 2151 s for commit 93d01a1 and 282 core-minutes and 2582 s for commit 754a516 on the same kind of machine | 200 core-minutes, 40 minutes | the loop runs took 483 to 637 s each in the run above and 557 to 803 s in that of commit 93d01a1, with nearly the same decks, so the budget holds only when the machine shares its cores well (pending list, ci-cpu-budget) |
| startup_cm at the end of phi1 | x2 22.5 mV off target at ff_cold, 25.6 MHz, in the run above (scripts/phase_cm.py; 26.8 mV before the refresh switches were widened); 32.1 mV on the schematic (design review, row 20) | 10 mV | the row reads the end of phi2 alone; the phi1 level rests on switch charges in ota2 and the adder, whose removal changes topology and waits for its review |
| vcmi between phases | 23 mV at ff_cold, 25.6 MHz (design review, row 25) | | a held vcmi changes the bias block's topology and waits for its review |

### Powered-down current at every pin

The row's corners are all at 85 C. Each pin's share is the magnitude of its mean current over the last
microsecond of the bench, with enable low and the clock stopped. The row's corner (ff) comes from the clean-clone
run above, the other corners and the crossings from hand runs of commit 8ae9ddc (`signoff sim
signoff/lirette.toml powerdown --corner tt,ss_hot,ss_cold,ff_cold` and `signoff sim crossings/crossings.toml
powerdown`), whose powerdown bench is the one of the run above. Those hand runs had the OTAs' 2 um reset gates,
and the row's corner reads the same 1.528 uA with the widened gates of the run above, since the leak is set by the
OTAs' cascodes.

| run | vdd | vcm | ibias | every other pin | sum |
|---|---|---|---|---|---|
| ff, 1.32 V, 85 C (the row's corner) | 0.725 uA | 0.772 uA | 0.027 uA | under 0.005 uA | 1.528 uA |
| tt, 1.2 V, 85 C | 0.145 uA | 0.215 uA | 0.006 uA | under 0.002 uA | 0.367 uA |
| ss, 1.08 V, 85 C (ss_hot and ss_cold alike) | 0.031 uA | 0.048 uA | 0.001 uA | under 0.002 uA | 0.081 uA |
| ff_hot_low crossing (ff, 1.08 V, 85 C) | 0.599 uA | 0.707 uA | 0.023 uA | under 0.013 uA | 1.344 uA |
| tt_bcs and tt_wcs crossings (27 C) | 0.022 uA | 0.033 uA | under 0.001 uA | under 0.001 uA | 0.056 uA |
| ss_cold_bcs crossing (-40 C) | no operating point | | | | |

![Loop states at the typical corner](figures/loop_tt.png)

The figure shows the start-up from enable: the integrator states and common modes at the end of every phi2, and
the bitstream, for a DC input of +0.5 FS. The integrators are held in reset until the sequencer releases the loop
at the 17th clock edge, with both outputs within 3 mV of vcm at tt. In the cycle after the release x2's common mode
steps 3.4 mV below target and x1's 7.8 mV above, and both settle within a few cycles. With the second integrator's
schematic x2 stepped about 70 mV below target there, since ota2's common-mode feedback is held at vbn through the
reset (note "Integrator outputs during the reset"); in the drawing the falling rst couples onto ctrl and cmfb and
takes most of that step away (note "Second integrator layout"). Both common modes have settled well before cycle 64
(the grey line), from which startup_cm and startup_swing are read. It is drawn by scripts/plot_loop.py from the tt
run at +0.5 FS and 25.6 MHz of the clean-clone run of commit 0afa43e, with both integrators' extracted netlists.

## Model

The behavioural model (lirette/model.py) runs the loop equations above with each integrator's finite gain and its
settling in the phi2 window (slewing, then the closed loop's time constant), kT/C of every sampling branch at the
corner's temperature and capacitor value, the OTAs' white noise sampled through the closed loop's noise
bandwidth, ota1's flicker noise and offset left by the chopper, and the comparator's offset, hysteresis and noise.
The bench `model` (scripts/model_bench.py) takes every parameter from block simulations at the row's corner,
clock rate and mismatch sample. It reads SNDR with a coherent -6 dBFS tone near a fifth of the band, a Hann window
and the band of fclk/256, from the signal and noise powers summed over 64 records of 65536 cycles with seeds 1 to
64, so the figure moves by under 0.2 dB from one set of seeds to another. The OTA and comparator noise figures are
estimates from `.noise` and kT/C, because ngspice has no periodic noise analysis. The chopper's residue is measured
on a slow error placed between ota1's choppers. Note "Model parameters from block simulations" lists each
parameter's source.

The noise budget below removes one source at a time from each corner's parameters (scripts/noise_budget.py), from
the model. The parameters come from the model bench of the clean-clone run of commit 1873c4b. A column
within about 0.1 dB of the first shows no measurable cost, since removing a source reorders the loop's limit
cycles. The mismatch samples read like tt (note "Model parameters from block simulations").

| point | all sources | no kT/C | no ota1 white | no ota1 flicker residue | no ota2 white | no comparator noise | no gain, slew or offset error | kT/C and quantization alone |
|---|---|---|---|---|---|---|---|---|
| ff_cold, 25.6 MHz | 80.02 | 81.43 | 82.09 | 80.00 | 80.01 | 80.03 | 80.02 | 82.11 |
| ff_cold, 6.4 MHz | 80.21 | 81.69 | 82.10 | 80.17 | 80.14 | 80.20 | 80.19 | 82.11 |
| ss_cold, 25.6 MHz | 80.04 | 81.27 | 82.48 | 80.09 | 80.07 | 80.03 | 80.14 | 82.44 |
| ss_cold, 6.4 MHz | 80.62 | 81.83 | 82.47 | 80.53 | 80.56 | 80.67 | 80.56 | 82.45 |
| ss_hot, 25.6 MHz | 79.09 | 80.64 | 81.61 | 79.11 | 79.12 | 79.14 | 79.07 | 81.68 |
| ss_hot, 6.4 MHz | 79.22 | 80.59 | 81.61 | 79.12 | 79.24 | 79.26 | 79.19 | 81.66 |
| tt, 25.6 MHz | 79.50 | 81.03 | 81.79 | 79.46 | 79.51 | 79.54 | 79.50 | 81.81 |
| tt, 6.4 MHz | 79.57 | 81.05 | 81.79 | 79.62 | 79.55 | 79.56 | 79.58 | 81.82 |

ota1's white noise is the largest cost, 1.9 to 2.5 dB, and kT/C the next, 1.2 to 1.6 dB.

![Model SNDR against input level](figures/model_sndr.png)

![Model spectrum at -6 dBFS](figures/model_spectrum.png)

Both figures are drawn by scripts/plot_model.py from the model bench's parameters at tt and ss_hot (the worst
corner) of the clean-clone run of commit d40d4cb, and come from the model. Each point of the SNDR curve sums the
powers of 64 seeds, and the spectrum is one record of seed 1. SNDR peaks near -4 dBFS at 80.9 dB at tt and 80.6 dB
at ss_hot. The model does not clip the integrators, so its figure at 0 dBFS means little. The lowest bins of the
tt spectrum hold the offset that the chopper leaves (ota1_offset_v, -0.29 mV at the input), which the decimator
removes. ota1's flicker left by the chopper (residue 0.0009 at tt) no longer shows.

## Power by block

From one loop run at tt, 1.2 V, 25.6 MHz and +0.5 FS with each block's supply pin behind an ammeter of its own
(`make power`, scripts/power_blocks.py, a hand run of commit c66b1c1 outside CI), the means over cycles 64 to 144
after enable. The first integrator is its extracted netlist, every other block its schematic, and the clock
generator drives the switches of the drawn and schematic blocks as they are.

| block | supply current | share of vdd |
|---|---|---|
| integrator1 (ota1, its switches and reset) | 781.0 uA | 66.7% |
| integrator2 (ota2, its switches and reset) | 176.5 uA | 15.1% |
| bias | 113.5 uA | 9.7% |
| clock generator | 97.1 uA | 8.3% |
| comparator | 2.9 uA | 0.2% |
| sequencer, reset inverter, adder switches, output inverter | 0.06 uA | |
| vdd pin | 1171.1 uA | |

| other pin | current | power |
|---|---|---|
| vrefp (1.0 V), into the modulator | 13.2 uA | 13.2 uW |
| vrefn (0.2 V), out of the modulator | 12.3 uA | -2.5 uW |
| vcm (0.6 V) | 0.07 uA out | |
| ibias (10 uA from a mirror on vdd) | 10.1 uA | 12.1 uW |
| total, as power_fast counts it | | 1.428 mW |

The total at every corner, from the loop runs of the clean-clone CI named in the table of every row below (the
power figure of each loop run at +0.5 FS):

| corner | 25.6 MHz | 6.4 MHz |
|---|---|---|
| tt, 1.2 V, 27 C | 1.438 mW (mismatch samples 1.402 to 1.482 mW) | 0.376 mW |
| ss_hot, 1.08 V, 85 C | 1.234 mW | 0.327 mW |
| ss_cold, 1.08 V, -40 C | 1.233 mW | 0.326 mW |
| ff_cold, 1.32 V, -40 C | 1.663 mW | 0.432 mW |

power_fast and power_slow are judged at tt only, as the specification gives them. At 6.4 MHz the slow pin scales every bias current by a
quarter.

## Layout

![First integrator layout](figures/integrator1_layout.png)

The first integrator is drawn by layout/integrator1.py and the picture by scripts/plot_layout.py. Note "First
integrator layout" compares its extracted wiring with the estimates that it replaced.

![Second integrator layout](figures/integrator2_layout.png)

The second integrator is drawn by layout/integrator2.py, with the drawing code that both integrators share in
layout/common.py: 155 x 391 um, its c2, d2 and integrating capacitors in a common-centroid array of 22 units of
about 50 fF in a ring of 30 dummies. DRC has no error, LVS matches 78 devices and 22 ports, and extraction finds
1550 fF of wiring. signoff/integrator2.toml signs it off on its own row, i2_settle: what x2 has left of the d2 step
at the end of phi2, 0.083 to 1.58% over seven corners (worst at ss_hot) against 3%, a limit that the model's
sensitivity sets (note "Second integrator layout"). The loop and agreement runs, i1_settle and powerdown simulate it.

## Block figures

| block | figure | value | run |
|---|---|---|---|
| clock_generator | non-overlap | 0.51 to 1.16 ns | benches/clock_generator.sp, schematic, tt, ss_cold, ss_hot, ff_cold (note "Clock generator supply current") |
| clock_generator | strobe after p1 | 1.98 to 4.27 ns | same |
| clock_generator | supply current at 25.6 MHz | 97 to 129 uA, 112 uA at tt (28 uA at 6.4 MHz); 97.1 uA at tt in the whole loop | same, with the switch gates as loads; the loop figure from `make power` (section "Power by block") |
| comparator | decision at 10 uV | 0.46 to 1.90 ns | same |
| comparator | behind the adder, 10 uV | right at both signs, 1.87 ns at ss_cold | benches/comparator_adder.sp, schematic |
| switch_tg | worst on-resistance | 0.94 kohm at ss_cold | benches/tgate_sweep.sp, schematic |
| ota1 | flicker noise unchopped | 77.4 dB below a -6 dBFS tone at tt, 76.2 at ss_hot | benches/ota1_noise.sp, schematic, `.noise` estimate |
| bias | supply current | 113 uA, 29 uA slow, besides the 10 uA input | benches/bias_op.sp, schematic, tt |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate
from `.noise` with the switches frozen in phi2.
