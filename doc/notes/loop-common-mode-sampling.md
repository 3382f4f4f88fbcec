# Common mode sampled on the switching edge

## What failed

The first 192-cycle run at tt read cm_error_mv = 24 mV against the 10 mV row, while the integrator outputs sat
within 3 to 5 mV of vcm through the whole of phi2.

## Cause

The measurement sampled the outputs where p2 crosses half the supply. The p2 edge takes about 0.1 ns at tt, and its
feedthrough and the charge that the opening switches inject move both common modes by 20 to 30 mV within it before
the common-mode feedback pulls them back in phi1. Taking the sample at 90% of the supply was no cure, since there
the outputs are already moving and can pass through vcm by chance.

## Fix

lirette/loop_figures.py samples the outputs 0.5 ns before p2 crosses half the supply, ahead of the edge at every
corner. The same run then reads 4.5 mV. The bits are still taken at the crossing, where the latch is settled.
