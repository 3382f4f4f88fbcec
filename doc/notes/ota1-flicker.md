# OTA1 flicker noise before chopping

We ran ota1 in the first integrator's phi2 state with the chopper held in one state (benches/ota1_noise.sp) and
integrated the noise from 390.6 Hz (fs/65536 at 25.6 MHz) to 100 kHz. A single PSP device in `.noise` was checked
first and gives a clear 1/f spectrum, so the kit's devices do make noise in this analysis.

The noise is referred through a source in series with the OTA's positive input, which gives the OTA's own
differential input noise in its closed-loop setting. Per cycle the integrator moves (Cin + Cdac) times that voltage
against Cin times the input, so the figure at the modulator input is twice the OTA's. In the switched circuit the
input and DAC capacitors load the summing node like a 19.5 kohm resistor, 1/(fs (Cin + Cdac)), and the bench holds the
summing nodes through noiseless resistors of that value. With capacitors alone the summing node floats in a
frozen-phase analysis, and gate and junction leakage noise then integrates on it as a 1/f^2 term that the switched
circuit does not have. That first version of the bench read 2.8 dB worse at tt.

## Results

| corner | density at 1 kHz | density at 100 kHz | in band (390 Hz to 100 kHz) | below the -6 dBFS tone (0.08 V^2) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.51 uV/rtHz | 53 nV/rtHz | 38.2 uV rms | 77.4 dB |
| ss_hot, 1.08 V, 85 C | 0.59 uV/rtHz | 62 nV/rtHz | 43.9 uV rms | 76.2 dB |

Densities are at the modulator input. The spectrum is 1/f over the whole band, and the white floor (about
18 nV/rtHz) adds about 2% of the in-band power.

## What it means for the chopper

The plan estimated 79.6 dB for a 30 um^2 input pair alone. We measure 2 to 3 dB worse, because the sinks, the PMOS
sources and the cascode boosters add their own flicker noise. Enlarging each group four times in area at tt
apportions the in-band power as follows.

| group | share of in-band power at tt |
|---|---|
| input pair (39 um^2) | 49% (80.5 dB below the tone on its own) |
| cascode boosters | 26% |
| NMOS sinks | 22% |
| PMOS sources | 8% |

- The OTA's thermal share is 88 dB below the tone, so unchopped flicker is 11 to 12 dB over its share at both
  corners. The chopper is needed, as planned.
- Every device that contributes sits between the input and output choppers, so chopping at fs/2 moves all of it
  out of the band. What remains in band is the chopper's own residue, which the model carries separately.
