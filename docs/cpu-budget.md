# CI time

CI must land on a two-core machine within its 120 minutes, so we hold the whole of `.ci/run`
under 200 CPU-minutes, and under 45 minutes of wall time on eight cores. `make signoff` prints
each configuration's wall and CPU time. Every command bench leaves its own CPU time and that of
the simulators it ran in its run folder (`cpu_seconds.txt`, written by `benches/spice.py` at
exit), and `docs/cpu_budget.py` adds them up by bench:

    python3 docs/cpu_budget.py build/signoff/hak24e/spec "label"

## The budget of a6e8ab5

The clean-clone run of a6e8ab5 took 45.6 minutes of wall time. Its sign-off runs printed 292.6
CPU-minutes for `signoff/hak24e.toml`, 0.5 for `signoff/core.toml` and 1.7 for
`signoff/vco.toml`. The table below is printed by `docs/cpu_budget.py` from that run's folders.
It counts the spec runs of `signoff/hak24e.toml` (286.1 CPU-minutes); the other 6.5, which the
spec folders do not hold, are signoff's own work and the planted faults. During the last 25 minutes of the run two more
ngspice processes ran beside it, which lengthens the wall time a little and leaves the CPU time
as it is.

| Bench | Runs | CPU (min) | Share | Longest run, wall (min) |
|---|---|---|---|---|
| sequence | 4 | 70.6 | 25% | 24.0 |
| tx | 16 | 53.2 | 19% | 4.4 |
| pull | 6 | 47.2 | 17% | 9.7 |
| tune | 16 | 37.0 | 13% | 3.2 |
| model | 4 | 32.1 | 11% | 6.8 |
| release | 4 | 17.7 | 6% | 5.3 |
| start | 6 | 13.5 | 5% | 3.1 |
| pn | 4 | 9.5 | 3% | 2.5 |
| model_match | 4 | 2.9 | 1% | 0.8 |
| ctrl | 1 | 1.2 | 0% | 1.5 |
| flow | 1 | 1.2 | 0% | 1.7 |
| stab | 4 | 0.1 | 0% | 0.0 |
| all | 70 | 286.1 | 100% | |

## Where the time goes

Every carrier bench trims band code and VTUNE at every corner and sample with its own short
whole-circuit runs, because benches share no results. A trim is about nine 4 ns runs at 0.5 ps,
so trim searches take more than a third of all simulation time (37% of the ngspice time of a
loaded run of a22f63c, from the decks' and logs' times). The sequence starts last, because
signoff starts the benches in the order of the locked rows, and it runs 24 minutes a corner
here, so the end of the run keeps four cores busy. tx and tune run at ten mismatch samples as
well as the four corners, and pull runs ten held transients of 5 ns at 0.2 ps after its trim.

## Savings not taken yet

| Saving | Estimate | What it needs |
|---|---|---|
| a trim that predicts the code from the capacitance of two codes, then measures only the codes beside it | about a third of the trim runs, 30 CPU-minutes | a change to `benches/trim.py` and its tests, and a whole run to show the codes do not change |
| trim runs of 3 ns instead of 4 ns | a quarter of each trim run, 25 CPU-minutes | the carrier of the short runs checked against tx's at the slow corners, where start-up takes 2.4 ns |
| tx at the mismatch samples without the two pushing runs, which no sample row reads | about 9 CPU-minutes | tx told that it runs a sample |
| the sequence's idle stretches (before the first EN_OSC and during the off time) at a coarser step | about a fifth of 70 CPU-minutes | ngspice holds one maximum step for a whole transient, so the deck must be run in pieces with its state carried over |

Together these would bring hak24e to about 220 CPU-minutes. The push-pull configuration adds a
second top level of about the same size with its own sequence, so both together need roughly
half of today's time per row before both fit in 200 CPU-minutes. That is not met and stands in
`signoff/pending` as ci_time.
