# Power-down current at every pin

## What failed

The powerdown bench counted only the supply's current, 0.72 uA at ff, 1.32 V and 85 C against the row's 1 uA.
Counting every pin of the modulator with the clock stopped (the supply, vcm, both references, both inputs, ibias,
clk, enable and slow, each through its own source or a 0 V ammeter) gives 1.53 uA there, and 1.34 uA at the
ff_hot_low crossing (ff, 1.08 V, 85 C, `signoff sim crossings/crossings.toml powerdown`):

| run | vdd | vcm | ibias | every other pin | sum (powerdown.idd_ua) |
|---|---|---|---|---|---|
| ff, 1.32 V, 85 C (the row's worst) | 0.725 uA | 0.772 uA | 0.027 uA | under 0.005 uA | 1.528 uA |
| tt, 1.2 V, 85 C | 0.145 uA | 0.215 uA | 0.006 uA | under 0.002 uA | 0.367 uA |
| ss, 1.08 V, 85 C | 0.031 uA | 0.048 uA | 0.001 uA | under 0.002 uA | 0.081 uA |
| ff_hot_low crossing | 0.599 uA | 0.707 uA | 0.023 uA | under 0.013 uA | 1.344 uA |
| tt_bcs and tt_wcs crossings (27 C) | 0.022 uA | 0.033 uA | | | 0.056 uA |
| ss_cold_bcs crossing (-40 C) | no operating point | | | | |

These are hand runs of commit 8ae9ddc (`signoff sim signoff/lirette.toml powerdown --corner tt,ss_hot,ss_cold,ff_cold`;
the row's runs are all at 85 C).

## Cause

While enable is low the sequencer holds rst high, and the reset switches of both OTAs tie their outputs to vcm.
A copy of the ff, 85 C deck that fed those eight switches from sources of their own (build/xm/pdd) put 0.686 uA
into ota1's and 0.088 uA into ota2's, which is the whole vcm current. In ota1 the outputs reach the cascode drains
d1 and d2 (0.66 V) through the output chopper, which stands with chop low and chopb high. The NMOS cascodes' gates
(the boosters' outputs gb1 and gb2) sit at 3 mV and the fold nodes f1 and f2 at 12 mV, so the leak is the
subthreshold current of the two 41.4 um NMOS cascodes (L 0.26 um) with 0.65 V across them, on top of the off sinks.

## Fix

Not built. The leak stops only where the held outputs no longer see the NMOS cascodes with 0.65 V across them: the
outputs held to a rail rather than to vcm while enable is low, or the cascodes' gates or the fold nodes clamped in
power-down. Each is a change of the OTAs' or the sequencer's topology, which waits for its review; a longer cascode
would cut the leak at the cost of ota1's phase margin, which is already under its aim (ota1-pm-aim). The row stands
in the pending list with its figure. The -40 C operating point (crossing-powerdown-cold) is open as before.

## Nodes that float in power-down

At -40 C (the ss_cold_bcs crossing) the bench finds no operating point. Copies of that deck (build/xm/fl) solved
the operating point alone with a shunt from every node to ground: it converges with 100 Gohm and 10 Gohm, and fails
with 1 Tohm. A node whose voltage follows the shunt is held by nothing else. Between the 10 and 100 Gohm solutions,
91 of the 3497 nodes move by more than 10 mV, the largest by 0.1 to 0.54 V:

| nodes | block | with 100 Gohm, with 10 Gohm |
|---|---|---|
| vddo, vddp (gated supplies) | clock generator | 0.85 and 0.31 V, 0.33 and 0.07 V |
| s1, s2 (between the PMOS sources and cascodes, both off) | ota1, ota2 | 0.64 and 0.19 V, 0.38 and 0.09 V |
| yp4, yp2, yp5, ypc | bias | 0.07 to 0.54 V, 0.01 to 0.14 V |
| lap, lan, lbp, lbn, ldp, ldn (left plates of the input and DAC capacitors, every switch off) | integrator1 | 0.31 to 0.34 V, 0.07 V |
| lap, lan, lbp, lbn, lxp, lxn; lcp, lcn | adder; integrator2 | 0.15 V, 0.03 V |
| tail | comparator | 0.13 V, 0.02 V |

These are the nodes that a hold in power-down must reach: the plates through their switches (a clock state in
power-down that closes them to vcm or vcmi), and the gated supplies and mirror nodes through a pull to a rail. Each
is a change of a block's topology or of the clock generator's power-down state, which waits for its review. The
crossing stays open in the pending list (crossing-powerdown-cold).

## Change planned for its review

Not built. The change below touches the sequencer, both OTAs, the clock generator's disabled state and the first
integrator's drawing, and each part is a change of topology that is built only after a fresh review of this plan.
No helper for that review could be started in the sessions that wrote it, so the row and the crossing stay open.

- The OTAs' vcm reset gates (Xr3 and Xr4) take a reset that is high only while enable is high and the sequencer's
  count runs. Every other reset switch keeps rst, so the summing nodes, ctrl, cmfb and the second integrator's d2
  plates are still tied to vcmi or vbn, which the bias block pulls to ground through its resistors and pull-downs
  while disabled.
- While enable is low each OTA's outputs are held at vss by a small NMOS switch driven from the bias block's
  disabled state. With the outputs at vss the NMOS cascodes see no voltage, and the leak moves to the off PMOS
  stacks (a hand estimate in the design review, row 21: about 60 nA more from vdd, vcm down to about 30 nA).
- The clock generator's disabled state has p2, p2d, o1, o1d, o2 and o2d high and every other phase low, with v
  cleared as now, so fbn follows p2d high and fbp stays low. Worked through the cells as they stand, every capacitor plate then has
  a closed switch to a driven net, and no plate has two switches to different nets:

| block | plate | closed switch and net |
|---|---|---|
| integrator1 | lap, lan | o2d to vcm |
| integrator1 | rap, ran | o2 to the summing node, which rst ties to vcmi |
| integrator1 | lbp, lbn | o1d to vinn and vinp |
| integrator1 | rbp, rbn | o1 to vcmi |
| integrator1 | ldp, ldn | fbnb to vrefp, fbn to vrefn |
| integrator1 | rdp, rdn | p2 to the summing node |
| integrator1 | integrating capacitors | summing node and the held output |
| ota1, ota2 | ap, an, bp, bn | p2 to the held output and to cmfb, which rst ties to vbn |
| integrator2 | lcp, lcn | p2d to vcm |
| integrator2 | rcp, rcn | p2 to the summing node |
| integrator2 | rdp, rdn | rst to vcmi, and p2 to the summing node on the same net |
| adder | lxp, lxn | p2 to vcm |
| adder | qp, qn and rap, ran | p2 to vcmi, o1 to qp and qn |
| adder | lap, lan | o1d to vcm |
| adder | lbp, lbn, rbp, rbn | o1d to vinn and vinp, o1 to vcmi |

A diagnostic copy of the powerdown deck of the clean-clone CI of commit 6cf9d47 (build/diag/pd) tried the static
state alone: the vcm reset gates off, 1 um NMOS holds from each OTA output to vss, and the loop's clock nets held
at the levels above by sources, while the clock generator kept its own outputs at today's disabled levels on nets
of their own, so its leakage is today's. The currents of those sources are not counted.

| copy | vdd | vcm | every pin | operating point |
|---|---|---|---|---|
| as run, ff, 1.32 V, 85 C | 0.725 uA | 0.772 uA | 1.528 uA | dynamic gmin stepping |
| planned state, 24 um and 12 um reset gates | 0.752 uA | 0.272 uA | 1.071 uA | source stepping, after both gmin methods failed |
| planned state, reset gates back at 2 um | 0.751 uA | 0.104 uA | 0.901 uA | source stepping, after both gmin methods failed |
| as run, ss_cold_bcs crossing (-40 C) | | | | none |
| planned state, ss_cold_bcs crossing, either width | 0.0013 uA | under 0.00001 uA | 0.0016 uA | dynamic gmin stepping |

The same copies with a 0 V ammeter in each block's supply split the current from vdd at ff, 1.32 V and 85 C:

| block | as run | planned state |
|---|---|---|
| clock generator | 0.268 uA | 0.258 uA |
| sequencer (standard cells) | 0.212 uA | 0.237 uA |
| integrator1 with ota1 | 0.094 uA | 0.102 uA |
| comparator | 0.052 uA | 0.052 uA |
| bias | 0.036 uA | 0.037 uA |
| integrator2 with ota2 | 0.021 uA | 0.023 uA |
| reset and output inverters | 0.030 uA | 0.030 uA |
| adder | under 0.001 uA | under 0.001 uA |

So the planned state gives an operating point at -40 C, but it does not reach the row's 1 uA with margin on its
own. With the outputs at vss the widened reset gates (note "Integrator outputs during the reset") hold 0.66 V
across their off NMOS and leak 0.27 uA into vcm, about 0.17 uA more than 2 um gates. The plan therefore needs the
reset gates' leakage cut as well (longer or stacked devices, or narrow gates with the common-mode feedback running
through the reset), and the 0.75 uA from vdd cut by a fifth or more. The clock generator and the sequencer's standard
cells take two thirds of it, and the sequencer, whose state the enable pin clears anyway, has no power gating at
all.

The cases that the review must still work through are the clock generator's header and footer, whose outputs that
are high while disabled change, the even and odd flags that o1 and o2 now depend on, the first phase after enable
from this state, and the stack nodes (s1, s2, the bias mirror nodes, the comparator's tail), which are left between
off devices because a hold to a rail there adds leakage.
