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

## Savings taken

At the mismatch samples tx leaves out its two pushing runs (VDD plus and minus 5%). The only row
that reads tx at the samples is output_power_mismatch, on pout_dbm, and no row reads pushing at
all. push_mhz_v is still printed at every corner, where the datasheet quotes it. Signoff sets
`SIGNOFF_SEED` to the sample's seed and leaves it empty at a corner. `spice.mismatch_seed` reads
it, and a missing or garbled seed stops tx before its first run.

The figures below come from `signoff sim signoff/hak24e.toml tx --corner tt --samples 0` before
the change and `signoff sim signoff/hak24e.toml tx --corner tt --samples 2` after it, both on
branch ci-trim.

| Run | Code | VTUNE (V) | Carrier (GHz) | Output power (dBm) | Pushing runs | CPU (s) |
|---|---|---|---|---|---|---|
| tt, before | 3 | 0.52418 | 24.148 | 4.0343 | 2 | 194.0 |
| tt, after | 3 | 0.52418 | 24.148 | 4.0343 | 2 | 223.8 |
| tt sample 1, after | 3 | 0.46307 | 24.150 | 4.2210 | none | 185.3 |
| tt sample 2, after | 3 | 0.53574 | 24.148 | 4.1290 | none | 204.4 |

The tt run after the change prints every figure exactly as before, and so do tx at ss_hot and
tune at tt (the same command with `--corner ss_hot`, and with `tune`, both `--samples 0`). The
CPU time of a run moved with the load that other work put on the machine. tx at tt took 223.8 s
after against 194.0 s before, and tx at ss_hot 294.7 s against 230.2 s, for the same decks. The
saving is therefore taken from the pushing decks alone. The two decks of the tt run take 63.3
CPU-seconds together when they are run by hand, so the ten samples of a whole run save about
10.5 CPU-minutes.

## Savings looked at and not taken

The trim search was measured at tt, ss_hot and ss_cold with `signoff sim signoff/hak24e.toml tx
--corner NAME --samples 0` and the same for tune, on branch ci-trim. Each also runs the corner at
1.32 V and 0.38 V for the stress rows, which trims to the same code.

| Corner | Codes measured, in order | tx trim runs (spans and VTUNE) | Code | VTUNE (V) | tx carrier (GHz) | tx power (dBm) | tx CPU (s) | tune CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 2, 3 | 6 and 3 | 3 | 0.52418 | 24.148 | 4.0343 | 194.0 | 152.1 |
| ss_hot | 4, 2, 1, 0 | 8 and 3 | 1 | 0.60074 | 24.164 | 2.7439 | 230.2 | 186.4 |
| ss_cold | 4, 2, 1, 0 | 8 and 3 | 1 | 0.62960 | 24.147 | 3.8087 | 266.1 | not run |

**A trim that predicts the code.** The choice is proven by the spans of three codes, the answer
and both its neighbours. In the eight-code bank the bisection's last probe always lies among
those three, and a prediction needs two probes of its own, which do best where the bisection puts
its first two (code 4, then 2 or 6). Both searches therefore measure the same codes wherever the
answer lies. That is three codes when the target lies between the centres of codes 3 and 4 or 5
and 6, or below that of code 7, and four otherwise, as at ss_hot and at the first tt sample
(codes 4, 2, 3 and 1). The estimate of a third counted the bound of log2(8) + 2 codes, which no
position reaches. The prediction itself would be good. Taking 1/f^2 as linear over codes 4 and 2
puts the crossing at 3.13 at tt and 1.39 at ss_hot, where the measured codes give 3.03 and 1.35.
Probing the second code at one end of VTUNE only would save one run where the target lies above
the centre of code 1 or between those of codes 4 and 5, which it does at neither tt nor the slow
corners, so the search stays as it is.

**Trim runs of 3 ns.** The carrier of a short run was taken from the 4 ns runs of every trim
above, cut at 3 ns, and one 3 ns deck run by hand at ss_hot gives the same carrier to 0.01 MHz.
After the 1.8 ns settling time a 3 ns run holds 29 periods, fewer than the 40 that
`measure.carrier` asks for, so later starts were tried as well. The table gives the shift from the
4 ns carrier at the trimmed VTUNE and the largest shift over all runs of the trim (MHz).

| Corner | From 1.8 ns | From 2.0 ns | From 2.4 ns |
|---|---|---|---|
| tt | +5.5, +5.6 | +4.5, +4.6 | +2.4, +2.4 |
| ss_hot | -8.2, -30.8 | +9.0, -25.0 | +15.4, +15.9 |
| ss_hot, 1.32 V and 0.38 V | -1.1, -24.0 | +7.6, -11.4 | +8.8, +15.2 |
| ss_cold | +6.6, +6.6 | +5.2, +5.3 | +2.6, +2.6 |

At ss_hot the tank is still settling at 4 ns. At the trimmed VTUNE the carrier from 2.6 to 4 ns
lies 11 MHz above that from 1.8 to 4 ns, and tx, which counts from 3 ns at 0.2 ps, reads
24.164 GHz against the trim's 24.148 GHz. No window of a 3 ns run stays within a few MHz of the
4 ns carrier there, so the trim keeps 4 ns. The saving would also be smaller than estimated,
because a 3 ns trim deck takes 12.3 CPU-seconds against 14.4 for 4 ns, 15% rather than a quarter.

**The sequence's idle stretches at a coarser step** would save about a fifth of its 70
CPU-minutes. ngspice holds one maximum step for a whole transient, so the deck must be run in
pieces with its state carried over.

With the samples' pushing runs taken, hak24e comes to about 282 CPU-minutes, and the sequence's
idle stretches would bring it to about 268. The push-pull configuration adds a second top level
of about the same size with its own sequence, so both together need roughly half of today's time
per row before both fit in 200 CPU-minutes. That is not met and stands in `signoff/pending` as
ci_time.
