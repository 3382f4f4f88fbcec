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
| ota1_offset_v, chopper_unchopped_fraction | model_i1_offset.sp | first integrator, zero input, x1 drift over two cycles with the chopper held high and then low; the half sum of the two drifts is the part that the chopper leaves |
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
  model takes it, referred to the input, as ota1_offset_v. The unchopped fraction of ota1's flicker is that part
  over the larger of the chopped part and the drift of a typical OTA offset (1 mV at the input, the spread of the
  chopped offset over the mismatch samples). Without mismatch the OTA has almost no offset of its own, and the
  sum over the chopped part alone reads 1 from the switches' own charge, which carries none of the OTA's flicker
  (every differential device of ota1 sits between its input and output choppers). The fraction is therefore an
  upper bound.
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

Within the 60 uV step the comparator shows no hysteresis. The model's own seed moves a point by up to about 0.8 dB
(seeds 1 to 8 on one parameter set), so the bench keeps seed 1.

## Cost

One run of the bench takes about 55 s of one core at 25.6 MHz and 63 s at 6.4 MHz:

| deck | core-s at tt |
|---|---|
| model_cap.sp | 0.2 |
| model_clock.sp | 9.6 |
| model_ota1.sp | 2.2 |
| model_ota1_noise.sp | 0.5 |
| model_i1_offset.sp (extracted integrator, 500 transistors) | 16.6 |
| model_ota2.sp | 1.9 |
| model_ota2_noise.sp | 0.5 |
| model_comparator.sp, coarse and fine staircases | 7.9 and 15.6 |
| lirette.model.sndr_point, 65536 cycles | under 1 |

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
