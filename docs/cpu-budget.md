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

## Sequence and release

The figures here come from `signoff sim signoff/hak24e.toml sequence --corner tt` and `release
--corner tt` on branch ci-seq, before (a89106f) and after the changes below, and from the same at
ss_hot after them, with the old decks of ss_hot run by hand beside them. Single decks of those runs were also run again by hand in ngspice with one
line changed. The machine was shared, with a load between 7 and 12 on eight cores, and the same
release deck took 99 s in one run and 128 s in another. CPU seconds are therefore
compared only between runs that ran side by side, and the rows that `wrdata` writes, one for
each accepted time point, are given as well.

### The time step

With the output stage on, the truncation-error control of ngspice holds the step near 0.5 ps on
its own, so a larger maximum step saves time only where the port carries no carrier. We ran the
sequence deck of tt (code 3, VTUNE 0.5242 V, with the timeline below) with a maximum step of
1 ps. From 60 to 130 ns,
with EN_PA high, its mean step was 0.54 ps, against 1.00 ps before the first EN_OSC and 0.73 ps
while the tank runs alone. The first 60 ns of the deck (31 ns before EN_OSC, 20 ns with the tank
alone and 8 ns with EN_PA high) show where it gains and where it loses:

| Maximum step | Accepted points | Rejected points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| 0.5 ps | 121,481 | 561 | 305,086 | 229.6 |
| 1 ps | 72,735 | 13,556 | 234,373 | 135.0 |

Over the whole run the rejected steps at EN_PA high cost more than the idle stretches gain. Run
side by side, the deck at 1 ps took 3.9 CPU-s for each simulated ns, against 3.6 at 0.5 ps.

The step also moves the carrier in two different ways. The 4 ns trim-like runs take the full
1 ps nearly everywhere, so their carrier falls by 32.3 MHz at code 3 (24.1492 to 24.1169 GHz)
and by 31.5 MHz at code 4, close to the trapezoidal rule's 46 MHz less 11 MHz. The sequence's
own carrier falls by only 4.3 MHz (24.0946 to 24.0903 GHz) and 4.4 MHz, because its step is set
by the truncation error. A reference run again at 1 ps would therefore sit 28 MHz from the
sequence's carrier in the other direction and take up part of SETTLED_HZ. The sequence stays at
carrier.STEP, and its carriers are still checked against the trim's own runs. The other figures
moved little at 1 ps (first t90 after EN_PA 26.19 to 26.09 ns, leak 50.42 to 50.44 dB, port
power 4.0960 to 4.0945 dBm).

### The sequence's timeline

The idle stretches are set by the controller's counts. EN_OSC waits 31.7 ns after reset (the
off count and the synchroniser), and the off time after a release holds 30 ns, of which 20 ns
come after EN_OSC has fallen. The run cannot be cut into pieces with coarser steps, because the
state of the logic in Icarus cannot be carried into a second deck.

What could go was port time with the output stage on that no figure read. The first request
used to fall 80 ns after EN_PA and was read up to that point, but EN_PA stays high for 25 ns
more while the synchroniser passes the release on. The request now falls half a cycle after
ready, and the first request is read up to the clock edge that drops EN_PA, 100 ns after EN_PA
rose. The run stops half a cycle after the second ready, 75 ns after the second EN_PA, instead of
80 ns. In the run before the change the port was within 0.001 dB of its power at 100 ns from
85 ns after EN_PA on (4.0953 and 4.0960 dBm), and it read 4.0926 dBm at 75 ns and 4.0943 dBm
at 80 ns. The run got 15 ns shorter, 292.1 to 277.0 ns.

| Figure (tt) | Before | After |
|---|---|---|
| Rows written by the sequence deck | 602,941 | 571,055 |
| Bench CPU (s), load about 7 before and 11 after | 1177.6 | 1207.4 |
| pout_final_dbm (row, at least 2) | 4.0952 | 4.0960 |
| leak_db (row, at least 30), worse request | 50.422 | 50.424 |
| ready_margin_ns (row, at least 0), worse request | 43.751 | 43.728 |
| first_t90_after_en_pa_ns / second | 26.168 / 25.795 | 26.192 / 25.761 |
| first_f_ghz / second | 24.094 / 23.881 | 24.095 / 23.881 |
| second_pout_final_dbm | 4.0670 | 4.0654 |
| first / second pout_before_en_pa_dbm | -46.327 / -46.672 | -46.328 / -46.672 |
| t_en_osc, t_en_pa, t_ready of each request, off_reset_ns, off_ns | unchanged | unchanged |

The first request now reads 0.0008 dB more power, because it is read 15 ns later, and its t90
moves 0.02 ns later with it. The second reads 0.0016 dB less and its t90 comes 0.03 ns earlier.
These are far inside what the rows judge.

At ss_hot (code 1, VTUNE 0.6007 V) the run after the change went side by side with the deck of
the old timeline at the same trim. The slow corner's bias settles more slowly, so the moves are
larger, and the row that takes the worse request now reads the more settled first request.

| Figure (ss_hot) | Before | After |
|---|---|---|
| Rows written by the sequence deck | 591,458 | 560,870 |
| CPU of the sequence deck (s), side by side | about 994 | about 924 |
| pout_final_dbm (row, at least 2) | 2.7793 | 2.7891 |
| leak_db (row, at least 30), worse request | 50.858 | 50.867 |
| ready_margin_ns (row, at least 0), worse request | 31.940 | 31.675 |
| first_t90_after_en_pa_ns / second | 37.938 / 37.518 | 38.203 / 37.290 |
| second_ready_margin_ns | 32.361 | 32.588 |
| first_f_ghz / second | 24.1224 / 23.8584 | 24.123 / 23.858 |
| second_pout_final_dbm | 2.6790 | 2.6698 |

The first request reads 0.010 dB more and its t90 moves 0.26 ns later, so ready_margin_ns falls
by as much. The second reads 0.009 dB less, and its t90 comes 0.23 ns earlier, which flatters its
own margin by that much. Both are small against the 0.2 dB of the settling check and the 31 ns
of margin. ss_cold settles more slowly still and was not run.

### The release bench

The release bench ran its carrier with EN_PA high at 0.2 ps, but that deck is exactly the trim's
last run, which holds both enables high at the same code and VTUNE, at 0.5 ps. The trim's carrier
now stands for EN_PA high, and the run with EN_PA low takes the trim's step, so both carriers
carry the same step error. At 24 GHz the trapezoidal rule's error differs by only 2 parts in
1000 of itself between two carriers 20 MHz apart.

| Figure | Before, 0.2 ps | After, 0.5 ps |
|---|---|---|
| step_mhz at tt (row: at most 50 in size) | -19.77 | -19.73 |
| step_mhz at ss_hot | -10.87 | -10.85 |
| Rows written by the bench's decks at tt | 193,102 | 160,344 |

At ss_hot the two 0.2 ps runs took 34 and 30 s and the 0.5 ps run in their place 15 s, so the
bench (281.4 CPU-s at ss_hot after) saves about 50 CPU-s a corner, some 15%. The
figures of the EN_PA edge run are unchanged, since its deck is the same.

### Tried and not taken

| Change | Measured | Why not |
|---|---|---|
| sequence at a 1 ps maximum step | 8% more CPU per simulated ns at tt; carrier -4.3 MHz, against -32.3 MHz in the trim-like runs | no saving, and a 1 ps reference would move the frequency check |
| release edge run at 1 ps | 99 to 66 CPU-s at tt; ibuf_on_ma 15.117 to 14.965, ibuf_10ns_pct 0.221 to 0.226, ibuf_30ns_ma 0.0031 to 0.0073 | the buffer current moves by 1% and its residual at 30 ns by more than twice |
| a settle count of 1 | would take 10 ns from each leak window | the leak row would judge a different sequence |
| the request falling before ready | would take 10 ns more | ready would rise for one cycle only, which is not the sequence the rows describe |
| the first clock edge just after reset | 1.4 ns less before EN_OSC | too small to change what off_reset_ns shows |

Note that the buffer current of the release bench is averaged over 0.5 ns, which is not a whole
number of carrier periods, and the current carries about 1 mA of carrier ripple. Over exactly 12
periods the current 30 ns after the edge is 9.7 uA at tt, not 3.1 uA, and 10 ns after it is
34.2 uA, not 33.4 uA. The row's 2% is far from either.

## Savings not taken yet

| Saving | Estimate | What it needs |
|---|---|---|
| a trim that predicts the code from the capacitance of two codes, then measures only the codes beside it | about a third of the trim runs, 30 CPU-minutes | a change to `benches/trim.py` and its tests, and a whole run to show the codes do not change |
| trim runs of 3 ns instead of 4 ns | a quarter of each trim run, 25 CPU-minutes | the carrier of the short runs checked against tx's at the slow corners, where start-up takes 2.4 ns |
| tx at the mismatch samples without the two pushing runs, which no sample row reads | about 9 CPU-minutes | tx told that it runs a sample |

Together these would bring hak24e to about 215 CPU-minutes. The push-pull configuration adds a
second top level of about the same size with its own sequence, so both together need roughly
half of today's time per row before both fit in 200 CPU-minutes. That is not met and stands in
`signoff/pending` as ci_time.
