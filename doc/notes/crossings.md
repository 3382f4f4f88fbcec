# Corner crossings

Before the corners count as closed, each block's shortest bench was run once at the crossings that the
specification's ranges allow, through `make crossings` (crossings/crossings.toml, outside CI). The first
integrator is its extracted layout there, the other blocks their schematics.

| crossing | transistors | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_bcs | ss | -40 C | 1.08 V | bcs |
| ff_hot_low | ff | 85 C | 1.08 V | wcs |
| tt_bcs | tt | 27 C | 1.2 V | bcs |
| tt_wcs | tt | 27 C | 1.2 V | wcs |

## Results

One run of `make crossings` on the circuit of the clean-clone sign-off named in the README, with ota1_ac already
loaded by integrator2's halved capacitors. Limits are the specification's where it has a row, and the block's own
targets elsewhere.

| row | limit | ss_cold_bcs | ff_hot_low | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| ota1 gain (dB) | at least 50 | 60.5 | 59.3 | 61.8 | 61.9 |
| ota1 phase margin (deg) | at least 60 | 60.5 | 74.2 | 72.1 | 73.3 |
| ota1 common-mode margin (deg) | at least 45 | 97.1 | 96.2 | 96.9 | 95.2 |
| ota2 phase margin (deg) | at least 60 | 81.7 | 82.5 | 80.1 | 82.1 |
| ota2 common-mode margin (deg) | at least 45 | 84.2 | 87.5 | 86.8 | 86.9 |
| i1_settle, extracted (%) | at most 0.05 | 0.074 | 0.160 | 0.021 | 0.078 |
| non-overlap (ns) | at least 0.4 | 1.07 | 0.80 | 0.76 | 0.76 |
| latch margin before p2d (ns) | at least 5 | 14.7 | 15.6 | 16.1 | 16.1 |
| comparator at +1 mV and -1 mV behind the adder | right | right | right | right | right |
| switch tau, 1 pF and 500 ohm (ns) | at most 1.5 | 1.44 | 0.57 | 0.60 | 0.60 |
| powered-down current (uA) | at most 1 | no value | 0.60 | 0.022 | 0.022 |

## Failures

- i1_settle misses at three of the four crossings, as it does at ss_hot, ss_cold and tt on the extracted netlist
  (note "First integrator layout"). The worst case is ff_hot_low, 0.160%, where fast transistors at 85 C and 1.08 V
  meet the largest capacitors. It stays under the pending row of i1_settle, whose fix covers these cases too.
- The powerdown bench gave no value at ss_cold_bcs: its operating point failed, and ngspice's transient fallback
  stopped with "timestep too small". The powered-down current row is judged only at ff, 85 C and 1.32 V, where
  it reads 0.72 uA, so this is a bench failure at a corner the specification does not ask for. It is not mended
  yet.
- ota1's phase margin at ss_cold_bcs is 60.5 degrees, met with little margin. Its cause was not looked into.

Everything else holds at every crossing.

## After the third settling attempt

ota1's phi2 refresh switches and booster followers were then changed (note "First integrator layout", section
"Third attempt"). Only these benches were run again, with `signoff sim crossings/crossings.toml`, on the first
version of that fix (all six phi2 refresh switches at 4 um, the common-mode nets not yet quiet in the layout):

| row | limit | ss_cold_bcs | ff_hot_low | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| i1_settle, extracted (%) | at most 0.05 | 0.0032 | 0.0021 | 0.0091 | 0.0099 |
| ota1 gain (dB) | at least 50 | 60.4 | not run | not run | not run |
| ota1 phase margin (deg) | at least 60 | 61.4 | not run | not run | not run |
| ota1 common-mode margin (deg) | at least 45 | 96.0 | not run | not run | not run |

i1_settle then held at every crossing. ff_hot_low, ss_cold_bcs and tt_wcs, where it had missed, are now corners of
signoff/integrator1.toml, so CI runs the extracted integrator there. With the final fix (cmfb-side switches back at
1 um, quiet common-mode nets) `signoff run signoff/integrator1.toml` read 0.0001% at ff_hot_low, 0.0040% at
ss_cold_bcs and 0.0090% at tt_wcs; tt_bcs and ota1's bench at the crossings were not run again on it.

The powerdown bench was tried again at ss_cold_bcs. Its operating point fails at -40 C for ss and tt transistors
and for bcs and wcs passives alike, and also fails at -30 C. A 1 Tohm shunt on every node and the KLU solver did
not help. Starting the transient from zero (uic) gives 0.0032 uA at ss_cold_bcs, but the same start fails at the
specification's corner (ff, 85 C, 1.32 V), so the deck keeps its operating point. The cold case stays open in
signoff/pending as crossing-powerdown-cold.

