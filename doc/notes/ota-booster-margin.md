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
