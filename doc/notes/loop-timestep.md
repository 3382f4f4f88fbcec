# Time step of the loop bench

## What failed

A 43-cycle run of the whole circuit at tt took 630 time points a cycle and 6 minutes of one core, which puts a
192-cycle run near half an hour. Faster settings gave wrong comparator decisions.

| settings | points a cycle | seconds for 43 cycles | bitstream |
|---|---|---|---|
| gear, reltol 1e-4, step ceiling 0.2 ns | 630 | 360 | reference |
| gear, reltol 1e-4, trtol 30, ceiling 2 ns | 261 | 246 | same as the reference |
| gear, reltol 1e-3, ceiling 2 ns | 183 | 169 | wrong decisions from cycle 24 |
| trapezoidal, reltol 1e-3, ceiling 2 ns | 126 | about 100 | StrongARM stuck mid-rail in some cycles, strobe ringing |

## Cause

The `.tran` step of 0.2 ns also set the largest step, so quiet parts of each phase cost as much as the edges.
A looser reltol loosens Newton's convergence as well as the truncation error, and the StrongARM then resolves
wrongly from a 200 mV input. The trapezoidal rule rings on the fast digital edges.

## Fix

The loop deck keeps gear and reltol 1e-4 and sets trtol 30 and a 2 ns step ceiling. The bitstream of the 43-cycle
run is the same bit for bit as the reference, and x1 and x2 agree within about 1 mV.

## Steps collapsing on the vcm pin

With those settings three more runs stopped with "timestep too small, trouble with node vcm": the tt run at
-0.5 FS in cycle 94 and the ss_hot run in cycle 84, both while the comparator decided, and two of five mismatch
samples at tt just after enable rose. The vcm pin had no capacitance of its own, only 50 ohm to the bench and
the junctions of the switches that return about 6 pF of plates to it every phase. An abstol of 100 pA and a vntol
of 10 uV carried the tt run through (0.096% against the input), and 2.4 pF of cap_cmim on vcm, vrefp and vrefn
in the top level carried the failing mismatch sample past enable. Both are kept, and the decoupling is what the
pins need anyway, since the DAC draws its reference charge in a fraction of a nanosecond.

They were not enough. In the next whole sign-off three of the first eight loop runs stopped the same way (tt at
+0.5 FS and at 0 FS, ss_hot at +0.5 FS), each exactly as the strobe began to rise. The tt run at 0 FS stopped at
980.35 ns every time it was repeated. The same deck with the KLU solver in place of SPARSE ran through that point,
but a run on KLU then stopped the same way in cycle 144. Replacing the rppd of the strobe delay
(note "Strobe delay on an rppd resistor") cleared the repeatable case, and the tt run at 6.4 MHz then stopped in cycle 111.

## Repeating a stalled run

A stall depends on the exact time points, so a run that stalls goes through with other solver settings. The loop
bench is therefore a short script (scripts/loop_bench.py) around the same deck. It runs the deck as written (KLU),
and after a stall again on SPARSE, with reltol 8e-5 on each solver, and with trtol 20, and prints `solver_attempts`
beside the figures. Every attempt's deck and log stay in the run folder, and a run whose five attempts all stall
fails. In the whole sign-off before this change 4 of 15 loop runs stalled. The root cause of the stalls is
still open.

## State at a stall

Mismatch sample 4 at tt stalled at 3.98795 us on both KLU and SPARSE. The same deck was run to that time with
every node saved. In its last accepted step, 0.43 ns long, the output of the strobe-delay NOR rose from 0.03 V to
0.53 V while its input, the long-NMOS ramp, fell from 0.68 V to 0.58 V. The step is accepted because trtol 30
loosens the truncation-error test, and Newton then fails from that point. The same deck with trtol 7 and with
trtol 15 ran through to 4.05 us, in 758 s and 651 s of CPU time for those 100 cycles (trtol 30 was not timed on
the same stretch). That is one case each, too few to set the deck's own trtol, so the bench still repeats a
stalled run.

## Cost of a loop run

A clean-clone sign-off spent 492 core-minutes on its 15 loop runs, 125 of them repeated after stalls, so a run had
to come down toward 7 core-minutes. ngspice spent 92% of each run loading devices, so the cost is the number of
Newton iterations times the transistor count. We measured each change on 40 cycles after enable at tt, +0.5 FS and
25.6 MHz, and compared the bits and the integrator states at the end of every phi2 with a tight reference run
(reltol 1e-5, trtol 7, abstol 1 pA, vntol 1 uV, 0.2 ns step ceiling), all on one core.

| run | transistors | iterations | accepted, rejected points | CPU | against the reference |
|---|---|---|---|---|---|
| tight reference | 775 | 196464 | 47468, 15233 | 1002 s | |
| deck as it was (reltol 1e-4, trtol 30) | 775 | 68250 | 12045, 4845 | 378 s | same bits, x1 within 0.18 mV, x2 within 1.7 mV |
| sequencer in d_cosim | 483 | 68708 | 12118, 4838 | 182 to 209 s | same bits, x1 within 0.15 mV, x2 within 6.6 mV |
| the same, reltol 2e-4 | 483 | 53755 | 8971, 3455 | 136 s | same bits, x1 within 0.10 mV, x2 within 7.0 mV |
| the same, reltol 2e-4 and trtol 50 | 483 | 41929 | 7060, 2456 | 118 s | bits differ from the first cycle |
| transistor sequencer, trtol 100 | 775 | 41901 | 6980, 2451 | 236 s | wrong decisions during reset |
| transistor sequencer, vntol 100 uV | 775 | 66561 | 12060, 4858 | 351 s | no saving |

The x2 difference of the d_cosim runs is the same at either reltol, so it comes with the sequencer's model and not
with the step.

The points sit at the clock edges. In each 39 ns cycle about 110 points fall in the 2 ns after each clock edge,
where the clock generator's chain switches, and one or two a nanosecond elsewhere.

The changes kept:

- The sequencer runs as its synthesised gate netlist in Icarus through d_cosim (benches/sequencer_logic.spice),
  with the kit's own inverter and buffer cells driving rst and ready. Its 298 transistors were 38% of the circuit
  and did nothing after release. Its bridges use one threshold at half the supply, since a band between two
  thresholds passes an unknown level on every clock edge, which the kit's flip-flop models turn into an unknown
  state. d_cosim lowers trtol to 1 for the whole circuit unless `xtrtol` is set, so the deck sets it to 30.
  The transistor netlist of the sequencer still runs in the powerdown bench.
- reltol 2e-4 in place of 1e-4 (reltol 1e-3 had given wrong decisions).
- 144 cycles after enable in place of 192. cm_error_mv and swing_ratio need cycle 64 onwards, and dc_error_pct a
  sinc2 window from cycle 64. The ideal loop equations give a sinc2 error of at most 0.29% of full scale over every
  DC input within 0.51 FS for the window 64 to 144 (0.27% for 64 to 160, 0.45% for 64 to 128), and at most 0.10%
  within 2 mV of +/-0.5 FS.
- Only the nodes the figures use are saved.

The whole 144-cycle run, at tt, +0.5 FS and 25.6 MHz on the same circuit, took 498 s of one core, against 1704 s
for the 192-cycle deck as it was (from its 40-cycle time) and 4024 s for the tight reference with the transistor
sequencer over 192 cycles. Its figures against the reference's, with dc_error_pct and power_mw over cycles 64 to
144 in both:

| figure | reference | trimmed run |
|---|---|---|
| dc_error_pct | 0 | 0 |
| power_mw | 1.2936 | 1.2901 |
| cm_error_mv | 1.23 | 0.97 |
| swing_ratio | 0.738 | 0.795 |
| latch_margin_ns | 16.42 | 16.53 |

Both runs take the same decisions up to cycle 93. After one decision whose comparator input sat within a few
microvolts of zero, the two limit cycles run apart, which moves the peak state and the common-mode samples but
not the decimated level or the power.

## Stall at a clock edge at ff_cold

With the stepped strobe delay (note "Strobe delay on an rppd resistor") 14 of the 15 loop runs of the clean-clone
sign-off went through on their first attempt, among them the five that used to stall. The run at ff_cold and
25.6 MHz stalled on its first two attempts (as written, then SPARSE) at exactly 27 clock periods, a clock edge,
with "trouble with node vcm", and went through on the third (reltol 1e-4). Copies of its deck run to 29 periods
stalled at the same time point with a 0.1 ns first step and with the default abstol and vntol, and ran through it
with xtrtol 20. d_cosim takes xtrtol in place of trtol for the whole circuit, so the earlier "trtol 20" attempt
changed nothing once the sequencer ran in d_cosim. The bench now passes each attempt's trtol to xtrtol and tries
trtol 20 second. The cause inside ngspice is not found, and the deck keeps trtol 30, because trtol 20 was tried on
this one case only.

## Extracted first integrator in the loop

The loop bench was run with the extracted first integrator. Magic extracts every gate finger as a device of its own,
so the integrator brings 450 transistors instead of the schematic's 110 multi-finger devices, and the loop's count
rises from 477 to about 820. Hand runs of `signoff sim signoff/lirette.toml loop` at tt, 25.6 MHz, on a machine
busy with seven other ngspice runs, took 955 s with the extracted integrator and 555 s with its schematic, 1.7
times as long. Removing the 470 wiring capacitors of ota1's inner nets from a copy did not make it faster (490 s
against 473 s over 72 cycles), so the cost is in the transistors.

A copy of the extracted netlist with the parallel fingers of each transistor merged into one device of ng fingers
(summed width, and summed junction areas and perimeters on each net) would bring the count back near the
schematic's, but it does not simulate the same: i1_settle at ss_hot reads 0.0379% on it against 0.0233% on
Magic's netlist, both unchanged with reltol 1e-5. The merge was not taken into the project.

The clean-clone run of commit 093a354, with all 15 loop runs on the extracted integrator, took 2480 s of wall time
and 279 core-minutes on 8 cores, against 1268 s and 139 core-minutes for the run of commit b094cd3 with the
schematic. Its ss_cold 25.6 MHz run stalled at 4.07 us on its first attempt and ran past the bench's 30 minutes on
its second. CI's loop bench therefore runs the integrator's schematic again, and the extracted integrator's loop
figures stand in the pending list (note "First integrator layout", section "All loop rows with the extracted
integrator"). Bringing the extracted integrator into CI needs a cheaper loop run or fewer transistors in the drawn
integrator.


## Stalls in the clean-clone run of commit fb9d659

13 of the 15 loop runs went through on their first attempt. Two stalled once and went through on the second
attempt (trtol 20):

| run | stalled at | ngspice's reason | first attempt | second attempt |
|---|---|---|---|---|
| tt, 0 FS, 25.6 MHz | 3.598 us, 92.1 periods | cause unrecorded | 403 s to the stall | 710 s |
| ff_cold, 25.6 MHz | 4.883 us, exactly 125 periods | trouble with node vcm | 533 s to the stall | 553 s |

The other runs took 525 to 718 s on their first attempt, so the second attempts with trtol 20 cost about as much
as a first attempt with trtol 30. In the run of commit 093a354 (extracted integrator in the loop), ss_cold at 25.6 MHz stalled
at 4.068 us, 104.1 periods, cause unrecorded. The stalls still fall at or just after clock edges, at points that
move with the circuit and the corner, and their cause inside ngspice is not found. Every loop run going through on
its first attempt was therefore not reached with trtol 30.

## trtol 20 as written

Three runs that stalled with trtol 30 went through with trtol 20 on their second attempt: ff_cold at 25.6 MHz in
the run of commit b094cd3, and tt at 0 FS and ff_cold at 25.6 MHz in the run of commit fb9d659. All fifteen loop
runs of signoff/lirette.toml were then run with trtol 20 as written (`signoff sim signoff/lirette.toml loop -j 8`
on a clone of commit afe1467 with only that change, 8 cores and nothing else running). Every run went through on
its first attempt, in 489 to 573 s, and the figures matched the runs of commit fb9d659 where those had gone
through at trtol 20 (startup_cm 3.29655 mV at tt and 0 FS in both, 3.99605 mV at ff_cold and 25.6 MHz in both).
The deck now has trtol 20, and the bench's second attempt is trtol 30. The clean-clone run of commit fdc1b3c
took all fifteen loop runs through on their first attempt (1177 s of wall time and 136 core-minutes for the whole
CI).

## Cost with the model and the agreement run

With the model bench, the agreement run, the flow and two more faults, the clean-clone CI of commit 1a68d20 took
2450 s of wall time and 240 core-minutes. The sign-off starts runs in the order of the rows, so the agreement run
(280 cycles) took one of the eight slots for about two loop runs, and the fifteenth loop run (mismatch sample 5)
started only after 24 minutes, in a third round of its own. With one job over the core count (`make signoff` now
passes `-j` with nproc + 1) the fifteen loop runs fit two rounds, and the run of commit 4bc6181 took 2059 s.

| bench | runs | minutes of run time in the run of commit 4bc6181 |
|---|---|---|
| loop | 15 | 177 (604 to 843 s a run) |
| agreement | 1 | 23 |
| model | 18 | 25 |
| model fault (sndr_model at every corner) | 8 | 9 |
| i1_settle, extracted, in both configurations | 11 | about 23 |

The run times add up to more than the 240 core-minutes of CPU time, because nine runs shared eight cores.

CPU time is still over the 200 core-minutes of CI's budget. A loop run takes 446 to 500 s of one core alone on
this machine and 604 to 843 s with eight or nine runs beside it, so most of the excess is the slowdown of running
every core at once rather than more work. We have not yet found a cut that keeps the figures: the windows that the
figures read need the 144 cycles, and the agreement needs 256 cycles after the release. The item stands in the
pending list as ci-cpu-budget.

## Cost within the budget

The clean-clone CI of commit d40d4cb took 1560 s of wall time and 174 core-minutes, within CI's 40 minutes and 200
core-minutes, and every loop run went through on its first attempt. The loop decks are unchanged since the run of
commit 4bc6181 (240 core-minutes), but in this run the 15 loop runs took 442 to 560 s each from the start of their command to
its last output, against 604 to 843 s there, close to the 446 to 500 s of one run alone. The machine ran nine jobs
at once with less loss than in that run, and that, not a change of ours, is most of the difference. What the
changes added is small: the model bench runs the residue deck (about 13 core-seconds a point) and sums 64 records
(about 5 core-seconds a point), and the AC benches run both bias modes. The margin of 26 core-minutes therefore
depends on how the machine shares its cores, and a machine that loses as much as the one of commit 4bc6181 would
take CI past 200 core-minutes again.

The next two clean-clone runs of the same loop decks bore that out. Commit 455eb50 took 1571 s and 177.4
core-minutes. Commit 19e3500 took 2052 s and 206.3 core-minutes, over the budget, with its 15 loop runs at 593 to
792 s each. Every loop run of both went through on its first attempt. The item ci-cpu-budget is open again in the
pending list.


## Loop runs with the redrawn integrator

integrator1 was redrawn with 295 transistor fingers in place of 450 (note "First integrator layout", section
"Fewer, wider fingers"). Hand runs of the loop bench at tt, 25.6 MHz and +0.5 FS, with the integrator's schematic
and its extracted netlist started together on a machine that ran other simulations beside them:

| integrator in the loop | loop transistors | seconds, schematic | seconds, extracted | ratio |
|---|---|---|---|---|
| 310 fingers (a first version of the redraw), 4 runs on 8 cores | about 690 | 389 | 589 | 1.51 |
| 295 fingers, about 10 runs on 8 cores | about 680 | 471 | 686 | 1.46 |

The cost still follows the transistor count. All fifteen loop runs with the extracted integrator (a configuration
like the one `make loop-extracted` writes, seven at once on 8 cores, on the version with 100 fF refresh capacitors
that was later reverted, note "ota1 common-mode feedback on the drawn integrator") took 619 to 731 s each, about 165 core-minutes, against 442 to 560 s
each for the schematic in the good clean-clone runs, about 125 core-minutes. The clean-clone CI with the redrawn
integrator and schematic loop runs took 169.2 core-minutes (commit 88a6a47, 1510 s) and 180.8 core-minutes
(commit 5925e33, 1729 s). Adding 40 to 60 core-minutes would take CI past 200, so CI's loop and agreement benches
still run the schematic.

Two solver options were tried on the schematic deck, each against the deck as written on the same cycles:

| option | cycles | time points | CPU | result |
|---|---|---|---|---|
| as written | 24 | 6177 | 74 s | reference |
| bypass=1 | 24 | 6177 | 82 s | the same states; no saving |
| as written | 72 | 18064 | 233 s | reference |
| chgtol=1e-13 | 72 | 5868 | 96 s | the clock generator gave 52 phi2 pulses in place of 72 |
| chgtol=1e-12 | 72 | 1922 | 40 s | 31 phi2 pulses |

A larger charge tolerance loosens the truncation error of every node that holds less than that charge, which
includes the clock generator's delay and latch nodes, and the phases then go missing. Neither option is kept.
These were hand runs outside CI, timed while other runs shared the machine.

## Merged fingers

Magic writes each drawn finger as a transistor of its own, so the extracted first integrator holds 295 transistors
where its schematic has 110 devices, and ngspice evaluates every one at every time point. scripts/merge_fingers.py
(`make merged`) writes the same netlist with the fingers of each transistor merged: fingers of one model, length
and finger width, with the same gate and bulk nets and the same pair of diffusion nets, become one device of that
finger with m copies, whose as, ad, ps and pd are the fingers' sums on each net over m. The 22 shorted MIM dummies
go, and every wiring capacitor stays. 295 fingers become 96 devices. signoff/lirette.toml gives it as integrator1's
`extracted` netlist, which signoff matches against the schematic (110 devices and 42 ports) and whose capacitance it
compares with Magic's (3124 fF both); signoff/integrator1.toml keeps Magic's own netlist.

A first version merged each transistor into one device of m x the width with ng fingers, as the schematic writes
them. Its DC currents were exact, but the kit's PSP model gives a multi-finger device less gate-drain charge than
the same fingers apart: a step on the gate of ota1's sinks (9 fingers) moved 20% less charge, and a loop run at tt
read 1.417 mW against 1.426 mW with Magic's netlist, in runs with tight tolerances as well. Copies of one finger
carry exactly the separate fingers' current and charge (tests/test_merge_fingers.py: DC, a gate edge and its
charge within 1e-6, where the ng form is 4 to 8% off).

Loop runs at tt, 25.6 MHz and +0.501 FS on the integrator with the drawn shields (note "ota1 common-mode feedback on
the drawn integrator", section "Fifth attempt"), each pair started together:

| netlist | tolerances | startup_cm | startup_swing | power | DC error | CPU |
|---|---|---|---|---|---|---|
| Magic's, 295 fingers | as written (reltol 2e-4, trtol 20) | 5.43 mV | 0.5413 | 1.4285 mW | 0.1% | 644 s |
| merged, 96 devices | as written | 5.21 mV | 0.5421 | 1.4283 mW | 0.1% | 478 s |
| Magic's | tight (reltol 5e-5, trtol 7) | 5.40 mV | 0.5443 | 1.4287 mW | 0.1% | |
| merged | tight | 5.19 mV | 0.5443 | 1.4284 mW | 0.1% | |

With either tolerance the merged netlist keeps the swing, the power and the DC error of Magic's netlist within
0.05%, but reads startup_cm 0.21 mV lower (4% of the figure, 2% of the row's 10 mV). The tolerances move each
netlist's startup_cm by only 0.02 to 0.03 mV, so the difference comes from the netlists, not the solver. The
shorted MIM dummies are not its cause (the merged netlist with them kept reads 5.21 mV too); its cause is not yet
found. The merged netlist costs 0.74 of Magic's. Against the schematic integrator the loop run costs about 1.04 times as much (548 s
against 529 s in two runs of the first, ng form started together), so every loop and agreement run of CI now
simulates the extracted integrator. make tt runs it too: 7 min 23 s on one core in a clean clone.

With the project's own extracted netlist, signoff checks that netlist against the schematic in every run, so the
planted fault ota1_tail_width, which changed only the schematic, left sndr_model with no figure instead of a
failing one (clean-clone CI of commit bc3fff4). The patch now makes the same slip in the drawing too (tail fingers
of 1.175 um), and the fault's build step redraws, extracts and merges the integrator in the copy; a run of
`signoff run signoff/lirette.toml --only faults` read sndr_model 66.3 to 78.5 dB under the fault, six of its eight
points under 78 dB (the run was stopped in its clean baseline, after the faults had run).


## A slower machine

On the machine of a later session, the clean-clone CI of the unchanged commit 754a516 took 2582 s and 282.0
core-minutes, over both the 40 minutes and the 200 core-minutes. Its 15 loop runs took 739 to 886 s each and the
agreement run 1598 s. The clean-clone CI of commit 6cf9d47, whose decks differ only in the OTAs' reset gates, took
2207 s and 252.4 core-minutes, with loop runs of 641 to 848 s and the agreement run at 1445 s. Every loop run of
both went through on its first attempt.

The decks are not the cause. A 63-cycle copy of the tt, 25.6 MHz loop deck, run beside a few other simulations,
took 293 s, which is about 680 s for a whole run, against the 446 to 500 s of one run alone recorded above, and a
whole copy of the same deck took 673 s beside four other runs and reproduced the CI run's figures to the last
digit. Since a CI run is bound by its CPU time on 8 cores, both the wall
time and the core-minutes grow with the machine, and the budget needs about a fifth less loop cost to hold on this
machine.

One cut was tried on copies of the tt, 25.6 MHz deck of the run of commit 754a516, each against that whole copy
as written:

| reltol | result |
|---|---|
| 2e-4 (as written) | 144 cycles, the CI run's figures |
| 5e-4 | timestep too small 6 cycles after enable |
| 1e-3 | timestep too small at enable |

Neither looser tolerance is kept. The time points of a cycle gather at the clock edges and at the strobe, with a
median step near 30 ps there, so the edges rather than the tolerance set the cost. A step ceiling scaled with the
period at 6.4 MHz would trim only the four 6.4 MHz runs and was not tried. These were hand runs outside CI.

## Solver options and the step ceiling, measured again

Copies of the tt loop decks of the clean-clone CI of commit 57eece0 (both integrators extracted), cut to 48 cycles
after enable, were each run on one core with `rusage all` beside a tight reference (reltol 1e-5, trtol 7, abstol
1 pA, vntol 1 uV, 0.2 ns step ceiling). Each row compares the comparator's bits and x1 and x2 at the end of every
phi2 with the reference's. Iterations are the count to go by, since the CPU times were taken with up to eight runs
on the machine.

| copy | transient iterations | time points (rejected) | against the reference |
|---|---|---|---|
| 25.6 MHz, as written (2 ns ceiling) | 63817 | 15917 (4206) | same bits, x1 within 0.17 mV, x2 within 3.0 mV |
| 25.6 MHz, option newtrunc | 63817 | 15917 (4206) | identical counts: the option changes nothing in this build |
| 25.6 MHz, option maxord=3 | 63817 | 15917 (4206) | identical counts: gear stays at order 2 |
| 25.6 MHz, 1 ns ceiling | 64915 | 16547 (4169) | same bits, x2 within 0.7 mV |
| 25.6 MHz, 4 ns ceiling | 63585 | 15671 (4209) | same bits, x2 within 4.3 mV |
| 6.4 MHz, as written (2 ns ceiling) | 69984 | 18931 (4224) | same bits, x2 within 0.74 mV |
| 6.4 MHz, 5 ns ceiling | 66050 | 16893 (4254) | same bits, x2 within 0.22 mV |
| 6.4 MHz, 7.8 ns ceiling (a twentieth of the period) | 65370 | 16479 (4258) | same bits, x2 within 0.84 mV |
| 6.4 MHz, 15.6 ns ceiling | 64859 | 16203 (4272) | same bits, x2 within 1.45 mV |

About 230 points of a 25.6 MHz cycle fall in the 2 ns after each clock edge and around the strobe; the ceiling
sets only the dozen or so between them, so no ceiling cuts the 25.6 MHz runs. A ceiling of a twentieth of the
period would cut the four 6.4 MHz runs by about 7% of their iterations, some 3 core-minutes of CI, which is too
little against the budget's excess of 30 to 40 core-minutes to be worth a change of those decks' time points; it
was not taken. A quarter of every run's time points are rejected ones, at the edges, and none of the options tried
lowers that count without loosening the tolerances that the note's first sections show are needed.

The clean-clone CI of commit 0afa43e, whose loop decks differ from those of commit 57eece0 only in eight of ota2's
switch widths, took 1773 s and 197.3 core-minutes, within the budget, with loop runs of 483 to 637 s and the
agreement run at 1036 s, against 587 to 763 s and 1243 s in the run of commit 57eece0 (2047 s, 228.6 core-minutes).
The difference is again the machine's, so ci-cpu-budget stays open in the pending list.
