# Lirette

Lirette is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator for the housekeeping
ADC of an optical transceiver. It converts the laser-bias and monitor-photodiode voltages with 78 dB SNDR in a
100 kHz band at 25.6 MHz, or in a 25 kHz band at 6.4 MHz with its bias scaled down by four, and it is powered down
between conversions. It is built on IHP SG13G2 with sg13_lv devices, cap_cmim and rppd, and runs from 1.08 to
1.32 V over -40 to 85 C. Full scale is 0.8 V differential peak, set by the reference.

The loop uses delayed input feedforward. The input is sampled once a cycle by the first integrator's input pair and
by a small feedforward pair on the same edges, and both use the sample one cycle later. The signal transfer is then
a pure delay and both integrators carry only shaped quantization noise.

```
             vinp/vinn (sampled on phi1, used one cycle later)
        +-------------------------------------------------+
        |                                                 |
        v                                                 v
   +-------------+  x1   +-------------+  x2   +----------------+  q   +------------+
   | integrator1 |------>| integrator2 |------>| adder          |----->| comparator |--+--> bitstream
   | ota1, 1 pF  |       | ota2, c2+d2 |       | x2 : u = 10 : 1|      | StrongARM, |  |
   | input pairs |       +-------------+       +----------------+      | SR latch   |  |
   | DAC pair    |<----------------------------------------------------+------------+  |
   +-------------+                    v (DAC selects via the clock generator)           |
        ^                                                                              |
   clock_generator (phi1, phi2, delayed phases, even/odd selects, strobe, chopper)     |
   bias (10 uA in, /4 on slow, vcmi = OTA input common mode)   sequencer (reset, ready)
```

| block | file | content |
|---|---|---|
| integrator1 | cells/integrator1.spice, layout/integrator1.py | ota1, ping-pong input pairs of 1 pF, DAC pair of 1 pF, 4 pF integrating capacitors, reset; drawn and extracted |
| ota1 | cells/ota1.spice | folded cascode, PMOS input, gain-boosted NMOS cascodes, chopped at fs/2, SC common-mode feedback |
| integrator2 | cells/integrator2.spice, layout/integrator2.py | ota2, c2 = 0.1 pF, d2 = 0.2 pF, 0.25 pF integrating capacitors, reset; drawn and extracted |
| ota2 | cells/ota2.spice | ota1 scaled down to 80 uA in the tail, not chopped |
| adder | cells/adder.spice | passive charge-sharing adder, 0.5 pF from x2 and 50 fF feedforward pairs, reset to vcmi |
| comparator | cells/comparator.spice | StrongARM with PMOS input pair, two buffer stages, NOR SR latch |
| clock_generator | cells/clock_generator.spice | non-overlapping phases, delayed copies, even/odd selects, strobe, DAC selects, power gating |
| bias | cells/bias.spice | reference mirror, cascode and fold-node references, vcmi, slow and enable |
| sequencer | rtl/sequencer.sv | 6 flip-flops, synthesised to sg13g2 cells by scripts/synth_sequencer.sh; the loop bench runs these gates in Icarus through d_cosim |
| switches | cells/switches.spice | transmission gates and NMOS switches shared by the integrators and the adder |
| top level | cells/lirette.spice | the modulator with the ports below |

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | differential input about vcm, +/-0.4 V per side at full scale |
| vrefp, vrefn | input | reference, vcm +/- 0.4 V |
| vcm | input | common-mode reference, mid-supply |
| ibias | input | 10 uA into the bias block |
| clk | input | 25.6 or 6.4 MHz, 50% duty |
| enable | input | high runs the modulator, low powers it down |
| slow | input | high scales every bias current by 1/4 for 6.4 MHz |
| bitstream | output | the comparator's decision v[n] |
| ready | output | high once the sequencer has released the loop |

## Results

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

## Commands

One whole-circuit run at the typical corner (25.6 MHz, a DC input of +0.5 of full scale, 144 cycles), with both
integrators' extracted layouts in the loop:

    make tt

It installs the Python packages of requirements.txt (the list that `.ci/run` installs), synthesises the sequencer,
draws and extracts both integrators, and runs the loop on one core, printing the cycles done every 30 seconds.
It judges the four rows that this one run makes (function_corners, startup_cm, startup_swing and power_fast at 25.6
MHz; scripts/tt_config.py writes its configuration) and exits 0 when they are met. Its last run in a clean clone,
with an empty HOME, on commit a98396d, took 8 min 30 s of wall time (510 s, beside no other run) and exited 0 with
startup_cm 5.38 mV, startup_swing 0.77, a DC error of 0% of full scale and 1.438 mW, the figures of CI's tt run of
commit e5c3742. It also prints both common modes at release, 2.8 and 2.2 mV.

The tests and the whole sign-off, as CI runs them:

    make test

`make test` synthesises the sequencer, draws both integrators (build/gds/integrator1.gds and integrator2.gds,
layout/common.py holding the drawing code that they share), extracts them and merges their fingers
(build/merged/), runs the Python tests and the sequencer testbench, then `signoff run` on signoff/lirette.toml,
signoff/integrator1.toml and signoff/integrator2.toml, and prints signoff/pending. The project needs
`signoff`, the sign-off command installed on the design machines, together with ngspice, Yosys, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, netgen and the IHP SG13G2 PDK under
`$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the
pending list, which CI prints. `.ci/run` installs what the machine lacks (the packages of requirements.txt from
PyPI), calls `make test`, and prints its wall time and CPU time.

Every block's supply current from one loop run at tt and 25.6 MHz, outside CI, about 8 minutes of one core
(the datasheet's power table):

    make power

Each block's shortest bench at the crossings of the specification's ranges, outside CI (note "Corner crossings"):

    make crossings

The datasheet's plots, from the parameters that the model bench writes in each run folder, and its table of every
row at every corner, which names the netlist of each row's runs from their cells.spice, since signoff's own table
calls every row of this configuration schematic (the plots need matplotlib, which CI does not install):

    PYTHONPATH=. python3 scripts/plot_model.py build/plots --fast tt=build/signoff/lirette/spec/model/tt_fclk_mhz_25.6/parameters.json
    PYTHONPATH=. python3 scripts/plot_loop.py build/signoff/lirette/spec/loop/tt_fclk_mhz_25.6 build/loop_tt.png "tt"
    python3 scripts/corner_table.py build/signoff/lirette/spec/values.csv

The model's noise budget, the SNDR with each source removed in turn, from the same run's parameters (about a
minute of one core a point):

    python3 scripts/noise_budget.py build/signoff/lirette/spec/model/*_fclk_mhz_*/parameters.json

## Documents

- doc/design_review.rst: the faults found in the plan before design, their fixes and the runs that cover them.
- doc/datasheet.md: operation, ports, operating conditions, the measured figures at every corner, the model's
  curves, power by block and the layout.
- doc/notes/: one note for each design failure met, with its cause and fix.
