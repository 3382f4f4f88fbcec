# First-integrator settling at the slow corners

## What failed

The i1_settle bench (schematic, 25.6 MHz, worst -6 dBFS step ud = +0.5 with v = -1, DAC driven through the
comparator and latch) leaves 0.237% of the 0.294 V step at ss_hot and 0.128% at ss_cold at the end of phi2,
against 0.05%. It leaves 0.038% at tt and 0.004% at ff_cold. The window from p2d rising to p2 falling is 18.1 ns
at ss_hot and 18.6 ns at tt.

## What is known of the cause

The same OTA with phi2 held and ideal timing settles the same charge to 0.020% at ss_hot in 18.7 ns, so the miss
comes from what the integrator adds around it: the 60/0.13 um switches in series with the 1 pF plates, the output
chopper's series resistance, the DAC's reference path and the shorter window of the real clock. No run has yet
split these apart.

## Attempts

None yet. The row stands in the pending list with its best figure until the first integrator is closed over the
corners and drawn.
