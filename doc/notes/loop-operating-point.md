# Operating point at ss_cold

## What failed

The loop bench stopped at ss_cold before its first time point: gmin and source stepping failed, the transient
operating point failed, and every node came out NaN. The blocks alone converged at ss_cold, and the first and
second integrators together did not.

## Cause

While one input pair holds its sample, both of its plates have no DC path, and the same holds for the idle c2 and
feedforward plates. At -40 C the off switches leak so little that the Jacobian is nearly singular at those nodes.
A 1 Tohm shunt on every node did not help.

## Fix

The loop and settling benches set `rshunt=1e10`, 10 Gohm from every node to ground. It draws under 0.1 nA a node,
which moves a held 1 pF plate by under 4 uV in a 40 ns cycle. The power-down bench, which converges without it,
does not use it, so its leakage is not inflated.
