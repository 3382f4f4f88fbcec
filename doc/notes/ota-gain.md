# Folded-cascode gain

## What failed

The first ota1 was a plain folded cascode with the planned currents (175 uA per input device, 350 uA per sink).
Its DC gain was 45.6 dB at tt against the 50 dB row, with every device in saturation.

## Cause

The low-voltage NMOS has little output resistance at the low drain voltages that the output swing allows. The
fold nodes must sit near 0.2 V so that the outputs reach vcm - 0.2 V at 1.08 V, and there the sinks show an Early
voltage of 1.6 to 2.5 V and the NMOS cascodes a gm/gds of 16 to 20. Longer channels help little (gm/gds 22 at
L=1, 27 at L=2 and 33 at L=4 at 0.25 V), so the NMOS side limited the output resistance to about 80 kohm. The
PMOS side reached 300 kohm.

## Fix

Both NMOS cascodes are gain-boosted. Each booster is a PMOS pair that compares its fold node with a reference,
an NMOS mirror load, and a PMOS follower that lifts the result to the cascode gate. The reference is the `vbnc`
pin, which the bias block now drives with the drain voltage of its replica sink (about 0.22 V), so the OTA's fold
nodes and the replica sink sit at the same voltage and their currents match. vbnc is therefore a fold-node
reference, not a cascode gate voltage. The DC gain is now 59.7 to 62.9 dB over the corners.
