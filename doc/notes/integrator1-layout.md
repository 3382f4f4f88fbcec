# First integrator layout

integrator1 is drawn by layout/integrator1.py, which places the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim
PCells through KLayout and draws every wire itself with gdstk. `python3 layout/integrator1.py
build/gds/integrator1.gds` writes the GDS. It needs gdstk and klayout from PyPI. scripts/plot_layout.py draws
doc/figures/integrator1_layout.png from it with KLayout's layout view.

![integrator1](../figures/integrator1_layout.png)

The cell is 294 x 541 um (redrawn with fewer fingers, section "Fewer, wider fingers"). The capacitor array is at the bottom, and the device rows sit above it inside the guard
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

The switch row's NMOS have 20 um fingers, whose upper ends would lie 21.24 um from the strip under them, past the
20 um in which the kit's latch-up rule LU.b wants every part of an NMOS active area to have a substrate tie. That
row alone has a second substrate tie strip above its gate bars, under the channel's Metal3, so that the row and its
wiring keep their places; its stub lands on the lower strip's stub at the row's left end. layout/common.py draws
such a strip for any NMOS row whose units reach past 20 um, and stops with an error for a PMOS row that would
(LU.a), since it draws no well tie above a row.

The matched devices are interdigitated:

| devices | units | order |
|---|---|---|
| input pair in1, in2 | 4 x 3 fingers of 12.5 um each | ABAB, between the two halves of the tail |
| sinks sink1, sink2 | 3 x 3 fingers of 12 um each | ABAB |
| PMOS sources top1, top2 | 3 x 3 fingers of 12.75 um each | ABA BAB, with both PMOS cascodes in the middle |

The sinks, the input pair and the PMOS sources and cascodes have their drains on the bar below the unit, since
the bar above crosses the gate fingers. The summing nodes, outputs, inner OTA nodes, booster nodes and the
common-mode feedback's held nodes keep a spare track on each side and twice the spine pitch. The OTA and all switches lie inside a substrate ring tied to
vss, which lies inside an NWell ring tied to vdd. Every port of the .subckt line is labelled on its Metal4 spine
in the top cell. p2d and p2db, which no device of integrator1 uses, get a labelled piece of Metal4 of their own.

## Checks

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 110 devices (after netgen merges parallel fingers and capacitor units) and 42 ports match |
| extraction (capacitance only) | 3289 fF of wiring, 299 transistor fingers |
| latch-up reach, LU.a and LU.b read as every part of an active area within 20 um of a tie | at most 13.24 um from NMOS active to a substrate tie, 13.99 um from PMOS active to a well tie |

The first three rows come from `signoff run signoff/integrator1.toml --only drc,lvs,pex` on the present drawing.
The sign-off's DRC does not judge the last row's reading of the rule, so that row is a hand run outside CI: a
KLayout script under build/ grew the ties (Activ with pSD outside NWell, and Activ without pSD inside it) until no
part of the other active areas was left uncovered. The first drawing had 3211 fF and 450 fingers.

The upper tie strip adds 7.2 fF of wiring: to vss, from under 0.5 fF on each clock, reset and common-mode line
whose Metal2 stubs cross it and under 0.2 fF on every other net. i1_settle at ss_hot on the merged netlist
(`signoff sim signoff/lirette.toml i1_settle --corner ss_hot`) reads 0.0410% with the strip and 0.0409% without it.

The planted layout fault (tests/faults/integrator1_array_unit.patch) names one cip unit cin, which gives 3 pF and
5 pF. LVS refuses it.

## Wiring capacitance

Total capacitance of each net's wiring in the extracted netlist of the first drawing, coupling included, against
the estimates that the schematic carried before the layout existed. The redrawn cell (fewer fingers) reads within
4 fF of these on every net of the table but f1 and f2 (66 and 71 fF), the tail (103 fF) and ctrl (82 fF), whose
device rows are now shorter.

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| sp | 60 | 139 |
| sn | 60 | 134 |
| outp | 80 | 220 |
| outn | 80 | 205 |
| g1, g2 (OTA inputs after the chopper) | none | 49, 53 |
| f1, f2 (fold nodes) | none | 74, 81 |
| d1, d2 (OTA outputs before the chopper) | none | 98, 103 |
| bq1, bq2 (booster compensation, 50 fF cap_cmim) | none | 17, 20 |
| gb1, gb2 (cascode gates) | none | 30, 33 |
| tail | none | 116 |
| ctrl (sink gates) | none | 122 |
| cmfb (sense capacitors' common plate) | none | 59 |
| ap, an (refresh capacitors' output-side plates) | none | 40, 33 |
| bp, bn (refresh capacitors' cmfb-side plates) | none | 30, 28 |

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

The extracted integrator missed the row at ss_hot and ss_cold, and met it at tt with almost no margin. The bench
then took the start of the step at p2d. Taken from x1 as held before p2 rises, as the bench now does, the same
layout read 0.056% at tt, 0.103% at ss_hot, 0.093% at ss_cold and 0.014% at ff_cold in the clean-clone sign-off.

With the third attempt below (ota1's booster followers at 6 uA, its output-side phi2 refresh switches at 4 um and
the common-mode feedback's nets quiet in the layout), `signoff run signoff/integrator1.toml` (SIGNOFF PASS, with
three crossings as corners of its own) and `signoff sim signoff/lirette.toml i1_settle --schematic` read:

| corner | schematic | extracted | limit |
|---|---|---|---|
| tt | 0.0015% | 0.0120% | 0.05% |
| ss_hot | 0.0188% | 0.0234% | 0.05% |
| ss_cold | 0.0024% | 0.0155% | 0.05% |
| ff_cold | 0.0015% | 0.0026% | 0.05% |
| ff_hot_low (crossing) | not run | 0.0001% | 0.05% |
| ss_cold_bcs (crossing) | not run | 0.0040% | 0.05% |
| tt_wcs (crossing) | not run | 0.0090% | 0.05% |

The fourth crossing, tt_bcs, was run only on the layout of the first version of this fix (all six phi2 switches
at 4 um, no quiet common-mode nets), where it read 0.0091%.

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

### Fix of the first two attempts

Not fixed by them. Shorter wiring has taken bq from 160 fF to 17 to 20 fF. What is left is the booster's own bars and
stubs, its capacitor's plate connection and the Metal4 spine across three rows. Removing the wiring capacitance
of bq alone takes layout 4 from 0.159% to 0.016%, and a smaller booster capacitor that keeps the node at about
50 fF recovers half of the loss of layout 5. The rest comes from coupling of bq to f1, bm and bs, which a booster
drawn as one compact cell with its own short wires, and its capacitor over it, would cut further. The booster capacitor
was tried next (below), and the third attempt found the remaining causes.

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

## Third attempt: common-mode refresh switches and booster followers

### Cause

Copies of the extracted i1_settle deck of layout 5, each with the wiring capacitance of some of ota1's inner nets
removed (every wiring capacitor that touches them, coupling included), run outside the product:

| wiring removed | tt | ss_hot | ss_cold |
|---|---|---|---|
| none, as extracted | 0.0556% | 0.1034% | 0.0935% |
| all of the integrator | | | 0.0079% |
| every inner ota1 net | 0.0011% | 0.0209% | 0.0123% |
| common-mode feedback: ctrl, cmfb, ap, an, bp, bn | 0.0547% | 0.0599% | 0.0246% |
| refresh capacitor plates ap, an, bp, bn | | | 0.0288% |
| ctrl and cmfb | | | 0.0563% |
| boosters: bq, gb, bm, bs, and the cascode sources s1, s2 | 0.0014% | 0.0557% | 0.0875% |
| bq1, bq2 | 0.0243% | | 0.0817% |
| gb1, gb2 | 0.0116% | | |
| bm1, bm2, bs1, bs2 | 0.0127% | | |
| s1, s2 | 0.0551% | | |
| d1, d2 | 0.0370% | | 0.0850% |
| f1, f2 | 0.0540% | | 0.0930% |
| g1, g2 (and tail at tt) | 0.0588% | | 0.0923% |

Two mechanisms, each shown by the nodes that are still moving at the reading point:

- Common-mode feedback, worst at ss_cold. In phi2 each 50 fF refresh capacitor sits between an output and cmfb
  through two 1 um switches. Its plates carry 38 to 57 fF of wiring, much of it coupling to the p1 and p2 lines
  (about 7 fF each). At ss_cold the plates bp and bn were still 6 mV apart at the reading point and x1 was still
  moving by 0.34 mV in the last 2 ns; both had settled 10 ns later. The slow plates hand charge to the outputs
  late. With the wiring kept and the six phi2 switches of the refresh branch at 4 um, the ss_cold copy reads
  0.0188% (0.0567% at tt and 0.0829% at ss_hot, where it is not the main cause).
- Booster stability, worst at tt. The wiring on the cascode gates gb (30 fF on top of the cascodes' gates), on the
  compensation node bq and on the booster's mirror and tail nodes lowers the booster loop's phase margin. Removing
  any one of them brings tt to 0.012 to 0.024%. x1 then rings: with the phi2 switches fixed, its error at tt
  swings from +0.24% to -0.18% in the last 7 ns, a period of about 10 ns. The gate node gb is driven by a 3 uA PMOS
  follower, whose output pole sits near the booster's unity gain.

### Attempts, all with the phi2 refresh switches at 4 um

Each on the extracted netlist of layout 5 with the devices changed in the copy, error of x1 at the reading point.
The figures in brackets are read from the saved waveform against the settled value at the end of the run.

| variant | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| switches only | 0.0567% | 0.0829% | 0.0188% | |
| followers at 6 uA | 0.0128% | 0.0242% | 0.0048% | 0.0011% |
| followers at 9 uA | (0.004%) | (0.051%) | | |
| followers at 6 uA, booster capacitor 40 fF | (0.008%) | (0.053%) | | |
| booster tails at 6 uA, booster capacitor 100 fF | 0.0316% | 0.0017% | 0.0093% | |
| both of the above | 0.0036% | 0.0745% | | |
| booster capacitor 63 fF | 0.0671% | 0.1150% | | |

The error of x1 against its settled value over the last 7 ns, in steps of 1 ns, the last column at the reading
point:

| deck | -6 ns | -5 | -4 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|
| schematic, tt | -0.091 | -0.056 | -0.030 | -0.013 | -0.004 | -0.000 | +0.001 |
| switches only, tt | +0.028 | -0.120 | -0.183 | -0.183 | -0.146 | -0.099 | -0.057 |
| followers at 6 uA, tt | +0.043 | +0.008 | -0.016 | -0.025 | -0.024 | -0.019 | -0.013 |
| schematic, ss_hot | -0.300 | -0.160 | -0.094 | -0.059 | -0.038 | -0.024 | -0.014 |
| switches only, ss_hot | +0.098 | +0.246 | +0.214 | +0.120 | +0.024 | -0.046 | -0.084 |
| followers at 6 uA, ss_hot | -0.352 | -0.067 | +0.042 | +0.067 | +0.058 | +0.040 | +0.024 |

The 6 uA followers take the ringing at tt from 0.18% to 0.025% peak, and at ss_hot leave a tail of 0.067% peak that
decays to 0.024% at the reading point. A faster follower (9 uA) or a smaller booster capacitor speeds the booster
past the main loop and makes ss_hot worse again, and a slower booster (tails and capacitor doubled) trades tt for
ss_hot. The 6 uA followers are the one variant that meets the row at every corner with at least twice the margin.

### Fix

- ota1's booster followers at 6 uA (Xsi1, Xsi2 at 3.6 um), 6 uA more from the supply in all.
- ota1's phi2 refresh switches on the output side (the transmission gates Xs3an, Xs3ap, Xs4an, Xs4ap) at 4 um
  instead of 1 um, in the schematic and the layout. The clock generator's bench loads p2 and p2b with the added
  width. The phi2 switches on the cmfb side (Xs3b, Xs4b) were at 4 um too at first, and are back at 1 um for the
  common mode in the loop (next section). The phi1 switches stay at 1 um, since the refresh charge they set is not
  on the settling path.
- The common-mode feedback's held nodes (cmfb, ctrl, ap, an, bp, bn) are quiet nets in the layout, with a spare
  track on each side (next section).

With the cmfb-side switches back at 1 um and the other two changes, the copies of the extracted deck of layout 5
read 0.0113% at tt, 0.0254% at ss_hot and 0.0168% at ss_cold. The final figures, on the layout as now drawn, are in
the section "Settling on the extracted netlist" above.

## Common mode in the loop

### What failed

With the extracted integrator in the loop bench, x1's output common mode at the end of phi2 stood 9.2 mV from its
target at tt with the layout and OTA of the clean-clone sign-off, against 1.5 mV with the schematic, and it
alternated from cycle to cycle by about 8 mV. With all six phi2 refresh switches at 4 um it read 20.4 mV at tt,
22.7 mV at ss_hot, 15.1 mV at ff_cold and 19.2 mV on mismatch sample 1 (startup_cm, at most 10 mV). The schematic
with those switches read 42.0 mV at tt.

### Cause

Charge left on the cmfb node. That node floats between the sense capacitors (150 fF each), the sink gates and the
refresh capacitors. A charge q placed on it every cycle, such as the channel charge that the cmfb-side switch Xs3b
injects as it opens, is only removed by the refresh capacitors (50 fF each), so the output common mode settles
q / 100 fF away from its target: about 1.5 fC and 15 to 27 mV for two 4 um NMOS switches. A charge that changes
sign every cycle, from a line that toggles every cycle, moves the common mode by q / 300 fF through the sense
capacitors instead. In the drawn layout the chopper line chopb ran beside the cmfb track (2.56 fF, and chop only
0.08 fF), and e1 beside ctrl and cmfb (1.3 fF each).

Copies of the loop bench of mismatch sample 1 at tt, run over 72 cycles, with the layout of the clean-clone
sign-off and ota1's phi2 refresh switches at 4 um, give x1's common mode over the last eight cycles:

| copy | x1 common mode (mV) |
|---|---|
| as extracted | -17.4, -9.5, -19.1, -10.0, -16.8, -9.2, -19.0, -9.8 |
| without the wiring of cmfb, ctrl, ap, an, bp and bn | -26.7 to -27.5 |
| without only their coupling to clock lines | -30.6 to -33.6 |
| without the wiring of every inner ota1 net | -26.7 to -27.4 |
| all six phi2 switches at 2 um | -0.9 to +9.0, alternating |
| refresh capacitors at 150 fF | -1.3 to -9.3, alternating |
| a 4 um dummy NMOS on cmfb clocked by p2b | -6.1 to -16.0, alternating |
| cmfb-side switches at 1 um, output side at 4 um (trtol 20) | +9.9 to +19.8, alternating |

Without the clock coupling the alternation goes, and what is left is the switches' charge (-27 mV at 4 um). The
coupling of the layout offsets part of it and adds the alternation. x2's common mode stays at 5 to 6 mV in every
copy.

### Fix

- The cmfb-side phi2 switches back at 1 um, so that their charge is a quarter.
- cmfb, ctrl, ap, an, bp and bn are quiet nets in layout/integrator1.py: each keeps a spare track on each side in
  its channel and twice the spine pitch. chopb to cmfb falls from 2.56 fF to 0.23 fF, and e1 to ctrl and cmfb below
  0.1 fF. What is left is p1 and p2 on bp and bn (4.2 to 4.8 fF), from the switches' own gate tracks.

The loop bench with the extracted integrator then reads startup_cm 5.5 mV at tt and 2.6 mV at ss_hot, both at
25.6 MHz (hand runs of `signoff sim signoff/lirette.toml loop`).

### All loop rows with the extracted integrator

The clean-clone run of commit 093a354 ran every loop run of signoff/lirette.toml with the extracted integrator:

| run | startup_cm (mV) | swing ratio | DC error (% FS) | power (mW) |
|---|---|---|---|---|
| tt, 25.6 MHz, +0.5 FS | 5.51 | 0.813 | 0 | 1.399 |
| tt, 25.6 MHz, -0.5 FS | 5.50 | 0.718 | 0.244 | 1.399 |
| tt, 25.6 MHz, 0 FS | 4.39 | 0.577 | 0 | 1.399 |
| tt, 6.4 MHz | 7.24 | 0.822 | 0 | 0.367 |
| ss_hot, 25.6 MHz | 2.60 | 0.818 | 0.122 | 1.198 |
| ss_hot, 6.4 MHz | 5.04 | 0.744 | 0 | 0.318 |
| ss_cold, 25.6 MHz | no value: stalled once, past the bench's 30 minutes | | | |
| ss_cold, 6.4 MHz | 5.97 | 0.818 | 0 | 0.318 |
| ff_cold, 25.6 MHz | 8.79 | 0.744 | 0.122 | 1.623 |
| ff_cold, 6.4 MHz | **10.25** | 0.723 | 0 | 0.424 |
| tt, 25.6 MHz, mismatch samples 1 to 5 | 6.20, 7.08, 3.23, 5.51, 7.41 | 0.55 to 0.85 | 0 to 0.122 | 1.363 to 1.439 |

The run took 2480 s and 279 core-minutes, against the 40 minutes and 200 core-minutes that CI may take, so CI's
loop bench runs the integrator's schematic again (note "Time step of the loop bench", section "Extracted first
integrator in the loop"), and the extracted case stays open in signoff/pending.

startup_cm misses at ff_cold and 6.4 MHz: x1's common mode stands 6.9 to 10.3 mV above its target from cycle 64,
with an alternation of about 3 mV left, and x2's at 2.8 to 3.3 mV. This is the first recorded attempt on that row
with the extracted integrator. The charge on cmfb that is left comes mostly from p1 and p2 on the refresh capacitors'
plates (4.2 to 4.8 fF), and larger refresh capacitors divide it down. A copy of that run's deck with 100 fF refresh
capacitors (cs1, cs2 at 8.16 um, in the extracted netlist only), run over 104 cycles, gives x1's common mode over
cycles 96 to 103 as 5.84, 4.75, 4.16, 5.37, 5.90, 4.79, 6.53 and 3.73 mV, against 9.24, 8.07, 7.28, 8.62, 9.37,
8.18, 10.24 and 7.05 mV in the run itself. Copies of the extracted i1_settle deck of commit fb9d659 with the
same 100 fF refresh capacitors read 0.0122% at tt and 0.0100% at ss_hot, but 0.115% at ss_cold, where the larger capacitors behind
the 1 um cmfb-side switches are again the slow branch found in the section "Third attempt"; ota1's common-mode margin at ss_cold
falls from 94.3 to 89.2 degrees. Larger refresh capacitors alone are therefore no fix: they need faster cmfb-side
switches, whose charge is what they were meant to divide down. A cmfb-side switch whose channel charge is
cancelled, with larger refresh capacitors, was tried next.

### Second attempt on startup_cm with the extracted integrator: a dummy on cmfb

Copies first, on the extracted netlist of commit fb9d659, with 100 fF refresh capacitors, the two cmfb-side phi2
switches at the width given, and an NMOS dummy of the width given with drain and source on cmfb and its gate on p2b:

| copy | i1_settle tt | ss_hot | ss_cold | x1 common mode at ff_cold, 6.4 MHz, cycles 96 to 103 |
|---|---|---|---|---|
| switches 2 um, dummy 2 um | 0.0124% | 0.0210% | 0.0134% | -0.1 to +2.7 mV |
| switches 4 um, dummy 4 um | 0.0123% | 0.0221% | 0.0068% | -6.7 to -3.9 mV |

The first was then drawn (ota1's Xcs1 and Xcs2 at 8.16 um, Xs3b and Xs4b at 2 um, a dummy Xdm of 2 um on p2b, the
dummy placed beside Xs4b), and run by hand: DRC and LVS clean, and `signoff run signoff/integrator1.toml` passed
with i1_settle 0.0119% at tt, 0.0217% at ss_hot, 0.0132% at ss_cold, 0.0029% at ff_cold and 0.0022 to 0.0084% at
the three crossings. ota1's common-mode margin fell to 88.7 degrees at ss_cold. With the extracted integrator in
the loop, ff_cold at 6.4 MHz read startup_cm 7.0 mV (x1 4.7 to 6.9 mV, x2 6.5 to 7.0 mV), against 10.25 mV before.
But the schematic loop at tt, 25.6 MHz, read 8.7 mV, where x1's common mode stood at -8.0 to -8.7 mV against -2.9
to -3.7 mV with the present circuit. The change moves x1's common mode down by about 5 to 7 mV on the schematic and
on the drawn layout alike: it offsets the layout's upward shift instead of removing the charge that causes it, and
it would take the schematic loop, which CI runs, close to the limit. It was reverted, and the row stays open after
two recorded attempts.


### Third attempt on startup_cm with the extracted integrator: gate stubs away from the held nodes

A dump of the drawn switch row shows where the clock coupling on the held nodes comes from. In the NMOS switch row
the channel tracks of p1 and p2 lie about 50 um above the devices and the tracks of ap, an, bp, bn and cmfb about
20 um above them, so the Metal2 gate stubs of the common-mode switches run about 29 um beside the stubs of the held
nodes at 0.6 um pitch. Each pair couples 4 to 5 fF, and the clock lines reach bp with 9.4 fF, bn with 8.5 fF, ap
with 11.5 fF, an with 10.3 fF and cmfb with 2.5 fF.

Copies of the extracted loop deck at ff_cold and 6.4 MHz, run over 104 cycles, give x1's common mode over cycles 96
to 103:

| copy | x1 common mode (mV) |
|---|---|
| as extracted (the whole 144-cycle run reads startup_cm 10.51 mV) | +7.3 to +10.5 |
| clock coupling to bp and bn removed | +5.9 to +9.2 |
| clock coupling to bp, bn, ap, an, cmfb and ctrl removed | +3.4 to +6.6 |

x2's common mode stays at 2.6 to 3.8 mV. Without the coupling, x1 would meet the row with about 3 mV to spare.

layout/integrator1.py was then changed so that every switch unit orders its stubs (source, drain, gate) to keep
the gate stub away from the held node's stub, with a grounded Metal2 shield between them where the order alone
cannot. DRC and LVS were clean, the clock coupling on each held node fell below 0.3 fF, and
`signoff run signoff/integrator1.toml` passed with i1_settle 0.0118% at tt, 0.0228% at ss_hot, 0.0140% at ss_cold,
0.0027% at ff_cold and 0.0009 to 0.0085% at the three crossings. With that integrator in the loop at ff_cold and
6.4 MHz, startup_cm rose to 15.42 mV (x1 +11.6 to +15.4 mV, x2 +7.0 to +7.5 mV). The new stub order had put the
output stubs beside p2 and p2b (outp to p2 from 3.15 to 9.34 fF, outn to p2 from 1.55 to 7.93 fF) and cmfb beside
more ground (14.3 to 24.0 fF). A second version with shields between the outputs and p2 and p2b took the output
coupling back to about 2 fF, at 7 fF more to ground and 3.7 fF more to vdd on each output, and read 14.96 mV
(x1 +11.5 to +15.0 mV, x2 +7.9 to +8.4 mV).

The copies show that the clock coupling on the held nodes adds to x1's common mode, but the redrawn wiring moved
it up further by an amount that was not traced to one net, so the redraw was reverted. The row stays open after
three recorded attempts, with its best figure 10.25 mV from the clean-clone run of commit 093a354.

## Fewer, wider fingers

### What failed

Magic extracts every gate finger as a transistor of its own, and ngspice's time goes into evaluating transistors,
so the first drawing's 450 fingers made each loop run about 1.7 times as long as with the schematic's 110
multi-finger devices (note "Time step of the loop bench", section "Extracted first integrator in the loop").

### Cause of the narrow fingers

The current sources had the fingers of the bias block's replicas: 3 um sinks like n4, about 6 um PMOS sources
like the 6 um bias unit, and 2.3 um and 5.35 um cascodes. PSP makes the current density depend strongly on the
finger width, so a mirror only holds its ratio over the corners where both sides have the same finger. A DC copy
of one finger from a diode-connected reference finger (hand runs at tt and 27 C, and at ss and ff at -40 and 85 C, with the copy's
drain at 0.25 V for NMOS and 0.3 V below the supply for PMOS) gave:

| reference | copy | copy's current density over the reference's |
|---|---|---|
| NMOS 3 um, L = 1 um | 6 um | 1.13 to 1.24 |
| NMOS 3 um, L = 1 um | 12 um | 1.32 to 1.58 |
| NMOS 12 um, L = 1 um, each copy's drain at its gate | 10, 11, 13, 15 um | 0.93 to 0.95, 0.97 to 0.98, 1.02 to 1.03, 1.06 to 1.09 |
| PMOS 6 um, L = 0.5 um | 12 um | 0.973 to 0.980 |
| PMOS 6 um, L = 0.5 um | 18 um, 20 um | 0.74 to 0.80, 0.56 to 0.65 |

A 60 um PMOS switch at L = 0.13 um has the same on-resistance in 12 um fingers as in 10 um ones (within 0.4% at
tt, ss and ff), and 11 to 27% more in 15 um ones.

### Fix

- The NMOS sinks and their replica take 12 um fingers: ota1's sinks nine (108 um), the replica n4 in the bias block
  two (24 um, 80 uA as before), and ota2's sinks two each (24 um). Each mirror keeps one finger width on both sides.
  ota1's sinks now take 4.5 times n4's current, 360 uA, where 35 fingers of 3 um took 4.375 times.
- ota1's PMOS sources take 11.75 um (tail, 18 fingers) and 12.75 um fingers (top1 and top2, 9 fingers each). The
  tail keeps its 345 uA and the sources rise to 187.5 uA each, so that with half the tail the fold again takes
  what the sinks draw at vbn. In the AC bench's operating point ctrl sits 1.7 mV above vbn at tt, as before the
  change, and 1.4 to 2.1 mV at the other corners.
- The input pair takes 12 fingers of 12.5 um, the NMOS cascodes 4 of 10.35 um, the PMOS cascodes 8 of 12 um, the
  output chopper's PMOS 7 of 12 um (84 um), and switch_tg's PMOS 5 of 12 um.

The extracted netlist now has 295 transistors. DRC and LVS are clean.

| figure | before | after |
|---|---|---|
| i1_settle, tt / ss_hot / ss_cold / ff_cold | 0.0120 / 0.0234 / 0.0155 / 0.0026% | 0.0078 / 0.0218 / 0.0053 / 0.0018% |
| i1_settle at the crossings ff_hot_low / ss_cold_bcs / tt_wcs | 0.0001 / 0.0040 / 0.0090% | 0.0130 / 0.0019 / 0.0035% |
| ota1_pm at ss_cold, and at the ss_cold_bcs crossing | 63.0, 61.4 deg | 63.2, 61.7 deg |
| ota1_gain, tt / ss_hot / ss_cold / ff_cold | 61.9 / 59.7 / 60.4 / 62.9 dB | 61.2 / 59.1 / 59.5 / 62.2 dB |
| power in the schematic loop at tt, 25.6 MHz and +0.5 FS | 1.384 mW | 1.412 mW |

The "before" figures are the clean-clone run of commit 19e3500; the "after" figures are `signoff run
signoff/integrator1.toml` and `signoff sim` runs at each corner on the working tree of this change. The sources'
extra 25 uA costs 28 uW.

Three other versions were tried on the way, each on the extracted netlist at the seven corners of integrator1's
configuration and in the AC bench:

| version | i1_settle, worst | ota1_pm at ss_cold, at ss_cold_bcs |
|---|---|---|
| tail 360 uA and sources 180 uA in 12.25 um fingers, booster tails 3 uA | 0.0280% at ss_hot, x1 0.08 mV over its final value | 62.5, not run |
| the same with booster tails of 3.5 uA | 0.0200% at ff_hot_low | 62.0, 60.3 deg |
| tail 345 uA, booster tails 3.5 uA | 0.0280% at ss_hot, x1 0.09 mV under its final value | 62.7, 61.0 deg |
| tail 345 uA, booster tails 3 uA (kept) | 0.0218% at ss_hot | 63.2, 61.7 deg |

At ss_hot x1 passes its final value at the end of phi2 by a booster doublet of about 2 ns. On the first of these
versions a booster tail of 4 uA turned that into an undershoot (0.042%), a booster capacitor of 5 um side (about
38 fF against 50) gave 0.054% and one of 6.5 um side (about 63 fF) 0.149%.

The cost in the loop is in the note "Time step of the loop bench", section "Loop runs with the redrawn integrator".
