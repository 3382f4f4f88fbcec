# Transmission-gate resistance at the slow corners

Every switch that returns a plate to a voltage near vcm is a transmission gate, NMOS and PMOS of equal width at
0.13 um, gates at the rails. We swept the signal from 0.1 to 1.0 V with 1 mV across the gate (benches/tgate_sweep.sp).

## Finger width

At ss_cold both devices sit near threshold at mid-supply, and the PSP model gives the threshold a strong
dependence on finger width. A 40 um NMOS has 0.53 kohm at 0.54 V as one finger and 3.6 kohm as sixteen. A 40 um PMOS
has 12 kohm at 0.54 V with four or more fingers and is almost off as one or two fingers. We therefore draw the NMOS
with 20 um fingers and the PMOS with 10 um fingers.

The plan's figure of 4.6 kohm at 0.54 V for a 10/0.13 um gate is reproduced with single-finger devices. The
maximum of that gate lies near 0.6 V, at 7.5 kohm, which gives a tau of 8 ns with 1 pF and the 500 ohm source.

## Results

| size per device (fingers n/p) | corner | R at 0.3 V | R at 0.54 V | R at 0.6 V | maximum | tau, 1 pF and 500 ohm |
|---|---|---|---|---|---|---|
| 10/0.13 (1/1) | ss_cold | 0.21 k | 4.6 k | 6.0 k | 7.5 k | 8.0 ns |
| 40/0.13 (2/4) | tt | 25 | 69 | 97 | 144 | 0.64 ns |
| 40/0.13 (2/4) | ss_cold | 46 | 741 | 1.32 k | 1.42 k | 1.92 ns |
| 40/0.13 (2/4) | ss_hot | 44 | 243 | 351 | 356 | 0.86 ns |
| 60/0.13 (3/6) | tt | 17 | 46 | 65 | 96 | 0.60 ns |
| 60/0.13 (3/6) | ss_cold | 30 | 494 | 878 | 944 | 1.44 ns |
| 60/0.13 (3/6) | ss_hot | 29 | 162 | 234 | 237 | 0.74 ns |

Resistances are in ohms unless marked k. The maximum lies between 0.55 and 0.7 V at every corner.

The 40/0.13 um gate of the plan misses tau of 1.5 ns at ss_cold by about a third. We chose 60/0.13 um per device
(NMOS 3 x 20 um, PMOS 6 x 10 um) for the 1 pF paths, which gives 1.44 ns. Each device adds roughly 0.1 pF of gate
capacitance to its phase line, so the clock generator loads should be checked against the final switch list.
