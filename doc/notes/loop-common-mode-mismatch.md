# Start-up common mode with mismatch

## What failed

In CI the loop at tt and 25.6 MHz with mismatch sample 4 gave a common-mode error of 10.34 mV against 10 mV
(startup_cm_mismatch). Run again by hand, the sample's x1 common mode sat 8.2 mV and x2 10.1 mV above vcm at the
end of phi2, against 3.0 mV and 4.0 mV without mismatch.

## Cause

- Both integrators moved up by about the same 5 to 6 mV, so the error came from what they share. The vbn replica
  in the bias block was one PMOS unit (6/0.5 um) feeding one sink unit (3/1 um). Their threshold mismatch, about
  2.9 mV referred to the sink gates, reaches the output common mode one to one, because the switched-capacitor
  feedback has no gain of its own.
- Half of each OTA's sink current was fixed on vbn and only half was under common-mode control. The common-mode
  loop then had half the transconductance, and the outputs were still settling from the phase-edge steps when
  phi2 ended. This is the 3 to 4 mV seen without mismatch, and why it was smaller at 6.4 MHz.

## Fix

- The vbn replica is eight units on each side (80 uA), so its error referred to the sinks is about 1 mV.
- Every sink of both OTAs is on ctrl, with vbn only as the reset level and the refresh reference.

Runs to cycle 100 of the loop deck with the same seed (schematic, by hand, sampled as the loop bench samples):

| change | tt x1, x2 (mV) | sample 4 x1, x2 (mV) |
|---|---|---|
| none | 3.0, 4.1 | 8.2, 10.1 |
| replica only | 3.0, 4.3 | 5.4, 7.5 |
| replica and ota2 sinks | 3.0, 1.6 | 5.4, 3.6 |
| replica and both OTAs' sinks | 0.8, 0.6 | 1.9, 2.6 |

The sinks were merged into one device a side afterwards, which changes the order of the mismatch draws, so the
committed circuit is judged by the five samples in CI.
