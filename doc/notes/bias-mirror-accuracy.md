# Bias currents and the replica

## What failed

- The first vbn replica put 224 uA instead of 175 uA into each fixed sink half. The output common mode then sat
  46 mV below vcm, because the switched-capacitor common-mode feedback has no gain of its own and its error equals
  the shift in gate voltage the controlled sinks need.
- The reference mirror was a simple NMOS pair made 10% narrow to offset its higher drain voltage. Across corners
  it gave 9.1 to 10.9 uA for 10 uA in, and the ota1 slew current fell to 159 uA per side at ss_cold and 164 uA at
  ss_hot, against 175 uA.

## Cause

- The replica sink was one 3 um finger and the OTA sinks used 8.75 um fingers. The PSP threshold depends on finger
  width, here by 23 mV, which at this current density is a 30% current error.
- The NMOS Early voltage at these lengths is only 2 to 3 V, and the mirror output's drain sits 0.2 to 0.5 V above
  the reference diode's.

## Fix

- Every mirrored NMOS in the OTAs is built from the bias block's own finger (3 um sinks, 2.3 um cascodes), so a
  replica and its copies differ only in finger count. The output common-mode error is now under 4 mV.
- The reference is a self-cascode pair (12/0.5 um over 3/2 um, gates tied), and each NMOS copy repeats the pair. The
  copies now track the reference within 2% at every corner, and the slew current at ss_hot is 176 uA per side.
