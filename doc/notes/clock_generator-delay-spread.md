# Delayed phases and non-overlap over corners

## What failed

The delayed phases are meant to fall 0.3 to 0.5 ns after p1 and p2, and the non-overlap is meant to be about 0.8 ns
at every corner. Both are made of gate delays, which spread by a factor of about 2.3 from ff_cold to ss_hot.

| corner | p1d after p1 (ns) | p2d after p2 (ns) | non-overlap p1/p2 (ns) | p1d or p2d to the next phase (ns) |
|---|---|---|---|---|
| tt | 0.34 | 0.35 | 0.79 | 0.45 |
| ss_cold | 0.47 | 0.49 | 1.24 | 0.77 |
| ss_hot | 0.51 | 0.53 | 1.27 | 0.76 |
| ff_cold | 0.23 | 0.24 | 0.51 | 0.28 |

## What we tried

We replaced the two slow inverters of each delay with an rppd and MIM delay (5 and 10 kohm with 30 fF). The
spread fell only to a factor of about 2.1 (0.28 ns at ff_cold, 0.60 ns at ss_cold), because the inverters that
drive and sense the RC still scale with the process, and rppd rises at low temperature. The gate version was kept.

## Status

The gate delays track the edge times at the loads (0.17 ns at ff_cold, 0.5 to 0.6 ns at the slow corners), and
bottom-plate sampling needs that delay to exceed the fall time of p1. So p1d being late at the slow corners is
harmless. The ff_cold delay of 0.23 ns is longer than the 0.19 ns fall time of p1 there. Each phase waits for the
other's delayed output at its load, so the delayed phases never overlap the next phase at any corner. A delay that
tracks neither process nor temperature would need a bias current from the bias block, which we did not add.
