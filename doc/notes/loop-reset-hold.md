# Integrator outputs during the reset

## What failed

While the sequencer holds rst high, the reset switches of each OTA tie its outputs to vcm, and the loop starts from
the state they leave. The loop bench now prints both common modes at the end of the last phi2 of the reset (cycle
17 after enable, release_cm1_mv and release_cm2_mv). In the clean-clone CI of commit 754a516, run again in this
session, they read:

| run | x1 at release | x2 at release |
|---|---|---|
| ss_cold, 25.6 MHz | +116.2 mV | +71.1 mV |
| ss_hot, 25.6 MHz | +66.6 mV | +19.2 mV |
| tt, 25.6 MHz | +30.1 mV | +10.3 mV |
| tt, 25.6 MHz, mismatch samples 1 to 5 | +5.5 to +46.9 mV | +4.7 to +13.5 mV |
| ff_cold, 25.6 MHz | +24.8 mV | +8.9 mV |
| 6.4 MHz, every corner | +5.3 to +58.0 mV | +2.2 to +29.7 mV |

x1 then took about 13 cycles to come within 12 mV at ss_cold, 25.6 MHz. Through the reset both levels are steady
from cycle 8 on, so the start of the reset plays no part.

## Cause

During the reset ctrl is held at vbn, so the sinks carry the bias block's replica current. The tops and the tail,
mirrored from vbp, do not match that exactly, and the difference, a few uA at 25.6 MHz and a quarter of that at
6.4 MHz, flows through the 2 um transmission gates to vcm. At ss_cold and 1.08 V each device of a gate at mid-supply
sees about 0.54 V of gate drive, close to its threshold, so the gate's resistance is high and the outputs stand
well off vcm.

Copies of the ss_cold, 25.6 MHz loop deck of that run (build/diag, 20 and 30 cycles) with only the reset gates
widened, in ota1 and ota2 alike (drain and source areas left as drawn):

| reset gates, ota1 / ota2 | x1 at release | x2 at release |
|---|---|---|
| 2 um / 2 um (the run as it was) | +116.2 mV | +71.1 mV |
| 10 um / 10 um | +38.3 mV | +10.4 mV |
| 20 um / 20 um | +12.1 mV | +4.2 mV |
| 24 um / 12 um | +8.8 mV | +8.4 mV |

The same 24 um / 12 um copy of the tt, ss_hot and ff_cold runs at 25.6 MHz, ss_cold at 6.4 MHz and mismatch
sample 5 read 1.7 to 4.3 mV for x1 and 1.8 to 3.1 mV for x2. x1 no longer drifts down after the release.

## Fix

ota1's reset gates are 24 um NMOS and PMOS, two 12 um fingers each, and ota2's are 12 um. The first integrator is
redrawn with them: DRC is clean, LVS matches, and i1_settle on Magic's netlist reads 0.00099 to 0.0200% over the
seven corners of integrator1's configuration (0.0016 to 0.0208% before). The powered-down current is unchanged
(1.528 uA at ff, 1.32 V and 85 C), because the leak that it carries is set by the OTAs' cascodes, not by the gates.

## Results

The clean-clone CI of commit 6cf9d47, whose loop runs simulate the redrawn first integrator:

| run | x1 at release | x2 at release |
|---|---|---|
| ss_cold, 25.6 MHz | +12.6 mV | +8.2 mV |
| ss_hot, 25.6 MHz | +4.0 mV | +2.8 mV |
| tt, 25.6 MHz, and at -0.5 and 0 FS | +2.8 mV | +2.2 mV |
| tt, 25.6 MHz, mismatch samples 1 to 5 | +0.5 to +4.1 mV | +0.8 to +3.0 mV |
| ff_cold, 25.6 MHz | +3.6 mV | +3.0 mV |
| 6.4 MHz, every corner | +0.6 to +2.3 mV | +0.5 to +1.8 mV |

The drawn gates leave x1 at ss_cold 4 mV further off than the copy with widened gates did, and x1 then stays within 10 mV
of target after the release. startup_cm reads 2.71 to 7.50 mV (6.56 mV at ss_cold and 25.6 MHz, where
it read 7.68 mV) and 2.21 to 6.64 mV over the mismatch samples, and startup_swing 0.55 to 0.82. Hand runs of the
loop bench at ss_cold and ff_cold with DC inputs of -0.5 and 0 FS (`signoff sim signoff/lirette.toml loop --corner
ss_cold,ff_cold --samples 0`) read the same release levels and startup_cm 5.85 to 7.85 mV.

## What is left

x2 still steps to 45 to 95 mV below target in the cycle after the release and takes about ten cycles to return. It
did so before as well, where it happened to start 70 mV above target at ss_cold. The step comes from ota2's
common-mode feedback: its sense plates are charged with ctrl at vbn, and the loop must move ctrl off vbn to balance
the OTA once it is released, which moves the outputs through the sense capacitors until the refresh capacitors
take the error out. Letting the common-mode feedback run through the reset would remove it, which is a change of
topology and waits for its review. Every loop row reads from cycle 64, long after the step has gone.

With the drawn second integrator in the loop (clean-clone CI of commit 93d01a1) the step is -12.6 to +3.8 mV over
the 15 loop runs in cycles 18 to 28, worst at ff_cold and 6.4 MHz, and -3.7 mV at tt and 25.6 MHz. The drawing's
rst and rstb lines couple onto ctrl and cmfb, and the falling rst at the release moves ctrl by about what the loop
needs: a copy of the tt run without those couplings read -47.9 mV in cycle 18 (note "Second integrator layout",
section "Common mode of x2 in the loop"). That is a coupling that the layout happens to give, not a design, and the
change of topology above still stands.

The widened gates also bear on the planned power-down state, in which the outputs are held at vss with the gates
open. There they hold 0.66 V across their off NMOS at ff and 85 C and leak 0.27 uA into vcm, against 0.10 uA with
2 um gates (note "Power-down current at every pin", section "Change planned for its review"). Today the outputs sit
at vcm while powered down and the gates add nothing.
