# Operating point of the OTA benches

## What failed

At ss_cold with `reltol=1e-4` the operating point of the ota1 integrator bench failed gmin and source stepping.
ngspice then fell back to a transient operating point without saying so in the figures, and the transient step
started from a state with the summing nodes at 0.49 V and the outputs at 0.73 V. That run reported 22% settling
error.

## Cause

In phi2 the c2 capacitor's x1-side plate is disconnected from the output, so it floats between the capacitor and an
off transmission gate. Only junction leakage defined its voltage, which at -40 C is far below a picoampere. The
bias block and the OTA alone converged.

## Fix

The bench ties the c2 plates to vcm through 1 Gohm, which changes no AC figure. Separately, we found that the
1e12 H DC-path inductors make transient runs fail with "timestep too small". Transient hand runs use 1e3 H,
which is still an open circuit over a 60 ns run.
