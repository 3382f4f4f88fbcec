# First integrator layout

integrator1 is drawn by layout/integrator1.py, which places the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim
PCells through KLayout and draws every wire itself with gdstk. `python3 layout/integrator1.py
build/gds/integrator1.gds` writes the GDS. It needs gdstk and klayout from PyPI. scripts/plot_layout.py draws
doc/figures/integrator1_layout.png from it with KLayout's layout view.

![integrator1](../figures/integrator1_layout.png)

The cell is 294 x 487 um. The capacitor array is at the bottom, and the device rows sit above it inside the guard
rings. The rows nearest the array hold the switches and the output chopper, so the summing nodes and outputs reach
the array over the shortest distance.

## Capacitor array

The unit is one 1 pF cap_cmim (25.78 x 25.78 um). Each input and DAC capacitor is one unit, and each 4 pF
integrating capacitor is four. The 14 units form a core of two rows by seven columns, surrounded by one ring of 22
dummy units whose plates are both tied to vss.

| core row | columns 1 to 7 |
|---|---|
| upper | cbn cin cip cin cip cdn can |
| lower | cap cdp cip cin cip cin cbp |

The core is point-symmetric about its centre. cip and cin each have their centroid at the centre, and every
p-side capacitor mirrors its n-side partner (cap and can, cbp and cbn, cdp and cdn). The top plate is the
first node of each capacitor in the netlist, as LVS expects. LVS merges the four units of each integrating
capacitor into one of 2658 um², against 2660 um² for the single 51.58 um square of the schematic.

## Devices and wiring

Every device row has its tie strip under the units and a routing channel above them. Each unit is one PCell with
its source fingers joined below, its drain fingers above and its gates by a contacted poly bar on top. Each of
these bars has one Metal2 stub up to its net's Metal3 track in the channel, and nets that reach several channels
are joined by Metal4 spines. The spines of the array's nets run in the gaps between its columns, and sp, sn,
outp and outn take the two gaps in the middle, each summing node beside the output that its integrating
capacitor already ties it to. Other spines stand at the middle of their net's stubs.

The matched devices are interdigitated:

| devices | units | order |
|---|---|---|
| input pair in1, in2 | 5 x 3 fingers each | ABAB, between the two halves of the tail |
| sinks sink1, sink2 | 5 x 7 fingers each | ABAB |
| PMOS sources top1, top2 | 3 x 6 fingers each | ABA BAB, with both PMOS cascodes in the middle |

The sinks, the input pair and the PMOS sources and cascodes have their drains on the bar below the unit, since
the bar above crosses the gate fingers. The summing nodes, outputs, inner OTA nodes and booster nodes keep a
spare track on each side and twice the spine pitch. The OTA and all switches lie inside a substrate ring tied to
vss, which lies inside an NWell ring tied to vdd. Every port of the .subckt line is labelled on its Metal4 spine
in the top cell. p2d and p2db, which no device of integrator1 uses, get a labelled piece of Metal4 of their own.

## Checks

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 110 devices and 42 ports match |
| extraction (capacitance only) | 3017 fF of wiring |

The planted layout fault (tests/faults/integrator1_array_unit.patch) names one cip unit cin, which gives 3 pF and
5 pF. LVS refuses it.

## Wiring capacitance

Total capacitance of each net's wiring in the extracted netlist, coupling included, against the estimates that
the schematic carried before the layout existed.

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| sp | 60 | 111 |
| sn | 60 | 106 |
| outp | 80 | 193 |
| outn | 80 | 181 |
| g1, g2 (OTA inputs after the chopper) | none | 42, 47 |
| f1, f2 (fold nodes) | none | 72, 79 |
| d1, d2 (OTA outputs before the chopper) | none | 83, 89 |
| bq1, bq2 (booster compensation, 50 fF cap_cmim) | none | 17, 20 |
| gb1, gb2 (cascode gates) | none | 30, 33 |
| tail | none | 116 |
| ctrl (sink gates) | none | 142 |

The summing nodes' wiring is mostly their Metal4 spine from the array up to the switch row (about 210 um) and
their tracks across the array's channels (about 150 um). The outputs also reach the chopper, the reset switch and
the sense capacitors.

## Settling on the extracted netlist

i1_settle (benches/i1_settle.sp) was run at each corner on the extracted netlist of the layout above, with every
other block as its schematic. The schematic figures are from the same cells and bench, with the estimated wire
loads.

| corner | schematic | extracted | limit |
|---|---|---|---|
| tt | 0.00023% | 0.0488% | 0.05% |
| ss_hot | 0.0157% | 0.0858% | 0.05% |
| ss_cold | 0.0092% | 0.0780% | 0.05% |
| ff_cold | 0.0012% | 0.0131% | 0.05% |

The extracted integrator misses the row at ss_hot and ss_cold, and meets it at tt with almost no margin. The bench
then took the start of the step at p2d. Taken from x1 as held before p2 rises, as the bench now does, the same
layout reads 0.056% at tt, 0.103% at ss_hot, 0.093% at ss_cold and 0.014% at ff_cold in the clean-clone sign-off.

## Booster compensation node

### What failed

The first layouts missed i1_settle at tt by a factor of three or more, while the schematic met it. These runs, and
the diagnostic copies below, used the earlier form of the bench, which took the settled value from a second run
at 2.56 MHz. On it the present layout reads 0.116% at tt, 0.188% at ss_cold and 0.0468% at ff_cold.

### Cause

We ran copies of the tt deck with parts of the extracted wiring capacitance removed:

| deck | i1_settle at tt |
|---|---|
| layout 3 as extracted (schematic 0.0465% with the OTAs of that time) | 0.143% |
| the same without the wiring capacitance of every inner ota1 net | 0.0495% |
| without f1, f2 and the booster nodes only | 0.0578% |
| without f1 and f2 only | 0.149% |
| without the booster nodes bq, gb, bm and bs only | 0.0557% |
| without d1, d2, s1 and s2 only | 0.0998% |
| layout 4 as extracted (schematic 0.0063% with the present OTAs) | 0.159% |
| the same without the wiring capacitance of bq1 and bq2 only | 0.0158% |
| layout 5 as extracted | 0.116% |
| the same with each booster capacitor at 4.57 um (31 fF) instead of 5.77 um (50 fF) | 0.0567% |

The booster compensation nodes bq1 and bq2 matter most, and the OTA's outputs before the chopper (d1, d2) less.
The booster capacitor is 50 fF, so 17 to 21 fF of wiring on the same node lowers each booster's unity-gain
frequency by about 30%. The boosted cascode then leaves a slow component in the step, which the schematic never
had.

### Attempts

Each layout at tt on its extracted netlist. The wiring capacitances are those of sp, outp and bq1.

| layout | change | sp, outp, bq1 (fF) | i1_settle |
|---|---|---|---|
| 1 | array above the OTA, every spine left of the rows, 0.6 um track pitch | 145, 244, 160 | 1.18% |
| 2 | array at the bottom with a 2 x 7 core, the array's spines in its column gaps, other spines at the middle of their stubs, 0.9 um tracks and 1.2 um spines | 128, 224, 42 | 0.140% |
| 3 | booster devices, their mirror and their capacitors in neighbouring rows | 129, 221, 20 | 0.143% |
| 4 | switch rows and output chopper next to the array, quiet tracks first in each channel, drains on the lower bar | 111, 193, 21 | 0.159% |
| 5 | each booster in rows of its own between the PMOS cascodes and the booster capacitors | 111, 193, 17 | 0.116% |

The schematic read 0.0465% at tt with the OTAs of layouts 2 and 3, and 0.0063% with those of layouts 4 and 5.
Layout 1 was not compared with a schematic run of its own time.

### Fix

Not fixed. Shorter wiring has taken bq from 160 fF to 17 to 20 fF. What is left is the booster's own bars and
stubs, its capacitor's plate connection and the Metal4 spine across three rows. Removing the wiring capacitance
of bq alone takes layout 4 from 0.159% to 0.016%, and a smaller booster capacitor that keeps the node at about
50 fF recovers half of the loss of layout 5. The rest comes from coupling of bq to f1, bm and bs, which a booster
drawn as one compact cell with its own short wires, and its capacitor over it, would cut further. ota1's booster
capacitors and the booster layout are the next step, and the row stays unmet on the extracted netlist at ss_hot
and ss_cold until then.

### Attempts on the booster capacitor, present bench

Each run is i1_settle on the extracted netlist of layout 5 with the booster capacitors of ota1 (Xcb1, Xcb2) resized
in the schematic and the layout together, with the present OTAs, clock generator and bench.

| attempt | booster capacitor | tt | ss_hot | ss_cold |
|---|---|---|---|---|
| as drawn | 5.77 um, 50 fF | 0.0488% | 0.0858% (x1 short of its final value) | 0.0780% |
| 1 | 4.57 um, 31 fF, so the node is back near 50 fF with its wiring | 0.0419% | 0.2151% | 0.0634% |
| 2 | 6.5 um, 63 fF | not run | 0.0865% (x1 past its final value) | 0.0780% |

The smaller capacitor helps at tt and ss_cold and more than doubles the error at ss_hot, and a larger one changes
ss_cold not at all and only moves ss_hot from falling short to overshooting. So the booster's speed is not what
holds ss_cold, and tuning the capacitor for ss_hot alone would not fix the row. Both attempts were reverted. ota1's
phase margin in its schematic bench stayed met with 31 fF (62.2 degrees at ss_cold, 71.9 at tt). The row stays
unmet on the extracted netlist, at 0.086% at ss_hot and 0.078% at ss_cold.
