# Model parameters from block simulations

The behavioural model takes its parameters from the command bench `model` (scripts/model_bench.py). At each corner,
clock rate and mismatch sample it fills the decks benches/model_*.sp with the sign-off's header and cells, and runs
them in the run folder. It then fits and prints each parameter with its source, writes parameters.json and prints
the model's SNDR. The first integrator is its extracted layout whenever the configuration hands that netlist over.
Every other block is its schematic. At 6.4 MHz every deck drives the bias block's slow pin high.

## Sources

| parameter | deck | how it is taken |
|---|---|---|
| cap_scale | model_cap.sp | the 4 pF integrating capacitor from its AC current at 1 MHz, over 1.5 fF/um2 of area plus 40 aF/um of perimeter (cap_typ) |
| window_s | model_clock.sp | clock_generator transient with its gate loads, p2d rising to p2 falling in cycle 1 |
| ota1_gain_db, ota1_tau_s | model_ota1.sp | first integrator in phi2 with its switched load, .ac gain at 10 Hz, and 1/(2 pi f) at the crossover of the double-injection loop gain |
| ota1_slew_v_per_s | model_ota1.sp | transient, steepest differential output slope towards the final value after a 0.8 V differential step on the input and DAC plates |
| ota1_white_v2_hz, ota1_flicker_v2 | model_ota1_noise.sp | .noise at the OTA input in phi2, times 2 to the modulator input, fitted to white + flicker/f from 10 Hz to 10 MHz in relative error |
| ota1_offset_v | model_i1_offset.sp | first integrator, zero input, x1 drift over two cycles with the chopper held high and then low; the half sum of the two drifts is the offset that the chopper leaves |
| chopper_unchopped_fraction | model_i1_residue.sp | first integrator copy with a 2 mV error in series with one input device's gate, between the choppers; x1's response to the error with the chopper running over its response with the chopper held |
| ota2_gain_db, ota2_tau_s, ota2_slew_v_per_s | model_ota2.sp | as for ota1, with a 0.3 V step on the c2 and d2 plates |
| ota2_white_v2_hz | model_ota2_noise.sp | .noise at the OTA input in phi2, times (c2 + d2)/c2 to x1, white term of the same fit |
| comparator_offset_v, comparator_hysteresis_v | model_comparator.sp | comparator behind the adder's x2 branch, x2 stepped up and then down, first over +/-20 mV in 2 mV steps and then over +/-1.2 mV in 60 uV steps about the threshold |
| comparator_noise_v_rms | model_comparator.sp | kT/C of both comparator nodes, referred to x2 through the attenuation of the x2 branch read from the same run |

Thresholds are read halfway between the last two inputs on either side of the change of decision, so offset and
hysteresis are known to within one fine step (60 uV).

## Estimates

- Transient devices are silent in ngspice, so the noise of the clocked circuit is an estimate from .noise. The OTA
  sits in its phi2 state with the chopper held, and noiseless resistors of 1/(fs C) stand in for the switched
  capacitors on the summing nodes. The densities are continuous-time densities at the OTA input. Folding by the
  sampling is left to the model.
- ota2's noise is referred to x1 through c2, which is the path by which x1 reaches x2 at low frequency.
- The comparator's noise is the kT/C left on its input nodes by the phi2 reset, referred to x2. The StrongARM's own
  noise is not in it.
- The offset run holds the DAC selects open, so the DAC moves no differential charge. With v alternating, the
  unequal settling of the up and down steps drifts x1 by about 0.3 mV a cycle at tt in both chopper states and
  hides the offset. The charge of the chopper's own switching is read in neither state, although at tt a chopper
  turn moves x1 by about 0.23 mV.
- The offset and comparator decks drive the switches from ideal-edged phases through 50 ohm (gap 0.8 ns, delayed
  copies 1 ns behind, strobe 3 ns into phi1) rather than from the clock generator, whose cost would dominate the
  bench.
- The part of the drift that does not change sign with the chopper is the offset that the chopper leaves, and the
  model takes it, referred to the input, as ota1_offset_v.
- ota1's flicker noise is slow against fs/2, so the chopper treats it as a slow error between its input and output
  switches. The residue deck (model_i1_residue.sp) places such an error in series with the gate of Xin1, in copies
  of ota1 and of integrator1's schematic that the bench writes (residue_cells.spice), since the extracted netlist
  has no gate of its own to break. The DAC takes both references in turn as in the loop. x1's drift is read with
  the error at +2 mV and at -2 mV, first with the chopper held and then with it turning every cycle, and the
  difference of the two signs removes the switches' charge and the OTA's own offset. With the chopper held the
  error must move x1 by 2 a1 a cycle within 10%, which shows that the copy integrates the error as the circuit
  does. The bench prints that figure, the rows residue_held and residue_held_mismatch fail outside those bounds,
  and the model then takes the whole flicker. The fraction is the running response over the held one, and it
  multiplies ota1's flicker voltage in the model.
- The OTA densities are continuous-time densities at the OTA input. The model samples them through the closed
  loop's noise bandwidth, 1/(4 tau), at the end of phi2.

## Figures

`signoff sim signoff/lirette.toml model --samples 0 --at fclk_mhz=25.6,6.4` on commit 1c54fec, with the extracted
first integrator in the offset run and the schematic cells elsewhere:

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cap_scale | 1.000 | 1.100 | 1.100 | 0.900 |
| window_s at 25.6 / 6.4 MHz | 18.44 / 77.0 ns | 17.84 / 76.4 ns | 18.03 / 76.6 ns | 18.80 / 77.4 ns |
| ota1_gain_db at 25.6 / 6.4 MHz | 61.9 / 67.4 | 59.7 / 64.7 | 60.4 / 67.6 | 62.9 / 69.6 |
| ota1_tau_s at 25.6 / 6.4 MHz | 1.53 / 4.21 ns | 1.87 / 5.31 ns | 1.18 / 3.49 ns | 1.18 / 3.12 ns |
| ota1_slew_v_per_s at 25.6 MHz | 134 V/us | 116 V/us | 126 V/us | 152 V/us |
| ota1_white_v2_hz at 25.6 MHz | 2.97e-16 | 4.23e-16 | 2.03e-16 | 1.89e-16 |
| ota1_flicker_v2 at 25.6 MHz | 2.58e-10 | 3.39e-10 | 1.97e-10 | 1.78e-10 |
| ota1_offset_v at 25.6 MHz | -0.29 mV | -0.01 mV | -0.04 mV | -0.20 mV |
| chopper_unchopped_fraction at 25.6 / 6.4 MHz | 0.29 / 0.34 | 0.010 / 0.002 | 0.04 / 0.08 | 0.20 / 0.27 |
| ota2_tau_s at 25.6 MHz | 3.13 ns | 3.94 ns | 2.68 ns | 2.36 ns |
| ota2_white_v2_hz at 25.6 MHz | 2.21e-15 | 3.11e-15 | 1.48e-15 | 1.41e-15 |
| comparator_offset_v, hysteresis | -15 uV, 0 | -15 uV, 0 | -15 uV, 0 | -15 uV, 0 |
| comparator_noise_v_rms | 138 uV | 144 uV | 116 uV | 129 uV |
| sndr_db at 25.6 / 6.4 MHz | 79.63 / 79.63 | 79.24 / 79.71 | 81.00 / 80.97 | 80.56 / 80.67 |

Within the 60 uV step the comparator shows no hysteresis. These figures predate the measured residue and the
64-seed figure below.

## Cost

One run of the bench takes about 75 s of one core at tt and 25.6 MHz (70 s for the run behind the figures below):

| deck | core-s at tt |
|---|---|
| model_cap.sp | 0.2 |
| model_clock.sp | 9.6 |
| model_ota1.sp | 2.2 |
| model_ota1_noise.sp | 0.5 |
| model_i1_offset.sp (extracted integrator, 500 transistors) | 16.6 |
| model_i1_residue.sp (schematic copies, 19 cycles) | 13.1 |
| model_ota2.sp | 1.9 |
| model_ota2_noise.sp | 0.5 |
| model_comparator.sp, coarse and fine staircases | 7.9 and 15.6 |
| lirette.model.sndr_point, 64 records of 65536 cycles | about 5 |

## First reading of the chopper residue

### What failed

The first version of the bench took the unchopped fraction as the sum of the two chopper states' drifts over
their difference, bounded to 1. At tt it read 1 at both clock rates, and the model put all of ota1's flicker in
the band: 76.84 dB at 25.6 MHz and 76.98 dB at 6.4 MHz against 78 dB, while ss_hot read 81.56 dB.

### Cause

Without mismatch the OTA has almost no offset of its own, so the difference of the two drifts is a few microvolts
a cycle, and the sum is the charge of the switches, which does not change sign with the chopper and carries none
of the OTA's flicker. The ratio therefore said nothing about the OTA's flicker. At the same time the model took
ota1's white density over fclk/2, a thirteenth of the closed loop's noise bandwidth at tt, so the OTA's thermal
noise was read far too low.

### Fix

- The unchopped drift is set against the larger of the chopped drift and the drift of a 1 mV OTA offset, and the
  unchopped drift itself is the offset that the model adds at the input.
- The model samples each OTA's white density through 1/(4 tau) of its closed loop.

With both, sndr_model reads 79.2 to 81.0 dB at the corners and 78.7 to 80.2 dB over the mismatch samples (hand runs
of `signoff sim signoff/lirette.toml model` on commits 1c54fec and 20a5b09).

## Figure over many seeds

### What failed

One record of 65536 cycles gives an SNDR whose spread over the model's seeds is 0.34 to 0.48 dB rms (1.3 to 2.1 dB
from the lowest to the highest of 32 seeds, on the parameters of every point of one sign-off run). Seed 1 alone was
therefore no measure of a margin of a few tenths of a dB. Four seeds were not enough either: the figure from the
summed powers of four seeds spread by 0.13 to 0.29 dB rms over eight sets.

### Fix

`lirette.model.sndr_point` runs 64 records with seeds 1 to 64, sums the signal and the in-band noise powers over
them, and reads one SNDR from the sums. A record costs 0.06 to 0.09 s, so a point costs about 5 s. On the
parameters of tt, 6.4 MHz and mismatch sample 4 (tests/cases/model_tt_6.4_sample_4.json, written by the model bench)
five disjoint sets of 64 seeds read 78.18 to 78.29 dB. The test `test_figure_moves_less_than_a_fifth_of_a_db_between_sets_of_seeds` holds the
spread of three sets under 0.2 dB, and its twin shows that one seed alone spreads by more than 0.4 dB.

## Chopper residue measured

### What failed

The unchopped fraction was the offset drift that does not change sign with the chopper over a typical OTA offset.
That part is the switches' charge, which carries none of ota1's flicker, so the fraction had no physical link to
the flicker that it scaled. It read 0.29 at tt and up to 0.54 on mismatch sample 4, and was the largest loss of the
model after ota1's white noise (sample 4 gained 2.2 dB without it).

### Cause

The offset run can tell what the chopper leaves of a DC error only when the error is the OTA's own, and the sum of
the two chopper states mixes the OTA's offset with the charge of every switch on the summing nodes.

### Fix

The residue deck (section "Estimates") injects a known slow error between the choppers and compares the
integrator's response with the chopper running and held. The first version held the DAC selects open like the
offset run, and then the held case read 0.587 of 2 a1 a cycle: the DAC plates floated in phi2, and the DAC branch
carried only the charge of its plates' parasitics. With the DAC taking the real references in turn, the held case
read 1.036 to 1.056 and the residue 0.0006 to 0.0135, but x1 then stepped by 0.2 V a cycle, a large-signal case
that says nothing of a slow error and that a weak OTA cannot follow. The deck's DAC references therefore sit 10 mV
about vcm, so the DAC plates are still driven in phi2 and x1 moves by a few millivolts. The held case reads 1.034
to 1.055 of 2 a1 at every corner and sample, within the bench's 10%.

`signoff sim signoff/lirette.toml model -j 7` on the sources of commit 9a42120:

| point | residue at 25.6 / 6.4 MHz | ota1_offset_v at 25.6 / 6.4 MHz | sndr_db at 25.6 / 6.4 MHz |
|---|---|---|---|
| tt | 0.0009 / 0.0017 | -0.29 / -0.34 mV | 79.56 / 79.53 |
| ss_hot | 0.0003 / 0.0009 | -0.01 / 0.00 mV | 79.12 / 79.23 |
| ss_cold | 0.0008 / 0.0004 | -0.04 / -0.08 mV | 80.17 / 80.55 |
| ff_cold | 0.0030 / 0.0028 | -0.20 / -0.27 mV | 80.04 / 80.22 |
| tt, mismatch samples 1 to 5 | 0.0001 to 0.0022 / 0.0003 to 0.0022 | -0.27 to -0.48 / -0.35 to -0.54 mV | 79.49 to 79.65 / 79.52 to 79.66 |

The chopper leaves under 0.3% of a slow error, so ota1's flicker no longer costs a measurable part of the SNDR.

### Planted tail fault

ota1's tail device with a digit of its width lost (tests/faults/ota1_tail_width.patch) fails sndr_model. While the
bench stopped on a held case outside 10% of 1, the faulted copy left four of the eight points with no value, and
the sign-off did not count the fault as caught although tt at 6.4 MHz read 77.03 dB: its weak OTA does not settle,
and the held case reads 1.17 to 1.37 there. The held case is now the row residue_held, and where it fails the model
takes the whole flicker. `signoff sim signoff/lirette.toml model --samples 0 --corner tt,ss_hot` on a faulted copy
of commit d40d4cb reads sndr_model 63.97 to 77.03 dB at all four points and residue_held outside its bounds at
three.

## Noise budget

`python3 scripts/noise_budget.py RUN/parameters.json ...` runs the model on a point's parameters with one source
removed at a time, each column on the same 64 seeds. The last column keeps kT/C and quantization alone. Removing
a source reorders the limit cycles, so columns within about 0.1 dB of the first are not a measured cost. On the
parameters of the run of commit abd167f (first residue deck, whose figures match within 0.1 dB):

| point | all sources | no kT/C | no ota1 white | no ota1 flicker residue | no ota2 white | no comparator noise | no gain, slew or offset error | kT/C and quantization alone |
|---|---|---|---|---|---|---|---|---|
| ff_cold, 25.6 MHz | 80.10 | 81.59 | 82.11 | 80.02 | 80.14 | 80.03 | 80.08 | 82.11 |
| ff_cold, 6.4 MHz | 80.20 | 81.70 | 82.07 | 80.26 | 80.22 | 80.15 | 80.20 | 82.11 |
| ss_cold, 25.6 MHz | 80.16 | 81.34 | 82.51 | 80.10 | 80.21 | 80.17 | 80.18 | 82.44 |
| ss_cold, 6.4 MHz | 80.64 | 81.82 | 82.51 | 80.59 | 80.71 | 80.62 | 80.61 | 82.45 |
| ss_hot, 25.6 MHz | 79.12 | 80.56 | 81.57 | 79.22 | 79.26 | 79.18 | 79.11 | 81.68 |
| ss_hot, 6.4 MHz | 79.22 | 80.71 | 81.56 | 79.25 | 79.25 | 79.24 | 79.18 | 81.66 |
| tt, 25.6 MHz | 79.54 | 81.07 | 81.78 | 79.58 | 79.56 | 79.56 | 79.50 | 81.81 |
| tt, 25.6 MHz, sample 1 | 79.55 | 80.90 | 81.77 | 79.49 | 79.52 | 79.53 | 79.52 | 81.89 |
| tt, 25.6 MHz, sample 2 | 79.52 | 81.08 | 81.82 | 79.55 | 79.53 | 79.54 | 79.47 | 81.85 |
| tt, 25.6 MHz, sample 3 | 79.54 | 81.05 | 81.92 | 79.44 | 79.67 | 79.48 | 79.53 | 81.94 |
| tt, 25.6 MHz, sample 4 | 79.49 | 81.07 | 81.73 | 79.49 | 79.54 | 79.50 | 79.49 | 81.81 |
| tt, 25.6 MHz, sample 5 | 79.56 | 81.13 | 81.80 | 79.60 | 79.61 | 79.51 | 79.54 | 81.86 |
| tt, 6.4 MHz | 79.58 | 81.16 | 81.73 | 79.61 | 79.53 | 79.60 | 79.57 | 81.82 |
| tt, 6.4 MHz, sample 1 | 79.54 | 81.13 | 81.86 | 79.48 | 79.66 | 79.56 | 79.52 | 81.88 |
| tt, 6.4 MHz, sample 2 | 79.56 | 81.16 | 81.73 | 79.60 | 79.64 | 79.63 | 79.58 | 81.85 |
| tt, 6.4 MHz, sample 3 | 79.67 | 81.20 | 81.83 | 79.66 | 79.61 | 79.65 | 79.62 | 81.94 |
| tt, 6.4 MHz, sample 4 | 79.59 | 81.05 | 81.88 | 79.60 | 79.65 | 79.59 | 79.65 | 81.82 |
| tt, 6.4 MHz, sample 5 | 79.64 | 81.08 | 81.82 | 79.54 | 79.60 | 79.60 | 79.59 | 81.85 |

ota1's white noise costs 1.9 to 2.5 dB at every point and kT/C 1.2 to 1.6 dB. Everything else is within the 0.1 dB
that the reordering of the limit cycles moves.

## Margin to 80 dB

sndr_model reads 79.12 dB at ss_hot, 0.9 dB short of 80 dB. At ss_hot kT/C and quantization alone give 81.68 dB,
so the rest may cost at most 1.7 dB where ota1's white noise now costs 2.45 dB: its density must fall by about 42%.
A .noise run of ota1 at tt, with the contribution of each device at 1 MHz (above the flicker corner), splits the
OTA's output noise power into 36% from the input pair, 18% from the sinks, 18% from the PMOS current sources and
28% from the two cascode boosters' input pairs. The boosters hold the fold nodes at vbnc, so their input noise sits
on the fold nodes, where the input pair's and the sinks' output conductance turn it into current. Taking the sinks
and sources to half their gm at the same current and the boosters to four times their current would remove about
39%, which leaves no margin, and the input pair would need more gm for the rest. With power_fast at 1.38 mW against the 1.45 mW that the design
keeps, there is 70 uW of room, which does not pay for the input pair's share, so no circuit change was made for it
yet. The row is met with 1.1 dB to spare on a figure whose spread is under 0.1 dB.

On the model bench's parameters at ss_hot from the clean-clone CI of commit 0afa43e, where sndr_model reads 79.16 dB
at 6.4 MHz and 79.20 dB at 25.6 MHz, the model with ota1's white noise density scaled reads:

| ota1 white density | 6.4 MHz | 25.6 MHz |
|---|---|---|
| as measured | 79.16 dB | 79.20 dB |
| 0.82 (the sinks and sources at half their gm) | 79.55 dB | 79.50 dB |
| 0.60 | 79.99 dB | 79.97 dB |
| 0.58 | 80.08 dB | 79.95 dB |

power_fast now reads 1.438 mW with both extracted integrators in the loop, which leaves 12 uW under 1.45 mW. The
sinks and sources copy the bias block's units (vbn and vbp), so halving their gm at the same current also needs
replicas of the new density in the bias block. No circuit change was built for this aim, so it stands with
analysis and no recorded attempt (pending list, sndr-model-margin). These were model runs by hand, outside CI.

## Comparator hysteresis with vcmi from the bias block

### What failed

The comparator bench (benches/model_comparator.sp) took vcmi from a 50 ohm source at vcm/2. With vcmi from the
bias block, as in the circuit, the clean-clone CI of commit bc3fff4 measured comparator_hysteresis_v = -60 uV at
tt, 6.4 MHz and mismatch sample 3, one step of the fine staircase, and the model refused the negative value, so
sndr_model_mismatch and residue_held_mismatch had no figure at that point.

### Cause

The threshold going up read one step lower than the threshold going down: the last decision moves the threshold
towards itself by up to one 60 uV step. The bias block's vcmi node is now the one that the adder's reset switches
return their charge to, as in the circuit, so a decision can leave a trace on it for the next one; the bench's
fine step cannot tell whether the shift is that memory or a threshold that fell near a step of the grid.

### Fix

The model keeps the hysteresis's sign (lirette/model.py): a negative value moves the threshold towards the last
decision, which is what the bench measured. At 60 uV against a comparator offset of 6.6 mV it does not move the
SNDR within the figure's spread.
