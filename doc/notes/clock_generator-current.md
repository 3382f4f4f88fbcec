# Clock generator supply current

## What failed

The budget is 150 uA at 25.6 MHz and 40 uA at 6.4 MHz, including the switch drive. The clock generator draws
268 to 280 uA at 25.6 MHz over the corners and 69 uA at 6.4 MHz at tt.

## Cause

The loads alone need more than the budget. Per cycle p1, p1b, p2, p2b and the four delayed lines switch 4.6 pF,
the selects and their complements about 2.2 pF on average (each select pulses every other cycle), the DAC selects
0.6 pF and the chopper lines 0.2 pF. That is 7.6 pF, or 233 uA at 1.2 V and 25.6 MHz. The gates themselves add
about 40 uA.

## Fix

No change in the clock generator can meet the budget with these loads. The options are smaller switch gates where
the settling allows it, dropping complements that drive only the PMOS of a switch that never passes a voltage near
vdd (summing-node switches are plain NMOS), or a larger clock share in the power budget. The 60/0.13 um gates that
the slow corners need (note "Transmission-gate resistance at the slow corners") raise the loads further.
