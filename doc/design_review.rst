Design review
=============

The plan was reviewed twice before the circuits were built, by reviewers who had only the requirements and the
plan. The first review found eight faults, the second two more cases. The table keeps each failing case, how bad
it is, what was changed and the run that covers it. Figures are from the schematic unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The first swing figure compared two windows of the same run. An ideal loop near -0.5 FS reads 1.0 to 1.47
       by chance, and a railed integrator reads exactly 1.0.
     - breaks startup_swing, misses its fault
     - The steady-state swing is 1.1 times the ideal loop's largest state over 65536 cycles for DC inputs up to
       0.51 FS (x1 0.481 FS, x2 0.387 FS).
     - ``tests/test_loop_figures.py``: ideal waveforms across +/-1% of several inputs read 0.52 to 0.88, a
       railed one above 1.5.
   * - 2
     - Two closed loops compared at a DC input drift apart by chance, so the RMS agreement fails at random.
     - breaks rms_agreement
     - The model's first integrator replays the transistor bitstream and input from the transistor state.
     - ``agreement`` bench at tt: 0.46% on commit 1c54fec (note "Agreement of the model with the transistors").
       ``tests/test_agreement.py``: ideal pairs with a1 0.05% apart read below 10%, a1 halved (an 8 pF
       integrating capacitor) above 10%.
   * - 3
     - A comparator strobed at the end of phi1 decides after phi2 has begun at the slow corner, so the DAC
       follows the old bit.
     - breaks sndr at ss
     - The strobe rises about 3 ns into phi1, the StrongARM resets while it is low, and the SR latch alone drives
       the DAC selects.
     - ``benches/clock_generator.sp``: decision 0.44 to 1.86 ns at 10 uV and latch margin 13.7 to 17.7 ns
       before p2d at tt, ss_cold, ss_hot and ff_cold. The loop bench prints ``latch_margin_ns``.
   * - 4
     - OTA1 at 500 uA misses 0.05% settling of the worst step in the 18.7 ns window at ss_hot.
     - breaks i1_settle
     - OTA1 has gm of 2.6 mS or more and 176 uA of slew current per side at ss_hot (721 uA at ss_hot, 751 uA
       at tt).
     - ``benches/i1_settle.sp`` with ud = +0.5 and v = -1, DAC driven through the comparator and latch.
       x1 is read 0.5 ns before p2 falls. 0.044% at tt with an 18.1 ns window and 0.030% at ss_cold. 0.293% at
       ss_hot stands in the pending list after three recorded attempts.
   * - 5
     - A 192-cycle loop run of about 800 transistors costs about 20 minutes, and CI needs 15 of them.
     - breaks the 30-minute aim
     - The loop deck uses gear with trtol=30 and a 2 ns step ceiling, and saves eight vectors.
     - The circuit has 781 transistors, 298 of them in the sequencer and 208 in the clock generator. The first
       runs took 630 time points a cycle. The bench now takes about 260, and a 192-cycle run takes 19 to 21
       minutes of one core with eight runs sharing eight cores (1162 s at tt, 1204 s at ss_cold, 1266 s at
       ff_cold). The whole CI took 73 minutes on 8 cores, 71 of them in the spec check, with five of the fifteen
       loop runs repeated after an ngspice stall, against the 40-minute target and the 30-minute aim. That run
       is recorded as a miss of the aim.
   * - 6
     - OTA1 flicker reaches the input unshaped and doubled by (Cin + Cdac)/Cin.
     - breaks sndr_model
     - OTA1 is chopped at fs/2 at its ports, with the output chopper after the whole folded cascode.
     - ``benches/ota1_noise.sp`` with the chopper held: 77.4 dB below the -6 dBFS tone at tt and 76.2 dB at
       ss_hot, 11 to 12 dB over the 88 dB share, so the chopper stays. The ``model`` bench carries ota1's
       flicker with the chopper's unchopped fraction from integrator1's offset in both chopper states (0.002 to
       0.34 at the corners, 0.13 to 0.54 over the mismatch samples), and sndr_model reads 79.2 to 81.0 dB at the
       corners and 78.7 to 80.2 dB over the samples (note "Model parameters from block simulations").
   * - 7
     - At ss_cold the adder centred on vcm leaves a PMOS StrongARM pair about 0.5 V of Vsg.
     - breaks function_corners at ss_cold
     - The adder's comparator-side plates are reset to vcmi, the OTA input common mode from the bias block.
     - ``benches/comparator_adder.sp``: right decisions at 1 mV and 10 uV of either sign, 1.22 and 1.87 ns at
       ss_cold, 0.99 and 1.32 ns at ss_hot.
   * - 8
     - A 10/0.13 um transmission gate reaches 4.6 kohm at 0.54 V at ss_cold, so a 1 pF plate near vcm does not
       settle.
     - breaks function_corners and i1_settle at ss_cold
     - Every 1 pF path near vcm uses a 60/0.13 um gate, NMOS as 20 um fingers and PMOS as 10 or 12 um fingers,
       since PSP gives narrow NMOS and wide PMOS fingers a higher threshold (12 um PMOS fingers have the same
       on-resistance as 10 um ones, note "First integrator layout", section "Fewer, wider fingers").
     - ``benches/tgate_sweep.sp``: 0.94 kohm worst at ss_cold, 0.24 kohm at ss_hot, tau 1.44 ns with 1 pF and
       500 ohm.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A stuck chopper select, or an output chopper ahead of the current sources, leaves flicker in band while
       every row passes, since loop runs have no device noise. The plan's figures then give 77.3 dB.
     - breaks the 78 dB requirement unseen
     - The output chopper sits at the OTA's outputs, so the sinks, sources and boosters are all chopped. A bench
       of integrator1's offset charge in both chopper states with mismatch samples, feeding the model's unchopped
       fraction, comes with the model.
     - The ``model`` bench's offset run of the extracted integrator1, chopper held in each state, gives the
       unchopped fraction at every corner and sample (0.13 to 0.54 over the samples at tt). The fraction is
       read against a typical OTA offset of 1 mV, because without mismatch the OTA has none of its own (note
       "Model parameters from block simulations").
   * - R2
     - Phase margin was checked in phi2 only. In phi1 the feedback factor rises to about 0.92 and the load falls,
       so an OTA with 60 degrees in phi2 can have about 40 in phi1.
     - breaks ota1_pm and ota2_pm unseen
     - The AC benches build the integrator around each OTA in both phases with that phase's switches and loads,
       and print the smaller margin.
     - ``benches/ota1_ac.sp``: 74.4 degrees at tt and 65.1 at ss_cold in the worse phase.
       ``benches/ota2_ac.sp``: 84.1 degrees worst at tt.

Review of the first circuit
---------------------------

The first whole circuit was read again with its clean-clone sign-off, and diagnostic copies of its benches were run
outside the product. Figures are from the schematic unless a row says extracted. Rows L1 and L2 came from the runs of the drawn first
integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
     - i1_settle read 0.29% at ss_hot. In phi2 d2 ties the second summing node to x1, and ota2 (20 uA a side)
       recovered slowly from the d2 step, so x1 waited for it. With integrator2 replaced by 0.4 pF to a fixed
       voltage the same deck read 0.018%.
     - breaks i1_settle at ss_hot, and the layout makes it worse
     - integrator2's capacitors halved at the same ratios (c2 0.1 pF, d2 0.2 pF, 0.25 pF integrating), ota2 at
       twice the current (80 uA tail). ota1 unchanged.
     - ``benches/i1_settle.sp``, note "First-integrator settling at the slow corners": schematic 0.016% at ss_hot,
       0.010% at ss_cold. On the extracted first integrator the row then missed at tt, ss_hot and ss_cold; row L1.
   * - 10
     - The strobe delay drove a NOR input with a slow ramp, and the loop runs stalled on that edge, the same five
       of fifteen in two clean-clone CIs.
     - breaks the CI budget and makes CI depend on luck
     - A delay whose every gate input has logic-speed edges (note "Strobe delay on an rppd resistor").
     - ``benches/clock_generator.sp`` prints the slowest edge inside the delay. The loop bench prints
       ``solver_attempts`` for every run. In the clean-clone CI of commit 419200e 14 of 15 runs went through on
       their first attempt, and ff_cold at 25.6 MHz stalled twice at a clock edge (note "Time step of the loop bench"). In the
       clean-clone run of commit fb9d659, 13 of 15 went through on their first attempt, and tt at 0 FS (3.598 us)
       and ff_cold at 25.6 MHz (exactly 125 periods, "trouble with node vcm") on their second.
       With trtol 20 as written, all 15 went through on their first attempt in the run of commit fdc1b3c.
   * - 11
     - A loop run cost 20 to 28 core-minutes and CI 67 to 95 minutes before the rest of the specification existed.
     - breaks CI once the specification is built
     - The sequencer runs as its synthesised gates in Icarus through d_cosim, reltol 2e-4, 144 cycles after enable,
       fewer saved nodes. Each change was measured against a tight reference run.
     - Note "Time step of the loop bench": 498 s for a whole run at tt on one core, against about 1700 s before,
       with the same decimated level and power within 0.3% of the reference. .ci/run prints its wall and CPU time.
   * - 12
     - The clock generator seemed to draw 268 to 280 uA against its 150 uA share.
     - leaves no power for the ota2 fix
     - The bench's load estimates were three to four times the real switch gates. With the real gates the old cell
       drew 126 uA at tt, and with drivers sized to their loads and the DAC reference switches as single devices
       it draws 112 uA.
     - ``benches/clock_generator.sp`` with the switch gates of every cell as its loads (note "Clock generator
       supply current"), and power_fast in the loop bench.
   * - L1
     - On the extracted first integrator i1_settle read 0.056% at tt, 0.103% at ss_hot and 0.093% at ss_cold.
       Copies of the deck with parts of the wiring removed put it on two mechanisms: the refresh capacitors of
       ota1's common-mode feedback, whose plates carry 38 to 57 fF of wiring behind 1 um phi2 switches (ss_cold),
       and the cascode boosters, whose loop the wiring on gb, bq, bm and bs leaves ringing (tt, ss_hot).
     - breaks i1_settle on the drawn circuit, and the crossings
     - ota1's booster followers at 6 uA instead of 3 uA, and its four output-side phi2 refresh switches at 4 um,
       in the schematic and the layout (the cmfb-side pair stays at 1 um, row L2).
     - ``signoff/integrator1.toml``, extracted: 0.0120% at tt, 0.0234% at ss_hot, 0.0155% at ss_cold, 0.0026% at
       ff_cold, and 0.0001 to 0.0090% at the three crossings where it had missed, now corners of that
       configuration. Note "First integrator layout", section "Third attempt".
   * - L2
     - With the extracted integrator in the loop, x1's common mode stood 9.2 mV from its target at tt and
       alternated by about 8 mV from cycle to cycle. Charge left on ota1's floating cmfb node sets the common
       mode: a switch's channel charge each cycle (q over the 100 fF of refresh capacitance), and a line that
       toggles every cycle (chopb ran beside cmfb, 2.56 fF; q over the 300 fF of sense capacitance).
     - breaks startup_cm on the drawn circuit, and more with wider cmfb-side switches (20 mV at 4 um)
     - The cmfb-side phi2 switches stay at 1 um, and cmfb, ctrl and the refresh capacitors' plates are quiet nets
       in the layout, with a spare track on each side: chopb to cmfb is now 0.23 fF.
     - The clean-clone run of commit 093a354 ran every loop run on the extracted first integrator: startup_cm 2.6 to
       8.8 mV and 3.2 to 7.4 mV for the mismatch samples, but 10.25 mV at ff_cold and 6.4 MHz, which stays open.
       That run took 279 core-minutes, so CI's loop bench runs the schematic (pending list,
       loop-extracted-integrator1). A second attempt (a dummy on cmfb, 100 fF refresh capacitors) read 7.0 mV
       there but moved the schematic loop to 8.7 mV at tt, and was reverted. A third (switch gate stubs kept away
       from the held nodes) read 15.0 mV and was reverted, so the row stands unmet at 10.25 mV. Note "First
       integrator layout", section "Common mode in the loop".

Review of the drawn integrator and the model
--------------------------------------------

The circuit of commit 650d5a3 was read with its clean-clone sign-off, the loop bench run with the extracted first
integrator, the model run again on the sign-off's parameters, and copies of the AC benches run with the probe
moved. Rows 17 and 19 belong to the next piece of work and have no fix here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 13
     - The loop bench simulates the first integrator's schematic. With the extracted integrator the loop read
       startup_cm 9.18 mV at ff_cold, 6.4 MHz and 0 FS, and 10.51 mV at +0.5 FS. The charge that the cmfb-side
       switches and the layout's clock lines leave on ota1's held nodes sets the output common mode through the
       2 x 50 fF refresh capacitors.
     - blocks a release
     - The drawn refresh switches took their held node up beside their own clock's gate stub; grounded Metal2
       shields now stand between them, which took the clock coupling on the held nodes from 46.7 to 6.9 fF (fifth
       attempt, a change of floorplan). With it, the loop runs of CI on the extracted integrator read startup_cm
       2.70 to 7.68 mV, worst at ss_cold and 25.6 MHz, and 2.64 to 6.96 mV over the mismatch samples; ff_cold at
       6.4 MHz reads 5.77 mV (10.10 mV before).
       The aim of 7 mV is not met at the cold corners: the cmfb-side switches' channel charge is left, and the
       change of ota1's common-mode feedback that removes it waits for its review (pending list,
       ota1-cmfb-charge). A fourth attempt by size (100 fF refresh capacitors with 2 um switches) had met the
       row on the extracted integrator but took the schematic to 10.75 mV, and was reverted. Every loop and
       agreement run now simulates the extracted integrator, with each transistor's fingers merged into copies
       (m) of one finger, which costs about three quarters of Magic's finger-by-finger netlist.
     - Diagnostic copies with the held nodes' clock coupling taken out (3.03 mV against 9.41 mV), hand loop runs
       with the shields (note "ota1 common-mode feedback on the drawn integrator", section "Fifth attempt"), and
       the loop rows of the clean-clone CI of commit 1873c4b on the extracted integrator (1758 s, 197
       core-minutes).
   * - 14
     - ota1_ac and ota2_ac broke the common-mode loop across the series switch Xrs, outside the loop.
     - minor
     - The AC benches run a copy of the netlist in which Xrs ends on a node of its own, and the probe joins it to
       the sink gates, in series with Xrs.
     - ota1_cm_pm 89.4 to 94.5 deg and ota2_cm_pm 82.2 to 85.9 deg with the probe in series in the clean-clone CI
       of commit d40d4cb, against 94.3 deg at ss_cold across the switch (note "Cascode boosters and the hold-phase
       margin").
   * - 15
     - One seed's SNDR spread by up to 0.8 dB, and sndr_model_mismatch passed by 0.2 dB inside that spread.
     - major
     - The model's figure comes from the signal and noise powers summed over 64 seeds. The chopper residue (row
       16) took the worst point from 78.2 to 79.1 dB. The aim of 80 dB at every point is not met (pending list,
       sndr-model-margin): ota1's white noise costs 1.9 to 2.5 dB, and its cut does not fit the power left.
     - ``tests/test_model.py``: three disjoint sets of 64 seeds on one parameter set within 0.2 dB, one seed alone
       spreading over 0.4 dB. The clean-clone CI of commit d40d4cb: sndr_model 79.12 to 80.55 dB,
       sndr_model_mismatch 79.49 to 79.66 dB. Noise budget at every corner in the datasheet.
   * - 16
     - The unchopped fraction of ota1's flicker was the offset run's switch charge over a typical offset, with no
       physical link to the flicker, and cost up to 2.2 dB.
     - major
     - A residue deck places a slow 2 mV error in series with one input device's gate and compares x1's response
       with the chopper running and held. ota1_offset_v stays the DC offset.
     - ``benches/model_i1_residue.sp`` in the model bench, and the rows residue_held and residue_held_mismatch,
       which fail unless the held case reads 2 a1 a cycle within 10%. The clean-clone CI of commit d40d4cb: held
       1.034 to 1.055 at every corner and sample, residue 0.0001 to 0.0030.
   * - 17
     - ``make tt`` fails on a fresh machine and judges power_slow on a 25.6 MHz run.
     - major for users
     - ``make tt`` installs requirements.txt, the list that ``.ci/run`` installs, and runs a configuration that
       scripts/tt_config.py writes with the typical corner and the four rows that its one loop run makes
       (function_corners, startup_cm, startup_swing and power_fast at 25.6 MHz and +0.5 FS), on the extracted
       integrator. It prints the cycles done every 30 seconds from ngspice's own progress line.
     - ``make tt`` in a clean clone with an empty HOME on commit 6dec8ca: exit 0 in 7 min 23 s, with startup_cm
       5.27 mV and 1.428 mW.
   * - 18
     - The AC benches held slow low, so the quarter-bias mode was never measured, and ota1_pm had 3 deg of margin
       at ss_cold (61.4 deg at the ss_cold_bcs crossing).
     - minor
     - Both benches report the worst of slow low and slow high. The 65 deg aim for ota1 is not met after two
       recorded attempts on its boosters, which broke i1_settle on the extracted integrator (pending list,
       ota1-pm-aim).
     - ota1_ac and ota2_ac in both modes at every corner in the clean-clone CI of commit d40d4cb (ota1_pm 63.0 to
       73.3 deg, ota2_pm 78.7 to 83.6 deg), and at the crossings by hand (note "Cascode boosters and the hold-phase
       margin").
   * - 19
     - The powerdown bench counts vdd's current alone, and its operating point fails at -40 C.
     - minor
     - The bench now counts every pin (supply, vcm, references, inputs, ibias, clk, enable, slow), and the row's
       figure is their sum: 1.53 uA at ff, 1.32 V and 85 C against 1 uA, of which vcm carries 0.77 uA into the
       OTAs' NMOS cascodes behind their reset switches. The fix, outputs held to a rail or clamps in power-down,
       changes the OTAs' or the sequencer's topology and waits for its review (pending list,
       lirette:spec:powerdown_current). The -40 C operating point is not mended (pending list,
       crossing-powerdown-cold).
     - Hand runs of the powerdown bench at the row's corners and the crossings, a copy that fed the reset
       switches from sources of their own (note "Power-down current at every pin"), and the row in the
       clean-clone CI of commit 1873c4b (1.528 uA, open).

Review of the drawn loop and the power-down state
-------------------------------------------------

The circuit of commit 754a516 was read with its clean-clone sign-off, the loop waveforms of that run were read at
the end of both phases, copies of its ff_cold, 25.6 MHz loop deck were run with chosen switches made ideal, and the
power-down state and both common-mode feedback networks were worked through by hand. Rows 20, 24 and 25 and the
power-down rows 21 and 22 each need a change of topology, which is built only after a fresh review of the changed
plan; none of them is built yet. Row 23 is mended by size.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 20
     - startup_cm samples the integrator outputs only at the end of phi2. At the end of phi1 the second
       integrator's common mode reads 32.1 mV at ff_cold and 25.6 MHz (33.1 mV at 6.4 MHz), where the end of phi2
       reads 3.5 mV. With ideal switches ota2's feedback leaves a static error near 20 mV that the real switches'
       charge cancels at the end of phi2, the cmfb-side switches' charge at the fall of p2 adds about 20 mV through
       phi1, and the adder's switches move the phi1 level by about 50 mV.
     - blocks a release
     - Not built. The causes are to be removed in ota2, ota1 and the adder, and the figure taken at the end of
       both phases; each is a change of topology that waits for its review.
     - The copies of the ff_cold, 25.6 MHz deck of the clean-clone CI of commit 754a516 with chosen switches
       ideal. Open in the pending list (startup-cm-end-of-phi1).
   * - 21
     - powerdown_current with every pin counted reads 1.53 uA at ff, 85 C and 1.32 V against 1 uA (vcm 0.77 uA,
       vdd 0.72 uA). With enable low rst is high, so the reset switches tie both OTAs' outputs to vcm, and the NMOS
       cascodes leak from 0.66 V to ground. Holding the outputs at vss and driving the vcm reset switches only
       while enable is high would leave about 0.85 uA (hand estimate), so the clock generator's 0.31 uA of gated
       drivers also needs cutting for margin.
     - blocks a release
     - Not built. The change, worked through plate by plate, is in the note "Power-down current at every pin",
       section "Change planned for its review", and waits for that review.
     - The powerdown bench at ff, 1.32 V and 85 C in the clean-clone CI of commit 754a516 (1.528 uA, open), and
       again with the widened reset gates of row 23 (1.528 uA). A diagnostic copy of the planned static state
       reads 1.071 uA with those gates and 0.901 uA with 2 um gates, and finds its operating point at -40 C,
       so the estimate of 0.85 uA is not reached and the vdd leakage must be cut too (same note). Open in the
       pending list (lirette:spec:powerdown_current).
   * - 22
     - In power-down the plates of integrator1, integrator2 and the adder, and ap, an, bp and bn of both OTAs,
       have no DC path, and the operating point fails at -40 C. A disabled state of the clock generator with p2,
       p2d, o1, o1d, o2 and o2d high closes one switch on every plate.
     - major
     - Not built. The same planned change holds each plate (table in the note "Power-down current at every
       pin"), and waits for its review.
     - Open in the pending list (crossing-powerdown-cold).
   * - 23
     - The reset does not hold the integrator outputs at vcm. At the end of the last reset phase x1's common mode
       reads +116.2 mV at ss_cold and 25.6 MHz and x2's +71.1 mV, because the sinks, held at vbn, do not match
       the PMOS currents and the difference flows through 2 um transmission gates with little gate drive at
       mid-supply.
     - minor
     - ota1's reset gates are 24 um (two 12 um fingers) and ota2's 12 um, and the first integrator is redrawn
       with them (DRC clean, LVS matched, i1_settle 0.00099 to 0.0200% over integrator1's seven corners). The
       loop bench prints both common modes at release. With the second integrator's schematic x2 still stepped
       45 to 95 mV below target for about ten cycles after the release, because ota2's common-mode feedback is held
       at vbn through the reset (note "Integrator outputs during the reset"); with its drawing the reset lines'
       coupling onto ctrl and cmfb takes the step to -12.6 to +3.8 mV, which the layout gives by chance and which
       is no fix.
     - release_cm1_mv and release_cm2_mv of every loop run: 0.5 to 12.6 mV for x1 and 0.5 to 8.2 mV for x2 in
       the clean-clone CI of commit 6cf9d47 (worst at ss_cold and 25.6 MHz), against 116.2 and 71.1 mV in that of
       commit 754a516; copies of the ss_cold, 25.6 MHz deck with the gates widened step by step.
   * - 24
     - The cmfb-side switches' charge in both OTAs: transmission gates do not cancel at ss_cold, a dummy on cmfb
       gives back each cycle what it takes, and larger refresh capacitors only divide the error and slowed
       i1_settle.
     - major
     - Not built. The proposed phases (ap and an gates on p1 and p2, bp and bn switches on p1d and p2d) are a
       change of topology that waits for its review.
     - Open in the pending list (ota1-cmfb-charge). The drawn second integrator shows the same on ota2: its
       wiring's charge on the refresh network put x2 10.4 mV off target at tt, 100 fF refresh capacitors divide it
       to 4.6 mV and slow i2_settle to 2.67% at ss_hot, and startup_cm reads 9.25 mV at ss_cold in the
       clean-clone CI of commit 93d01a1 (note "Second integrator layout"; pending list, ota2-cmfb-charge). That
       9.25 mV was a second cause, mended by size: the 100 fF refresh capacitors did not settle through 1 um
       switches at ss_cold. With 8 um switches on their output-side plates x2 reads 2.5 mV there and at most
       7.2 mV over every loop run (mismatch sample 4), startup_cm 2.78 to 7.65 mV with x1 the worse at both cold
       corners, and i2_settle 0.083 to 1.58%, in the clean-clone CI of commit 0afa43e (same note, section
       "Refresh switches at ss_cold"); the change took i1_settle at ss_hot from 0.033 to 0.041%.
   * - 25
     - vcmi swings 23 mV between phases at ff_cold and 25.6 MHz, because several pF of switched plates return to
       a node with a 25 kohm source and 4 pF of decoupling.
     - major
     - Not built. A held vcmi is a change of the bias block's topology that waits for its review.
     - Open in the pending list (vcmi-between-phases).
