# Comparator behind the adder

The comparator is a StrongARM latch with a PMOS input pair (8/0.26 um, four fingers per side) and a PMOS tail,
reset while the strobe is low. Its outputs pass through two inverter stages to a NOR SR latch, whose q and qb drive
the DAC selects in the clock generator. The first inverter of each pair switches at about 0.7 vdd, so the common-mode
rise of both StrongARM outputs at the start of a decision does not reach the latch.

We checked it with an adder-like front on each side: 0.5 pF and 0.05 pF cap_cmim capacitors onto the comparator
input node, the node reset to vcmi by a 2/0.13 um NMOS switch during phi2 and released in phi1. The plus-side
0.5 pF plate is stepped in phi1 by 1.1 times the wanted input, which gives the input listed below at the comparator
just before the strobe. The clock generator of the project drives the switch and the strobe. Capacitors are at
cap_wcs and vcmi is taken as vcm/2 (0.27 V).

| corner | input at comparator | decision | delay from strobe (ns) |
|---|---|---|---|
| ss_cold (ss, 1.08 V, -40 C) | +981 uV / -981 uV | right / right | 1.22 / 1.22 |
| ss_cold | +9.8 uV / -9.8 uV | right / right | 1.87 / 1.87 |
| ss_hot (ss, 1.08 V, 85 C) | +982 uV / -982 uV | right / right | 0.99 / 0.99 |
| ss_hot | +9.8 uV / -9.8 uV | right / right | 1.32 / 1.32 |

Each decision in the bench flips the latch, because the input sign alternates every cycle. The kickback on the
adder node is about 17 mV peak to peak (ss_cold), nearly all common mode, and is cleared by the reset in phi2.

## Sensitivity to the plate impedances

In our first version of the bench the minus-side 0.5 pF plate shared its 50 ohm source with both 0.05 pF plates,
while the plus-side plate had a 50 ohm source of its own. The 10 uV decisions then came out wrong in one direction
at both corners, although the input before the strobe read +7.9 uV. The kickback currents through the unequal plate
impedances during the decision were worth more than 8 uV. With equal impedances on both sides the decisions are right.

In the modulator the x2 plates hang on the second integrator's outputs and the feedforward plates on held
samples, so the plate impedances during the strobe should be matched between the sides. The error acts like a small
offset and is shaped by the loop, so it matters only where a decision at the 10 uV level is assumed.
