# Clock generator supply current

## What failed

The budget is 150 uA at 25.6 MHz and 40 uA at 6.4 MHz, including the switch drive. benches/clock_generator.sp gave
268 to 280 uA at 25.6 MHz over the corners and 69 uA at 6.4 MHz at tt.

## Cause

The bench loaded each line with a MIM capacitor from an early estimate, 7.6 pF switched per cycle in all, and the
drivers were sized for those capacitors. The switch lists of the cells give much less on the phases and the delayed
lines and more on the chopper. We now load each line in the bench with one device per kind of switch, of the summed
width of that kind, with source and drain at the voltage it passes (vcmi, vcm or a reference), plus a wire estimate
of about 0.17 fF/um over the route. One um of gate takes 1.5 fF (NMOS at vcmi), 1.3 fF (NMOS at vcm) and 1.0 to 1.2
fF (PMOS) from a full swing at tt.

| line | switch gates | load with wire | old estimate |
|---|---|---|---|
| p1 | 84 um NMOS | 0.21 pF | 0.8 pF |
| p2 | 92 um NMOS | 0.22 pF | 1.0 pF |
| p1b, p2b | 24 um PMOS | 0.11 pF | 0.2 pF |
| p1d, p1db | 140 um NMOS, 140 um PMOS | 0.27, 0.23 pF | 0.6 pF |
| p2d, p2db | 20 um NMOS, 20 um PMOS | 0.06 pF | 0.6 pF |
| e1, o1 | 56 um NMOS | 0.15 pF | 0.3 pF |
| e2, o2 | 40 um NMOS | 0.11 pF | 0.3 pF |
| e1d, o1d and complements | 160 um NMOS, 160 um PMOS | 0.28, 0.23 pF | 0.4 pF |
| e2d, o2d and complements | 120 um NMOS, 120 um PMOS | 0.21, 0.17 pF | 0.4 pF |
| fbp, fbn | 20 um NMOS | 0.08 pF | 0.3 pF |
| fbpb, fbnb | 40 um PMOS | 0.10 pF | 0.3 pF |
| chop, chopb | 180 um NMOS, 160 um PMOS | 0.44 pF | 0.2 pF |

The DAC selects are light because the reference switches are now single devices (the references sit within 0.4 V of
a rail). Every other complement drives the PMOS of a transmission gate that passes vcm, an input or an OTA output,
so none can go. Per cycle the loads take about 2.7 pF of charge from the supply, of which about 1.1 pF is the wire
estimate.

With these loads the old drivers drew 126 uA at tt. The whole circuit has always had the real switch gates, so the
clock generator there never drew near 270 uA, and the power figures of the loop runs already held its real current.
The same bench run showed two timing faults that the estimates had hidden.

- The non-overlap fell from 0.81 to 0.64 ns at tt. Phase 1 waits for p2d, whose driver was sized for 0.6 pF and now
  sees 0.06 pF, so p2d fell well ahead of the other delayed lines.
- chop crossed mid-supply 0.27 ns after p1 rose, since its driver was sized for 0.2 pF and sees 0.44 pF.

Without any load the old cell drew 42 uA at tt, most of it in drivers two to ten times wider than the loads
need.

## Fix

- Every driver and predriver is sized to its line's real load for a rising edge of about 0.25 ns at tt and 0.4 ns
  at the slow corners.
- The plain phases and the even and odd selects fall about twice as fast as they rise, so they open well ahead of
  their delayed copies. p1d and p2d also fall fast, since their fall starts the other phase, and they stay about
  0.33 ns behind p1 and p2 at tt.
- The slow stages of the delayed phases have L = 0.4 um (was 0.22 um), since the smaller buses that follow them
  load them less.
- The DAC selects, and e2d, o2d and their complements, switch faster than their loads alone would need. With them
  at 0.4 ns the first integrator at ss_hot (i1_settle, schematic, with the OTAs of that time) left 0.297% of its
  step. With the DAC selects at 0.13 ns it left 0.225%, against 0.291% with the old cell in the same deck. The
  error fell from 0.297% through 0.280, 0.260, 0.244 and 0.232% as the DAC drivers grew by 1.5, 2.3, 3.5 and 5
  times, so it is the reference switches' edge that counts. With the present OTAs the same bench reads 0.086%,
  against 0.104% with the old cell. These sizes cost about 3 uA at tt.
- The chop and chopb drivers are 4.4 um NMOS (were 2 um) for their 0.44 pF.
- The header is 200 um (was 400 um) and the driver footer 30 um (was 60 um). With a header twice as wide the
  rising edges are 5 to 11% faster at ss_cold.
- The strobe delay has no capacitor (note "Strobe delay on an rppd resistor").

## Results

benches/clock_generator.sp, schematic, with the loads above, 25.6 MHz. The old cell is the one before this change
in the same bench.

| corner | non-overlap, old / new (ns) | chop ahead of p1, old / new (ns) | p1d / p2d after p1 / p2 (ns) | slowest edge at a load (ns) | supply, old / new (uA) |
|---|---|---|---|---|---|
| tt | 0.64 / 0.76 | -0.27 / 0.02 | 0.33 / 0.35 | 0.29 | 126 / 112 |
| ss_hot | 0.98 / 1.16 | -0.42 / 0.05 | 0.49 / 0.53 | 0.42 | 110 / 97 |
| ss_cold | 0.93 / 1.07 | -0.42 / 0.04 | 0.40 / 0.44 | 0.38 | 110 / 97 |
| ff_cold | 0.43 / 0.51 | -0.19 / 0.01 | 0.23 / 0.24 | 0.20 | 145 / 129 |

At 6.4 MHz and tt the cell draws 28 uA against 40 uA. The non-overlap spreads over corners as before (note "Delayed
phases and non-overlap over corners"). chop toggles in the gap before p1 rises. It can toggle no earlier, since the
flag that drives it is written only once p2 and p2d are both low, and a toggle early in phi1 is harmless while both
integrators hold. The selects alternate, and nothing rises while disabled.

In the whole circuit at tt and 25.6 MHz the clock generator draws 84 uA. This is a 40-cycle copy of the loop deck
with the clock generator on its own supply source, averaged over cycles 20 to 40 after enable. On the previous loop
deck (reltol 1e-4) the old cell drew 97 uA in the same measurement, on the SPARSE solver because its operating point
failed on KLU, and an earlier sizing of the new cell with slower DAC selects drew 80 uA. The top level carries no wire estimate on the clock lines, which the bench
puts at about 34 uA at tt.

Powered down at ff, 85 C and 1.32 V the whole circuit draws 0.73 uA (powerdown bench, ff_cold with 85 C), against
0.76 uA before.

The switch gates are now most of the current. The largest single load is the output chopper of ota1 (four
transmission gates of 80 um a device), which takes 0.44 pF on each chop line, about 13 uA at tt.
