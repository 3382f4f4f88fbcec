# Integrator signs in the first loop run

## What failed

The first whole-circuit run at tt integrated the input with the wrong sign. With a +0.5 FS input x1 moved by
+0.1 V in a cycle with v = -1 and by -0.3 V with v = +1, where the loop equations ask for +0.3 V and -0.1 V. x2 then
ran away, since its c2 and d2 branches added x1 with opposite signs.

## Cause

A sampling capacitor whose input plate is returned to vcm in the transfer phase moves the charge -C (u - vcm) into
the summing node, which inverts. The DAC plate goes the other way, from vcm to a reference, and the d2 plate follows
x1 directly, so neither of them inverts.

## Fix

The input pairs of integrator1 sample the opposite input (vinn on the plus side), and the c2 branch of integrator2
samples the opposite output of integrator1. The adder's feedforward pairs were already crossed for the same reason.
The next run moved x1 by +0.3 V and -0.1 V as expected, and x1 and x2 stayed within 0.2 V and 0.12 V
differential at +0.5 FS.
