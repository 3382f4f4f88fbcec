# Sequencer place and route

The sequencer (rtl/sequencer.sv) goes from RTL to a routed and filled database through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2. `bash scripts/flow_sequencer.sh` runs the flow's Makefile with
flow/sequencer/config.mk, then times the final database in two OpenROAD sessions of its own, one for each corner,
with flow/sequencer/report.tcl. It is the command bench `flow`:

```
[[bench]]
name = "flow"
command = "bash scripts/flow_sequencer.sh"
no_corners = "the flow script times its own slow and fast corners on one routed database"
```

All output goes under $SIGNOFF_DIR, or build/flow/ for a hand run. The flow writes its results, logs, reports and
objects below WORK_HOME there, and nothing below $FLOW_HOME or the source tree. The flow stops at `make finish`,
because its `make lvs` fails as installed.

## Figures

| figure | meaning |
|---|---|
| setup_slack_ns | worst setup slack of the slow and fast corners |
| hold_slack_ns | worst hold slack of the slow and fast corners |
| route_violations | violations left by the detailed router, plus those found by a DRC check of the final database |
| setup_slack_ns_slow, _fast, hold_slack_ns_slow, _fast | slack at each corner |
| electrical_violations_slow, _fast | slew, capacitance and fanout violators |
| timed_endpoints_slow, _fast | endpoints seen by the timer |
| route_drc_violations, final_drc_violations | the two parts of route_violations |
| synth_cells, synth_area_um2 | cell count and area after synthesis |

The script exits non-zero and prints no figure when a flow step fails, a report or log is missing, OpenROAD
reports an error, or a figure cannot be read back.

## Settings

- CORNERS = slow fast with the platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C), so
  the flow repairs hold at the fast corner as well. HOLD_SLACK_MARGIN is 0.1 ns.
- The die is 100 um square with a 65 um core. The platform's TopMetal ring needs its 17.5 um margin, and with a
  smaller core its TopMetal stripes do not fit (PDN-0185 at a 35 um and a 55 um core).
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because Liberty's fanout limit of 8 also binds the clock tree.
- The tree is built with SKIP_CTS_REPAIR_TIMING = 1. POST_CTS_TCL (flow/sequencer/post_cts.tcl) sets
  ::clock_tree_built, reads the SDC again so that the clock is propagated, and then repairs timing and legalises.
  SDC_FILE is unset at that stage, so the path is passed as SEQUENCER_SDC.
- MAKE_TRACKS uses pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and FASTROUTE_TCL uses a layer
  adjustment of 0.3, because the platform's tracks miss the cells' grid.
- FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells break rule M1.b.
- The RTL is read by the slang front end (SYNTH_HDL_FRONTEND = slang). OR_SEED is 1.

## Constraints

The clock is 39.0625 ns (25.6 MHz) with 0.2 ns setup and 0.05 ns hold uncertainty. Inputs are driven by
sg13g2_buf_4, outputs carry 10 fF, and rst and ready have an output delay of 20% of the period.

Enable is asynchronous. Its release is retimed by the two-stage synchroniser, and the Gray counter only moves once
the second stage is high, so no flip-flop has to meet recovery or removal within one cycle. The SDC therefore
keeps a one-period bound on enable with `set_max_delay -ignore_clock_latency` and removes its hold checks with
`set_false_path -hold`.

Timing is taken on 6_final.odb with one corner's Liberty loaded, parasitics extracted by OpenRCX with the
platform's rules, the clock propagated and a 5% derate (`set_timing_derate -early 0.95 -late 1.05`).

## Results

Last run: `signoff sim build/flow/lirette.toml flow --out build/flow/sim -j 1`, in build/flow/sim/spec/flow/tt/.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 29.844 ns | 30.55 ns | 29.844 ns |
| hold slack | 0.3947 ns | 0.1358 ns | 0.1358 ns |
| electrical violations | 0 | 0 | |
| timed endpoints | 13 | 13 | |

The router ended with 0 violations, and the check of the final database found none. Synthesis gave 22 cells
(459 um2), and the flow inserted one hold buffer. The run took 42 s of wall time and 50 core-seconds (user and
system time, children included).

## Traps

- `drt::check_drc`, run after `extract_parasitics` in the same session, reported 52 spacing, short and min-area
  faults on a database that the same check finds clean when it runs alone, and the router's log agrees with the
  latter. report.tcl runs the check right after `read_db`.
- The platform's power grid fails with PDN-0185 on a small core, which set the die size above.

## Planted logic fault

The fault tests/faults/sequencer_early_release.patch stops the reset counter at the Gray code of 14, so ready rises
one cycle early. Run by hand, the sequencer testbench printed 19 failures and exited 1. In the clean-clone
sign-off of commit 1a68d20 the fault was still not caught, because the testbench ended with `$fatal` on a mismatch.
The bench command then exited non-zero, and signoff took the run as one that gave no value rather than as a row
that went from pass to fail.

The testbench now ends with `$finish` whatever it found, and the counts it prints carry the verdict. The row
logic_bench judges them in the sign-off, and `make logic` fails unless both are zero. A crash, a compile error or
a missing count still fails both.
