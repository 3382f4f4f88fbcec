# OTA1 current over budget

ota1 draws 751 uA at tt against its 700 uA budget (ota2 draws 91 uA against 100 uA).
The architecture sizes ota1 exactly at the slew requirement, 350 uA in the tail and 175 uA in each PMOS source, so
there is no margin for the following effects.

- The tail's drain-source voltage is 0.45 V at tt and only 0.3 V at ss_hot, where the slew figure is judged, while
  the replica PMOS sits at 0.22 V. With the PMOS Early voltage at L=0.5 the tail carries 6% more at tt than at
  ss_hot. A tail sized for 175 uA per side at ss_hot therefore draws 377 uA at tt.
- The two cascode boosters take 12 uA.
- The PMOS sources are sized for 176 uA at ss_hot and give 180 uA at tt.

At ss_hot ota1 draws 721 uA and at ff_cold 785 uA. In slow mode it draws 192 uA against 175 uA, for the same reason
(the tail's drain voltage is higher still at a quarter of the current). The power budget of 1.3 mW has about 15%
margin to its 1.5 mW limit, which covers this, but the row should be rechecked with the whole circuit.

The bias block now draws 113 uA against its 40 uA budget, since the vbn replica was made eight units wide to hold
the output common mode under mismatch (note "Start-up common mode with mismatch"). With it the whole circuit takes
1.30 mW at tt and 25.6 MHz, at the 1.3 mW budget and under the 1.5 mW limit, and 0.34 mW at 6.4 MHz.
