# Clock generator leakage when powered down

## What failed

The whole modulator may draw at most 1 uA powered down, which leaves the clock generator about 0.35 uA. With
enable low and the clock stopped low, at ff, 1.32 V and 85 C (res and cap bcs), the clock generator drew 0.90 uA
from vdd.

## Cause

Powered down, every output sits at a rail and one device of each output driver is off with the full supply across
it. At ff and 85 C a 0.13 um device leaks about 3.4 nA/um (PMOS) and 3.7 nA/um (NMOS). Of the 0.90 uA, the pull-ups
of the outputs that are low while disabled (p1, p2, the delayed phases, the selects, fbp, fbn, chop and strobe,
about 160 um) took 0.54 uA, the pull-downs of the complements 0.08 uA, the internal gates 0.22 uA and gate tunnelling
in the on NMOS 0.05 uA. The figures come from the operating point, which converges at this corner without the
1 Tohm shunt.

## Fix

The output drivers are power gated.

- The pull-ups of every output that is low while disabled share one header (XMhead, 400/0.3 um, 40 fingers of
  10 um). The pull-downs of every complement share one footer (XMfoot, 60/0.13 um). Each output is still held at its
  disabled level by the driver device that is on, which is not gated.
- The internal buses and the predrivers of those drivers sit behind their own small header and footer (20/0.2 um
  PMOS, 10/0.13 um NMOS). On the driver rails their bounce reached the driver gates and cost a few percent of
  edge time.
- Longer L helps only the PMOS. From 0.13 to 0.3 um the PMOS on-current falls by half and its leakage by 8, while the
  NMOS leaks more with longer L. So the header has L = 0.3 um and the footer minimum length.
- The header pull-ups were widened by a quarter (p2 32 um, p1 25 um, p1d and p2d 15 um, the selects 9.5 and
  12.5 um) to win back the header drop. With a 400 um header at L = 0.2 um and the old drivers, p2 rose 24% slower at
  ss_cold.
- Enable now passes sleep (header gate), then wake (footer gate), then enb (logic). Xwake has a low threshold, so
  the logic is released only once the header is nearly on. This adds about 4 ns (tt) and 6 ns (ss_cold) between
  enable and the first phase.

The cell grows from 200 to 208 transistors. Chop stays low and chopb high while disabled, as before.

## Results

Powered-down supply current, average of 2 to 3 us of a transient with enable and clk low:

| corner | before | after |
|---|---|---|
| ff, 1.32 V, 85 C | 0.896 uA | 0.306 uA |

The same figure is obtained with and without `rshunt=1e12`. Of the 0.306 uA, 0.12 uA leaks through the header
stack, 0.04 uA through the footer stack, 0.10 uA through ungated gates and 0.05 uA by gate tunnelling.

benches/clock_generator.sp, before and after:

| corner | non-overlap (ns) | p1d / p2d delay (ns) | strobe delay (ns) | latch margin (ns) | p2 rise (ns) | slowest edge (ns) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.79 / 0.82 | 0.34, 0.35 / 0.34, 0.35 | 2.92 / 2.92 | 16.1 / 16.1 | 0.29 / 0.33 | 0.36 / 0.35 | 276 / 279 |
| ss_cold | 1.24 / 1.27 | 0.47, 0.49 / 0.47, 0.48 | 4.25 / 4.25 | 13.7 / 13.7 | 0.45 / 0.48 | 0.56 / 0.53 | 268 / 271 |
| ss_hot | 1.27 / 1.31 | 0.51, 0.53 / 0.51, 0.53 | 3.80 / 3.80 | 14.7 / 14.8 | 0.49 / 0.54 | 0.61 / 0.58 | 268 / 271 |
| ff_cold | 0.51 / 0.53 | 0.23, 0.24 / 0.23, 0.23 | 2.29 / 2.28 | 16.9 / 16.9 | 0.17 / 0.19 | 0.21 / 0.21 | 280 / 283 |

The non-overlap grows by 0.02 to 0.04 ns because the rising edges are a little slower at mid-supply. The selects
alternate as before, and nothing rises while disabled.

We also toggled enable at every corner, low in the middle of phi2 and high again in the middle of phi1, over 13 clock
cycles. Every pulse on the phases, the selects, the DAC selects, chop, strobe and the complements we probed (p1b, p2db,
e1db, o2db, fbpb) reached 90% of the supply. Because enable is not synchronised, the first phase after enable is shortened when enable rises
inside it, as it was before. At ss_cold that first shortened phi1 is now too short for a strobe, which is harmless
while the sequencer holds the loop in reset.
