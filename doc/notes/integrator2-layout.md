# Second integrator layout

integrator2 is drawn by layout/integrator2.py with the conventions of the first integrator: the kit's
sg13_lv_nmos, sg13_lv_pmos and cap_cmim PCells placed through KLayout, every wire drawn with gdstk, the capacitor
array at the bottom and the device rows above it inside the guard rings. `python3 layout/integrator2.py
build/gds/integrator2.gds` writes the GDS.

The drawing code that both integrators share moved from layout/integrator1.py into layout/common.py, which takes a
cell's design (its devices, capacitors, array core, rows and quiet nets) and draws it. Each cell's script keeps only
its design. The move changed no shape of the first integrator: its GDS, written before and after, has the same
polygons, references and labels in all of its 55 cells.

![integrator2](../figures/integrator2_layout.png)

The cell is 155 x 391 um (60464 um²).

## Capacitor array

The unit is half of c2: one 5.75 um square cap_cmim, about 50 fF. c2 is two units, d2 four and each integrating
capacitor five, each within 0.2% of the schematic's area (66.1, 132.5 and 165.6 um² there). The 22 units form a core
of two rows by eleven columns in a ring of 30 dummy units whose plates are both tied to vss.

| core row | columns 1 to 11 |
|---|---|
| upper | ccn cdn cip cin cdp cin cdn cip cin cdp ccp |
| lower | ccp cdp cin cip cdn cip cdp cin cip cdn ccn |

Turned half a turn about its centre, the core maps each of ccp, ccn, cdp and cdn onto itself, so each has its
centroid at the centre. cip and cin have five units each, an odd count that no two-row core can centre: four units
of each map onto themselves, and the fifth of each stands in the middle column, cip below and cin above. Their
centroids lie on the middle column, a tenth of the row pitch below and above the centre. The top plate is the first
node of each capacitor in the netlist; the summing-node side of c2 and d2 (rcp, rdp) is the bottom plate, as in the
first integrator.

## Devices

| devices | units | order |
|---|---|---|
| input pair in1, in2 | 2 x 3 fingers of 8.67 um each | ABAB, between the two halves of the tail |
| sinks sink1, sink2 | 2 x 1 finger of 12 um | ABAB |
| NMOS cascodes nc1, nc2 | 2 x 2 fingers of 2.3 um | ABAB |
| PMOS sources top1, top2 | 2 x 2 fingers of 6 um each | AB, both PMOS cascodes, BA |

The switches of c2, d2 and the reset and the common-mode feedback's switches share the two rows next to the array,
p-side devices to the left of the middle and n-side ones to the right. The common-mode feedback's switches have the
grounded Metal2 shield between their held node and their clock stub, as in the first integrator.

## Checks

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 78 devices (after netgen merges parallel fingers and capacitor units) and 22 ports match |
| extraction (capacitance only) | 1550 fF of wiring (1563 fF with the 1 um refresh switches), 103 transistor fingers, merged into 66 devices for the loop runs |
| latch-up reach, LU.a and LU.b read as every part of an active area within 20 um of a tie | at most 13.24 um from NMOS active to a substrate tie and from PMOS active to a well tie (a hand run outside CI, as in note "First integrator layout", section "Checks"); no row here has units that reach past 20 um from the strip under them |

The schematic had wire estimates of 20 fF on each summing node and 40 fF on each output. They are gone from
cells/integrator2.spice, since LVS refuses an ideal capacitor, and the extracted netlist takes their place wherever
a bench simulates the second integrator. The drawing has more: 77 and 71 fF of wiring on sp and sn, 105 and 94 fF
on outp and outn.

## Common mode of x2 in the loop

With the drawn second integrator in the loop, x2's common mode stood 10 mV above target from cycle 30 on, in a copy
of `make tt`'s run (tt, 25.6 MHz, +0.5 of full scale): startup_cm read 10.84 mV against its limit of 10 mV, where
the same run with the schematic read 5.25 mV, x2 2.2 to 2.6 mV. The extracted second integrator also took away the
dip of x2 after release, -10.6 mV in the first cycle against -71.7 mV with the schematic: the falling rst couples
onto ctrl and cmfb (table below). Both runs took 563 s of one core, so the drawn integrator adds no measurable cost
to a loop run.

Diagnostic copies of that run under build/, cut to 64 cycles, each with one group of integrator2's extracted
wiring capacitors left out, read x2's common mode over cycles 57 to 64. The first drawing is the one above; the
second had the refresh and sense capacitors' row moved next to the switches (attempt 1 below).

| drawing | wiring left out | x2's common mode | x2 in cycle 18 |
|---|---|---|---|
| first | none (the whole run) | 9.7 to 10.4 mV | -10.6 mV |
| first | every capacitor on ap, an, bp, bn, cmfb and ctrl, the common-mode feedback's nodes (180 fF) | 2.6 to 2.9 mV | -53.3 mV |
| first | their capacitors to vss, vdd, vcm and vbn (110 fF) | 9.6 to 10.2 mV | -12.3 mV |
| first | their couplings to every net but each other, vss, vdd, vcm and vbn (55 fF) | 5.0 to 6.6 mV | -48.5 mV |
| first | every integrator2 capacitor | 2.4 to 2.8 mV | -53.0 mV |
| second | none | 10.9 to 12.6 mV | -9.8 mV |
| second | the common-mode feedback's nodes' couplings to p1, p2, p1d, p2d and their complements (4.5 fF) | 5.9 to 7.6 mV | -7.7 mV |
| second | the same nodes' couplings among themselves (15 fF) | 11.0 to 11.5 mV | -10.9 mV |
| second | their couplings to rst and rstb (15 fF) | 10.8 to 12.6 mV | -47.9 mV |
| second | their couplings to outp and outn (19 fF) | 10.3 to 11.7 mV | -10.7 mV |
| second | their couplings to the other nets (19 fF) | 10.5 to 12.5 mV | -10.1 mV |
| second | their couplings to the clocks and their capacitors to vss, vdd, vcm and vbn | 5.5 to 7.2 mV | -9.4 mV |
| second | every coupling to a clock, anywhere in the cell (256 fF) | 5.7 to 8.0 mV | -7.0 mV |
| second | every capacitor on the common-mode feedback's nodes (183 fF) | 2.6 to 2.9 mV | -53.3 mV |

Cause: charge that the wiring leaves on the refresh network's held nodes, in about equal parts from the clocks'
coupling onto them (0.1 to 0.4 fF each) and from the rest of their wiring together, which no one group carries.
Charge on bp and bn reaches the cmfb node each phi2 and moves the output common mode by its ratio to the refresh
capacitance, which was 2 x 20 fF in ota2, against 2 x 50 fF in ota1. This is finding 13 of the design review again,
on the smaller refresh capacitors of the second integrator.

Attempts:
1. The refresh and sense capacitors' row moved from beside the array to between the switch rows and the OTA, away
   from the spines of the array's plates (x1n, lcn, rdn), whose couplings to bp and bn it took from 5 fF to under
   1 fF: 10.9 to 12.6 mV, worse, so the plates' couplings were not the cause, and the row went back.
2. ota2's refresh capacitors from 20 to 50 fF, as in ota1 (5.77 um squares in cells/ota2.spice and the drawing):
   6.8 to 6.9 mV in the same 64-cycle copy, and ota2_cm_pm 82.3 deg at tt against 82 to 86 deg before. Whole
   loop runs at the cold corners then read startup_cm 10.31 mV at ss_cold and 9.82 mV at ff_cold (25.6 MHz, +0.5 of
   full scale), x2 the worse integrator, and the run at ff_cold and 6.4 MHz stalled twice (timestep too small near
   cycle 92) before the third solver setting went on.

With 50 fF, a finer split of the clocks' couplings in 64-cycle copies at tt (x2 read 6.8 to 6.9 mV with all of
them):

| clock couplings left out | x2's common mode |
|---|---|
| onto ap and an (1.9 fF) | 6.5 to 6.7 mV |
| onto bp and bn (0.8 fF) | 5.1 to 5.3 mV |
| onto cmfb and ctrl (0.7 fF) | 6.8 to 6.9 mV |

The charge comes mostly through bp and bn, whose tracks in the switch row's channel are crossed by the Metal2 gate
stubs of p1, p1d, p2 and p2d on their way up to their own tracks: bp's track runs 14 um from its spine to the
switches and four clock stubs cross it. Putting the held nodes' tracks at the top of each channel, so that the clock
stubs stop below them, made the held nodes' own stubs cross the clock tracks instead and raised their clock coupling
(ap 1.3 fF, an 1.8 fF), so it was not kept. Every stub leaves its unit in the order source, drain, gate, so two
switches that share a held drain always have one gate stub between their drains.

3. The refresh capacitors at 75 fF (7.07 um): x2 7.8 to 8.6 mV in a 64-cycle copy of the ff_cold, 0 FS run, where
   50 fF read 9.4 to 9.8 mV; i2_settle 1.89% at ss_cold and 1.56% at ss_hot.
4. The refresh capacitors at 100 fF (8.16 um), kept: x2 5.1 to 6.6 mV at ff_cold and 3.2 to 4.6 mV at tt in the
   64-cycle copies. i2_settle reads 0.016 to 2.67% over its seven corners, worst at ss_hot: the refresh capacitors
   draw on the outputs in phi2, the integrating phase, and slow ota2's settling of the d2 step at the slow corners.

Every loop point of signoff/lirette.toml with the 100 fF drawing in the loop (`signoff sim signoff/lirette.toml
loop` on the working tree, 15 runs, each on its first attempt): startup_cm 2.91 to 9.25 mV, worst at ss_cold and
25.6 MHz, where x2 moves between 4 and 9.3 mV from cycle to cycle and x1 reaches 7.4 mV; ff_cold 7.66 mV, tt 5.48 mV;
the mismatch samples 2.81 to 7.50 mV; startup_swing 0.51 to 0.82 at the corners. Mismatch sample 5 reads a swing
ratio of 1.035, which no row judges (startup_swing has no samples). The 7 mV aim for startup_cm stands unmet at
ss_cold and ff_cold (pending list).

### Refresh switches at ss_cold

At ss_cold and 25.6 MHz x2's common mode at the end of phi2 moved with the signal: over cycles 64 to 144 of the
clean-clone CI's run at +0.5 of full scale it fits 4.5 mV + 254 mV/V² times x2 squared (0.65 mV left), against
12.5 mV/V² at ff_cold and 4.1 mV/V² at ss_cold and 6.4 MHz. Through a phi2 with a large step, x2's common mode fell
to 3 mV and then rose to 10 mV by the end of the phase while ota2's ctrl stood within 0.4 mV, which the sense
capacitors cannot do unless the refresh capacitors are still taking charge. Diagnostic copies of that run under
build/ (80 cycles, read over cycles 64 to 80) each made one suspect ideal:

| copy | x2's common mode, highest | mean |
|---|---|---|
| as run | 9.25 mV | 6.6 mV |
| ota2's bias lines (vbp, vbpc, vbnc, vbn) through a 0.2 us low-pass | 9.3 mV | |
| vcmi, then vcm, the same way | 9.7, 9.2 mV | |
| x1 fed to the second integrator with its common mode at vcm | 8.8 mV | |
| the boosters' followers replaced by a fixed cascode gate | 8.7 mV | |
| refresh switches on the a plates (ap, an) four times as wide | 6.3 mV | 4.1 mV |
| the same, and the b plates' switches twice as wide | 6.2 mV | 4.1 mV |
| a plates' switches eight times as wide, b plates' twice | 3.6 mV | 2.6 mV |

A copy that saved the refresh network's nodes showed the cause: with 1 um switches the 100 fF refresh capacitors'
a plates ended phi1 up to 33 mV away from vcm and phi2 up to 56 mV away from the outputs. At ss_cold, 1.08 V and a
plate near mid-supply, neither device of those transmission gates has much more than its threshold, and the 100 fF
of attempt 4 above made the time constant five times that of the 20 fF that the switches were sized for. The
refresh capacitors then carry part of the last cycles' outputs, and x2's common mode with them. At ff_cold the
same widening moved x2 by 0.1 mV.

Fix: the eight a-plate switches of ota2's common-mode feedback (s1an, s1ap, s2an, s2ap in phi1, s3an, s3ap, s4an,
s4ap in phi2) are 8 um wide in cells/ota2.spice and in the drawing, which kept its outline (DRC clean, LVS matched,
1550 fF of wiring). The b-plate switches stay 1 um, since their channel charge stays on the held nodes. Hand runs
of the loop bench at 25.6 MHz and +0.5 of full scale (`signoff sim signoff/lirette.toml loop`): ss_cold 7.51 mV
(x1 7.5 mV, x2 2.5 mV, against 9.25 mV with x2 the worse before), ff_cold 7.65 mV (x1 7.6 mV, x2 5.7 mV, against
7.66 mV); at 0 of full scale ss_cold reads 7.94 mV (x1 7.9, x2 2.8 mV). The first integrator now sets the figure at
both cold corners. i2_settle fell to 0.083 to 1.58% (worst at ss_hot, 0.79% at ss_cold), since the slow a plates
had also dragged the end of x2's step, and ota2_cm_pm reads 70.1 to 81.8 deg.

The clean-clone CI of commit 0afa43e read startup_cm 2.78 to 7.65 mV over the corners (worst at ff_cold and 25.6
MHz, x1) and 2.40 to 7.16 mV over the mismatch samples, where x2 reaches 7.2 mV in sample 4 and at most 5.7 mV at
the corners; i2_settle 0.083 to 1.58%. The swing ratio of the runs that startup_swing does not judge moved with the
limit cycles: 0.97 at tt and 0 of full scale (0.61 in the CI of commit 93d01a1) and 0.79 for mismatch sample 5
(1.035 there). It also read i1_settle 0.041% at ss_hot, against 0.033% before (limit
0.05%): the first integrator's output drives the second's summing nodes through d2 in phi2, and the wider switches
change what ota2 draws there. Copies of that i1_settle run at ss_hot with the a-plate switches of each phase set
apart in the extracted netlist:

| phi1 a-plate switches | phi2 a-plate switches | i1_settle at ss_hot | x2 highest at ss_cold, cycles 64 to 80 |
|---|---|---|---|
| 1 um | 1 um | 0.0326% | 9.3 mV (CI of commit 93d01a1) |
| 8 um | 1 um | 0.0334% | 8.8 mV |
| 8 um | 2 um | 0.0400% | 9.2 mV |
| 8 um | 4 um | 0.0391% | 5.8 mV |
| 1 um | 8 um | 0.0392% | |
| 8 um | 8 um (kept) | 0.0409% | 2.5 mV |

The phi2 switches set both figures: from 2 um up they cost i1_settle about the same, and only 8 um settles x2's
common mode at ss_cold. 8 um in both phases is kept, with 18% of i1_settle's limit to spare. Copies of the 1 um and 8 um runs that also
saved ota2's summing nodes show the path: with the refresh capacitors joined at once (50 fF across the outputs,
through the b plates), ota2's virtual-ground error 5, 8 and 11 ns into phi2 reads 40.0, 31.0 and 15.3 mV against 37.8,
26.7 and 13.6 mV, and x1, which drives d2 into that node, lags with it (519 uV from its final value 14 ns into phi2
against 432 uV) and is left 123 uV short at the read against 98 uV, although ota2's own error at the read is
smaller (1.5 against 2.2 mV).

The first integrator's refresh network shows the same at ss_cold, in phi1 only: its phi2 a-plate switches are
already 4 um for 50 fF and end within 0.5 mV, but with 1 um in phi1 the a plates end 28 mV and 16 mV off vcm in
every other cycle (0 of full scale). See the note "ota1 common-mode feedback on the drawn integrator", section
"Refresh switches in phi1".

## Settling of the d2 step

signoff/integrator2.toml has one row on the extracted second integrator, i2_settle (benches/i2_settle.sp): the
first integrator's schematic takes the release step at +0.5 of full scale with the comparator held at V = -1, x2
takes 0.8 of x1's step in the same phi2, and the bench reads what x2 has left 0.5 ns before the end of phi2 against
x2 after 100 ns more. The adder's x2 capacitors with their switches load x2 as in the circuit.

| netlist, tt | x2's settled step | error left |
|---|---|---|
| schematic with 20 fF refresh capacitors, no wiring | 0.2396 V | 0.011% |
| first drawing, 20 fF refresh capacitors | 0.2238 V | 0.289% |
| drawing with 50 fF refresh capacitors | 0.2235 V | 0.253% |

Runs of signoff/integrator2.toml, seven corners each, against a limit of 3%:

| drawing | i2_settle | worst at |
|---|---|---|
| 20 fF refresh capacitors | 0.144 to 0.773% | ff_hot_low |
| 50 fF refresh capacitors | 0.149 to 1.121% | ss_cold |
| 100 fF refresh capacitors | 0.016 to 2.665% | ss_hot (2.571% at ss_cold) |
| 100 fF with 8 um a-plate switches, kept | 0.083 to 1.579% | ss_hot (0.787% at ss_cold) |

The larger refresh capacitors draw more charge from the outputs at the start of phi2, which ota2 settles at the
slow corners. The first drawing differs from the schematic in two ways, which diagnostic copies of its tt run under
build/ show, each with one group of the extracted wiring capacitors left out:

| wiring left out | x2's step | error left |
|---|---|---|
| none | 0.2243 V | 0.289% |
| the boosters' nodes (gb, bq, bs, bm) and the fold nodes | 0.2243 V | 0.082% |
| the outputs | 0.2311 V | 0.110% |
| the c2 and d2 plates | 0.2429 V | 0.108% |
| the summing nodes | 0.2210 V | 0.269% |
| the common-mode feedback's nodes | 0.2239 V | 0.279% |
| all | 0.2394 V | 0.0044% |

- The step is 6.4% smaller, mostly from the plates' and the outputs' coupling: the wiring of the c2 and d2 plates
  couples to x1 and to the other side, and each summing node runs beside the output that its integrating capacitor
  ties it to (8 fF from sp to outn beside 250 fF). This scales the second integrator's gain, which the loop does not
  notice (next section).
- The error is larger because x2 rings: it rises more slowly, overshoots by about 1.4 mV at tt and settles a few ns
  later. The boosters' nodes carry most of it: 17 fF of wiring on bq beside the 20 fF compensation capacitor and 27
  fF on gb lower the boosters' unity gain towards the main loop's, which leaves a slow doublet. A smaller compensation
  capacitor or shorter booster wiring would take part of it back; at 0.8% against a limit of 3% neither was done.

## Limit of the settling row

scripts/i2_sensitivity.py runs the model at 25.6 MHz with the first integrator settled and both OTAs' white noise
left out, and the second integrator settling with one pole whose time constant leaves a given part of x2's step at
the end of the window (16 seeds a point):

| part of x2's step left | model SNDR |
|---|---|
| none | 79.71 dB |
| 0.1% | 79.71 dB |
| 1% | 79.74 dB |
| 3% | 79.71 dB |
| 10% | 79.66 dB |
| 20% | 79.84 dB |
| 30% | 79.82 dB |

A linear settling error of the second integrator scales its gain, and the SNDR moves by less than the spread of 16
seeds up to 30% left. The row's limit of 3% keeps a factor of ten below that, for the larger steps of a running loop
and for ringing, which the model's single pole does not show.
