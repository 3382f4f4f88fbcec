# ota1 common-mode feedback on the drawn integrator

## What fails

With the extracted first integrator in the loop, startup_cm reads 10.51 mV at ff_cold, 6.4 MHz and +0.5 FS
against 10 mV (the schematic reads 3.75 mV at the same point). x1's common mode sits 7.3 to 10.5 mV above vcm from
cycle 64 on and alternates with the chopper, while x2's sits 3.2 to 3.8 mV above. The loop bench of CI still
simulates the schematic, and the open items ota1-cmfb-charge and loop-extracted-integrator1 hold the row.

## What the copies show

The switched-capacitor feedback holds the sense capacitors at vcm - vbn, so a charge q left each cycle on the held
nodes (cmfb, bp, bn, ap, an) moves the output common mode by q over the 2 x 50 fF of refresh capacitance, and any
difference between the sinks' needed gate voltage and the replica's vbn moves it one to one. The note "First
integrator layout" traced most of the drawn circuit's excess to the first kind: charge from the cmfb-side
switches and from clock lines beside the held nodes.

We ran copies of the extracted loop deck at ff_cold, 6.4 MHz and +0.5 FS (build/diag), each with one change to the
extracted netlist of the drawing of commit 9a42120 (the layout is unchanged since 650d5a3):

| copy | x1 common mode from cycle 64 | x2 common mode | startup_cm |
|---|---|---|---|
| d0: as drawn | 7.27 to 10.51 mV | 3.21 to 3.81 mV | 10.51 mV |
| d1: refresh in phi2 and transfer in phi1, the clocks of the twelve refresh switches exchanged | 14.24 to 16.91 mV | 0.75 to 1.29 mV | 16.91 mV |
| d2: d1 with 200 fF refresh capacitors | 8.22 to 11.11 mV | 0.66 to 1.25 mV | 11.11 mV |
| d3: as drawn with 200 fF refresh capacitors | 2.21 to 4.49 mV | 2.82 to 3.44 mV | 4.49 mV |

Moving the transfer to phi1 would take the refresh capacitors off the outputs while x1 settles in phi2, which is
what broke i1_settle at ss_cold with larger capacitors. It makes x1's common mode worse on the drawn circuit, since
the phi1 lines that run beside the held nodes then clock the transfer. Four times the refresh capacitance removes
only 6 of the 15.6 mV of d1, so about 7.7 mV of that copy's offset does not pass through the refresh capacitors at
all. D3TEXT

## Before a change is built

A change of the common-mode feedback's topology waits for its review. These copies say that it has to deal with
two parts. One is the charge on the held nodes, which larger refresh capacitors divide down. The other does not
scale with them, and its source is not yet shown. The next copies to run put the sinks' gate node (ctrl) and the
sense node (cmfb) each without its extracted coupling, and the schematic integrator with the extracted netlist's
device geometry, to find that source before a topology is chosen.
