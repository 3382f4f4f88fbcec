# Comparator latch balanced while powered down

## What failed

After the strobe delay was rebuilt, the powerdown bench read 258.9 uA at ff, 85 C and 1.32 V, against 1 uA.

## Cause

The operating point did not converge by gmin stepping, and source stepping found the comparator's SR latch in its
balanced state, with v and vb both at 0.656 V. While powered down the strobe is low, so both latch inputs are low
and the latch keeps whatever state it has. It has three, and the balanced one draws crowbar current in the latch,
the DAC select NANDs and the output buffer. With the clock stopped nothing in the transient moves it away. The
previous clock generator passed because its operating point happened to converge by gmin stepping (0.755 uA with
the same deck), and two other strobe delays we tried did too, so the figure depended on the solver's path.

## Fix

The clock generator clears v while it is disabled, with a 1 um NMOS from v to ground gated by sleep. It is stronger
than the latch's series pull-up, so powered down the latch has one state, v low and vb high, whatever the solver
does. The device is off while enabled and releases v before the logic wakes.

## Results

The powerdown bench (ff_cold at 85 C, schematic) reads 0.692 uA. Gmin stepping still fails and source stepping
converges, now to v low. With a nodeset that starts v high and vb low the same deck reads 0.691 uA with v at 3 uV.
The clock generator bench figures are unchanged within 10 ps, since v gains only the drain of the clear device.
