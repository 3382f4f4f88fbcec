# ota1 common-mode feedback on the drawn integrator

## What fails

With the extracted first integrator in the loop, startup_cm reads 10.51 mV at ff_cold, 6.4 MHz and +0.5 FS
against 10 mV (the schematic reads 3.75 mV at the same point). x1's common mode sits 7.3 to 10.5 mV above vcm from
cycle 64 on and alternates with the chopper, while x2's sits 3.2 to 3.8 mV above. The loop bench of CI still
simulates the schematic, and the open items ota1-cmfb-charge and loop-extracted-integrator1 hold the row.

## What the copies show

The switched-capacitor feedback holds the sense capacitors at vcm - vbn, so a charge q left each cycle on the held
nodes (cmfb, bp, bn, ap, an) moves the output common mode by q over the 2 x 50 fF of refresh capacitance, and any
difference between the sinks' needed gate voltage and the replica's vbn moves it one to one. The note "First
integrator layout" traced most of the drawn circuit's excess to the first kind: charge from the cmfb-side
switches and from clock lines beside the held nodes.

We ran copies of the extracted loop deck at ff_cold, 6.4 MHz and +0.5 FS (build/diag), each with one change to the
extracted netlist of the drawing of commit 9a42120 (the layout is unchanged since 650d5a3):

| copy | x1 common mode from cycle 64 | x2 common mode | startup_cm |
|---|---|---|---|
| d0: as drawn | 7.27 to 10.51 mV | 3.21 to 3.81 mV | 10.51 mV |
| d1: refresh in phi2 and transfer in phi1, the clocks of the twelve refresh switches exchanged | 14.24 to 16.91 mV | 0.75 to 1.29 mV | 16.91 mV |
| d2: d1 with 200 fF refresh capacitors | 8.22 to 11.11 mV | 0.66 to 1.25 mV | 11.11 mV |
| d3: as drawn with 200 fF refresh capacitors | 2.21 to 4.49 mV | 2.82 to 3.44 mV | 4.49 mV |

Moving the transfer to phi1 would take the refresh capacitors off the outputs while x1 settles in phi2, which is
what broke i1_settle at ss_cold with larger capacitors. It makes x1's common mode worse on the drawn circuit, since
the phi1 lines that run beside the held nodes then clock the transfer. Four times the refresh capacitance removes
only 6 of the 15.6 mV of d1, so about 7.7 mV of that copy's offset does not pass through the refresh capacitors at
all. In the present phases (d3) the same four times the refresh capacitance takes x1's common mode from 7.3 to
10.5 mV down to 2.2 to 4.5 mV.

## Before a change is built

A change of the common-mode feedback's topology waits for its review. These copies say that it has to deal with
two parts. One is the charge on the held nodes, which larger refresh capacitors divide down. The other does not
scale with them, and its source is not yet shown. The next copies to run put the sinks' gate node (ctrl) and the
sense node (cmfb) each without its extracted coupling, and the schematic integrator with the extracted netlist's
device geometry, to find that source before a topology is chosen.

## Fourth attempt: refresh capacitors of 100 fF

The topology change still waits for its review, so the refresh capacitors were enlarged instead, a change of size
that divides the held nodes' charge rather than removing it. These runs are on the integrator redrawn with fewer
fingers (note "First integrator layout", section "Fewer, wider fingers"). Larger refresh capacitors had broken
i1_settle at ss_cold behind the 1 um cmfb-side switches, so copies of the extracted netlist first checked the
settling, with the capacitors and switches changed in the copy:

| copy of the extracted integrator | i1_settle, worst of integrator1's seven corners |
|---|---|
| as drawn, 50 fF | 0.0218% at ss_hot |
| 100 fF, cmfb-side phi2 switches (s3b, s4b) at 1 um | 0.0262% at ss_cold |
| 100 fF, s3b and s4b at 1 um, output-side phi2 switches (s3a, s4a) at 8 um | 0.0207% at ss_cold |
| 100 fF, s3b and s4b at 2 um | 0.0159% at ss_hot |

startup_cm, +0.5 FS, from copies of the loop deck (the extracted integrator's copies changed in its netlist, the
schematic's in ota1's cell):

| loop run | 50 fF, 1 um | 100 fF, 1 um | 100 fF, 1 um, s3a 8 um | 100 fF, 2 um |
|---|---|---|---|---|
| schematic, tt, 25.6 MHz | 3.95 mV | 3.05 mV | 5.25 mV | 9.15 mV (CI) |
| schematic, ss_cold, 25.6 MHz | | 3.56 mV | 3.80 mV | 10.75 mV (CI) |
| extracted, tt, 25.6 MHz | 7.10 mV | 5.04 mV | | 3.58 mV |
| extracted, ss_cold, 25.6 MHz | stalled at 0.94 us | 10.65 mV | | 4.00 mV |
| extracted, ff_cold, 25.6 MHz | | 9.30 mV | | 4.42 mV |
| extracted, ss_hot, 25.6 MHz | | 4.50 mV | | 5.04 mV |
| extracted, ff_cold, 6.4 MHz | 10.10 mV | 6.46 mV | 9.03 mV | 3.40 mV |
| extracted, ss_cold, 6.4 MHz | | 5.36 mV | | 4.25 mV |
| extracted, tt, 25.6 MHz, mismatch sample 3 | | 5.49 mV | | 5.24 mV |

The 100 fF, 2 um version was built in the cell and the drawing. With the extracted integrator every loop row was
met (a configuration like the one `make loop-extracted` writes: startup_cm 2.93 to 5.04 mV, 3.48 to 5.24 mV over the mismatch samples). The
clean-clone CI of commit 88a6a47 then failed on the schematic: startup_cm 8.39 to 10.75 mV, and 8.08 to 10.27 mV
over the mismatch samples (exit 2, 1510 s, 169.2 core-minutes).

Cause: the wider s3b and s4b leave twice the channel charge on cmfb, which moves the common mode one way, while
the drawn clock lines move it the other. On the extracted integrator the two partly cancel, and on the schematic
only the channel charge is there. The 2 um switches offset the layout's charge instead of removing it, which is
what the first three attempts did too, and no size of these switches serves both netlists: with 1 um the
schematic reads 3 to 4 mV and the extracted integrator up to 10.65 mV. The whole change was reverted, so the cell
keeps 50 fF and 1 um. The item ota1-cmfb-charge stays open, and the change at the cause waits for its review.

## Fifth attempt: grounded shields between the held nodes and their clocks

### Cause, shown with copies

Copies of the loop deck at ff_cold, 6.4 MHz and +0.5 FS, each with one change to the extracted netlist of the
integrator as drawn in commit 5925e33 (the netlist's fingers merged into devices of ng fingers, a form that later
proved not to be exact, section "Merged fingers" of the note "Time step of the loop bench"; the copies compare with
each other in that one form):

| copy | wiring capacitors taken out | startup_cm |
|---|---|---|
| as drawn | none | 9.41 mV |
| no wiring on the held nodes | 183, every one on cmfb, ctrl, ap, an, bp and bn | 3.35 mV |
| no clock coupling on the held nodes | 71, between those nodes and the clock, select and reset lines | 3.03 mV |
| no clock coupling on the outputs | 29, between outp or outn and the clock and select lines | 9.04 mV |
| the schematic integrator | (no wiring) | 4.10 mV |

The whole excess of the drawn integrator over its schematic is the clock coupling on the held nodes; the outputs'
coupling and the held nodes' capacitance to the rails and to other nets do not move the figure. Of the 46.7 fF of
clock and select coupling on the held nodes (rst and rstb, which stand still while the loop runs, left out), about
40 fF came from the twelve refresh switches' own Metal2 stubs: each switch takes its held node (its drain, as drawn) up beside its
own gate stub at 0.6 um pitch, so bp met p1 with 4.78 fF and p2 with 4.58 fF, bn 4.21 and 4.31 fF, ap and an 1.7
to 3.8 fF with each of p1, p2, p1b and p2b.

### Change

layout/integrator1.py now draws a grounded Metal2 stub (vss, from the source bar's level up to the vss track)
between a held node's stub and a clocked gate stub of the same switch: between drain and gate in s1an, s1ap, s2an,
s2ap, s3an, s3ap, s4an, s4ap, s1b, s2b, s3b and s4b, and left of the source in s3b and s4b, whose source is cmfb.
Nothing else moves but the units to their right, by 0.6 um a shield. The cell and its sizes are unchanged, and so is
the schematic. This is a change of the floorplan, not of the common-mode feedback's topology.

DRC is clean and LVS matches (110 devices, 42 ports). Clock coupling on the held nodes falls from 46.7 fF to
6.9 fF, the largest now ctrl to chop (0.65 fF) and an to chopb (0.35 fF); each held node gains about 10 fF to the
rails. The outputs' coupling to p2 falls from 3.15 to 1.85 fF (outp) and from 1.55 to 0.27 fF (outn). i1_settle on
the extracted integrator (signoff sim signoff/integrator1.toml i1_settle, seven corners) reads 0.0016 to 0.0208%,
worst at ss_hot, against the issue's 0.025%.

### Loop runs

Extracted integrator with the shields, fingers merged into copies (m), +0.5 FS unless given:

| run | before (Magic's netlist, commit 5925e33) | with the shields |
|---|---|---|
| tt, 25.6 MHz, +0.501 FS | 7.04 mV | 5.21 mV (Magic's own netlist: 5.43 mV) |
| tt, 25.6 MHz (make tt) | | 5.27 mV |
| ss_cold, 25.6 MHz | stalled once; 10.65 mV with 100 fF | 7.68 mV |
| ff_cold, 25.6 MHz | | 7.50 mV |
| ff_cold, 6.4 MHz | 10.10 mV | 5.77 mV |

The row's 10 mV is met at these points with 2.3 mV to spare or more, but the issue's aim of 7 mV is not at the cold
corners of 25.6 MHz. The fifth attempt is kept: it removes the layout's part of the charge at its cause, and what
is left is about the schematic's own (2.9 to 5.9 mV over the corners in the clean-clone CI of 5925e33) plus 1.5 to
2 mV. The rest of the aim needs the change of topology that removes the switches' channel charge, which still
waits for its review; ota1-cmfb-charge stays open with these figures.

The clean-clone CI of commit 1873c4b, whose loop bench now simulates the extracted integrator, read startup_cm
5.27 and 4.21 mV at tt (25.6 and 6.4 MHz), 3.09 and 2.70 mV at ss_hot, 7.68 and 3.36 mV at ss_cold, 7.50 and
5.77 mV at ff_cold, 5.30 and 4.57 mV at tt with -0.5 and 0 FS, and 2.64 to 6.96 mV over the five mismatch samples.

## Refresh switches in phi1

The second integrator's common mode at ss_cold turned out to follow its refresh capacitors' incomplete settling
through 1 um switches (note "Second integrator layout", section "Refresh switches at ss_cold"). The first
integrator's refresh network was read the same way, in a diagnostic copy of a loop run at ss_cold, 25.6 MHz and 0 of
full scale with ota2's switches already widened: its phi2 a-plate switches (4 um for 50 fF) end within 0.5 mV of
the outputs, but with the 1 um phi1 switches the a plates end phi1 28 mV above and 16 mV below vcm in every other
cycle. Copies with the four phi1 a-plate switches (s1an, s1ap, s2an, s2ap) made wider in the extracted netlist, read
over cycles 64 to 80 at +0.5 of full scale:

| phi1 a-plate switches | x1's common mode, highest, ss_cold | ff_cold |
|---|---|---|
| 1 um (as drawn) | 7.4 mV | 7.1 mV |
| 2 um | 5.6 mV | 7.5 mV |
| 4 um | 4.1 mV | 8.0 mV |
| 4 um, and the phi2 a-plate switches 8 um (0 of full scale) | 3.5 mV, from 6.0 | 7.6 mV, from 7.0 |

Wider switches settle the plates at ss_cold but leave more of their channel charge and clock coupling on the
refresh network at ff_cold, where x1 already sets startup_cm (7.65 mV in the hand run above). Every width tried
raises the worst point of the row, so the phi1 switches stay 1 um. The charge at ff_cold is the part that the
change of topology waiting for its review is to remove; once it is gone, the phi1 switches can be widened for
ss_cold. These were hand runs of copies under build/, not in CI.
