# Output load wired backwards

## What failed

The power-down bench read 333 uA at ff, 1.32 V and 85 C, and an earlier hand run drew 0.5 mW with enable low.

## Cause

The bench loads bitstream and ready with a kit buffer (sg13g2_buf_1), whose subcircuit lists the output first
(X A VDD VSS). The instance named the pins the other way round, so the buffer drove the bitstream pin from a
floating input and fought the modulator's own output inverter.

## Fix

The load buffers take their input on the second pin in loop.sp and powerdown.sp. The power-down current fell to
1.34 uA, and to 0.75 uA once the clock generator was gated (note "Clock generator leakage when powered down").
