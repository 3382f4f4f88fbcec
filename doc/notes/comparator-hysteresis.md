# Comparator hysteresis from the SR latch

## What failed

In the first version the StrongARM outputs drove a NAND SR latch through one inverter each. At ff_cold, with
10 uV alternating in sign every cycle, every decision came out opposite to the input. The comparator repeated the
complement of its last decision.

## Cause

The input capacitance of a NAND input depends on the state of the latch, so the two buffer inverters carried
different loads and fed different Miller charge back onto the StrongARM outputs while they were still close.
At 10 uV the integrated input charge is a few aC, and a fraction of a femtofarad switched by 0.1 V is much more.
With the latch removed the same bench decided correctly.

## Fix

A second inverter now sits between each first buffer and the latch, and the latch is a NOR latch fed by active-high
set and reset. Every node the StrongARM sees is reset to the same state each cycle, whatever the stored bit. The
alternating 10 uV test is right at ss_cold, tt and ff_cold, and the adder bench is right at ss_cold and ss_hot.
