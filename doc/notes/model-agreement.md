# Agreement of the model with the transistors

The row rms_agreement compares the first integrator's RMS output over 256 cycles at a -6 dBFS DC input
(10^(-6/20) of full scale) between a transistor loop run and the model. Two closed loops drift apart by chance at
a DC input, so the model does not run its own loop. Its first integrator replays the transistor run's bitstream
and input from the transistor state at release, noise-free.

## Bench

The command bench `agreement` (scripts/agreement_bench.py) runs the loop deck at tt and 25.6 MHz for 280 cycles
with the same cells as the loop bench, the first integrator as its schematic, and saves ready as well. Each
first-integrator state is read 0.5 ns before phi2 falls, in full-scale units, with the decision that this phi2
integrated. The replay starts from the state at the last phi2 before ready rises and runs
x1[n+1] = x1[n] + a1 (ud[n] - v[n]) with the model's leak and settling. The first integrator's gain, time
constant, slew rate and window come from the model bench's own decks (capacitor, clock generator and ota1), run
again in the same folder. Its offset is left out, because the offset run needs the integrator that the loop runs
as a schematic here.

The figure is |RMS(model) / RMS(transistors) - 1| in percent. tests/test_agreement.py holds the cases that the
figure must tell apart: an ideal pair with a1 0.05% apart in either direction reads below 10%, and a1 halved (an
8 pF integrating capacitor) reads above 10%. It also checks that each state is paired with its own decision on a
synthetic run, and that a run without ready, without enough cycles, or with garbled samples fails.

## Figures

`signoff sim signoff/lirette.toml agreement --corner tt` on commit 1c54fec:

| figure | value |
|---|---|
| RMS of x1, transistors | 0.1623 of full scale |
| RMS of x1, model replay | 0.1630 of full scale |
| rms_error_pct | 0.46% |
| solver attempts | 1 |

An ideal replay (model defaults, no leak or settling) of an earlier transistor run of the same circuit and deck read
0.59%, and the same replay with the decisions shifted by one cycle read 21.8%, which confirms the pairing of states and decisions. The largest
difference between the two trajectories over the 256 cycles is 0.027 of full scale, where the transistor
integrator's gain error accumulates.

## Cost

The transistor run is one extra loop run of 280 cycles: 868 s of one core (14.5 minutes) on a quiet machine, and
the replay's block decks add about 12 s.
