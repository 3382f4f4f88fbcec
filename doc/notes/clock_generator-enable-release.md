# Runt phases when enable rises late in a clock-high half

## What failed

We raised and dropped enable at ss_cold over 14 cycles with the full switch loads. When the logic was released a
few tenths of a nanosecond before the clock fell, p1 rose for only about 1 ns and p2 began while p1d was still
high. For a moment p1d and p2 were both above 0.90 V, and p1d and o2 both above 0.86 V, so switches of both phases
were on together. The previous clock generator does the same when enable rises 2.5 ns earlier, which is the
difference between the two wake-up delays (6.5 ns and 4.0 ns at ss_cold), and there p1d and p2 were both above 1.09
V.

## Cause

Enable is not synchronised. Once enb falls in the clock-high half, phase 1 starts at once. Phase 2 waits for p1d,
which follows p1 by about 0.4 ns, so a phase 1 shorter than that delay leaves phase 2 free to start when the clock
falls.

## Status

This can happen only in the first cycle after enable rises, while the sequencer holds both integrators and their
common-mode feedback in reset for 16 cycles, so it does not reach the loop. A clean first phase would need enb to
be released on a clock edge by a flip-flop, which we did not add. Enable toggled at other points of the cycle gave
full pulses on every phase, select, DAC select, chop and strobe at ss_cold and ff_cold.
