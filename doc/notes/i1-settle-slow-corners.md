# First-integrator settling at the slow corners

## What failed

The i1_settle bench (schematic, 25.6 MHz, worst -6 dBFS step ud = +0.5 with v = -1, DAC driven through the
comparator and latch) left 0.237% of the 0.294 V step at ss_hot and 0.128% at ss_cold at the end of phi2,
against 0.05%. It left 0.038% at tt and 0.004% at ff_cold.

## The measurement

The bench read x1 at the p2 half-supply crossing in both the 25.6 MHz run and the 2.56 MHz reference run. p2 falls
from 1.08 V to 0.57 V in under 0.1 ns, and the summing-node switches are already open by the crossing. Their
charge moves x1 by about 0.7 mV within 0.1 ns there, so each run read a different point of that edge. The bench
now reads x1 0.5 ns before the crossing in both runs, as the loop bench does, while p2 is still at the supply.
The window to that point is 17.6 ns at ss_hot and 18.1 ns at tt.

| corner | at the crossing | 0.5 ns before it |
|---|---|---|
| tt | 0.038% | 0.044% |
| ss_cold | 0.128% | 0.030% |
| ss_hot | 0.237% | 0.293% |

## What is left at ss_hot

x1 settles with a time constant of about 1.7 ns up to 10 ns into the window and about 3.8 ns after that, and is
still moving by 0.26 mV/ns when phi2 ends. The step of the reference run starts from the same x1 (4.06 against
4.10 mV), so the difference is settling and not leakage while the sample is held. At 1.2 V and 85 C the error is
still 0.226%, so headroom at 1.08 V is not the main cause. Against tt the closed loop needs to be about a third
faster at ss_hot.

## Attempts

All at ss_hot on the schematic, one change at a time. Attempts 1 and 2 ran on the OTAs before every sink was put
under common-mode control (note "Start-up common mode with mismatch"), attempts 3 and 4 after it.

| attempt | change | error |
|---|---|---|
| 1 | every switch_tg and switch_n twice as wide | 0.254% (against 0.237%, read at the crossing) |
| 2 | output chopper twice as wide | 0.277% (against 0.237%, read at the crossing) |
| 3 | booster tails at 4.5 and 6 uA, booster and follower both at 6 uA, or a 35 fF booster capacitor | 0.289 to 0.298% (against 0.293%) |
| 4 | 2 pF of cap_cmim on each of vbp, vbpc, vbn and vbnc | 0.293 to 0.297% (against 0.293%) |

Wider switches and chopper add capacitance faster than they remove resistance, and the boosters and bias lines do
not set the slow part. The faster boosters also take the ota1 phase margin at ss_cold from 65.1 degrees to between 61.7 and 64.0
degrees. What remains is more transconductance per load capacitance in ota1. A third more current would put
power_fast over 1.5 mW unless the clock generator's current (about 279 uA against its 150 uA share) comes down
first. The row stays in the pending list at 0.293% until that is done.
