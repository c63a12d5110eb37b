# CI time

CI must land on a two-core machine within its 120 minutes, so we hold the whole of `.ci/run`
under 200 CPU-minutes, and under 45 minutes of wall time on eight cores. `make signoff` prints
each configuration's wall and CPU time. Every command bench leaves its own CPU time and that of
the simulators it ran in its run folder (`cpu_seconds.txt`, written by `benches/spice.py` at
exit), and `docs/cpu_budget.py` adds them up by bench:

    python3 docs/cpu_budget.py build/signoff/hak24e/spec "label"

## The budget of a3d7143

The clean-clone run of a3d7143 took 41 minutes of wall time. Its sign-off runs printed 270.0
CPU-minutes for `signoff/hak24e.toml` (39 minutes of wall time), 0.5 for `signoff/core.toml` and
1.5 for `signoff/vco.toml`. The table below is printed by `docs/cpu_budget.py` from that run's
folders. It counts the spec runs of `signoff/hak24e.toml` (264.6 CPU-minutes); the other 5.4,
which the spec folders do not hold, are signoff's own work and the planted faults. Against the
run of a6e8ab5 (292.6 CPU-minutes, 45.6 minutes) the sequence fell from 70.6 to 56.3
CPU-minutes and from 24.0 to 14.7 minutes a corner, tx from 53.2 to 47.3 and release from 17.7 to
14.5, while pn grew from 9.5 to 13.3 with its bias-path runs and the by_finger bench added 2.7.

| Bench | Runs | CPU (min) | Share | Longest run, wall (min) |
|---|---|---|---|---|
| sequence | 4 | 56.3 | 21% | 14.7 |
| pull | 6 | 47.7 | 18% | 9.3 |
| tx | 16 | 47.3 | 18% | 4.6 |
| tune | 16 | 36.0 | 14% | 2.6 |
| model | 4 | 29.7 | 11% | 6.1 |
| release | 4 | 14.5 | 5% | 3.8 |
| pn | 4 | 13.3 | 5% | 3.4 |
| start | 6 | 12.7 | 5% | 2.2 |
| by_finger | 2 | 2.7 | 1% | 2.4 |
| model_match | 4 | 2.3 | 1% | 0.5 |
| ctrl | 1 | 1.1 | 0% | 1.2 |
| flow | 1 | 1.1 | 0% | 1.2 |
| stab | 4 | 0.1 | 0% | 0.0 |
| all | 72 | 264.6 | 100% | |

## Where the time goes

Every carrier bench trims band code and VTUNE at every corner and sample with its own short
whole-circuit runs, because benches share no results. A trim is about nine 4 ns runs at 0.5 ps,
so trim searches take more than a third of all simulation time (37% of the ngspice time of a
loaded run of a22f63c, from the decks' and logs' times). The sequence starts last, because
signoff starts the benches in the order of the locked rows, and it runs about 15 minutes a
corner in the run of a3d7143, so the end of the run keeps four cores busy. tx and tune run at ten mismatch samples as
well as the four corners, and pull runs ten held transients of 5 ns at 0.2 ps after its trim.

## Savings taken

At the mismatch samples tx leaves out its two pushing runs (VDD plus and minus 5%). The only row
that reads tx at the samples is output_power_mismatch, on pout_dbm, and no row reads pushing at
all. push_mhz_v is still printed at every corner, where the datasheet quotes it. Signoff sets
`SIGNOFF_SEED` to the sample's seed and leaves it empty at a corner. `spice.mismatch_seed` reads
it, and a missing or garbled seed stops tx before its first run.

The figures below come from `signoff sim signoff/hak24e.toml tx --corner tt --samples 0` before
the change and `signoff sim signoff/hak24e.toml tx --corner tt --samples 2` after it, both on
a working tree of a89106f.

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
--corner NAME --samples 0` and the same for tune, on a working tree of a89106f. Each also runs the corner at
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

## Sequence and release

The figures here come from `signoff sim signoff/hak24e.toml sequence --corner tt` and `release
--corner tt` on a working tree of a89106f, before (a89106f) and after the changes below, and from the same at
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

### Pull at the trim's step

pull runs its ten held transients at 0.2 ps. At 0.5 ps (a working tree of ea4d7c6, `signoff sim
signoff/hak24e.toml pull --corner tt`) the bench took 313 CPU-s against 489 s in the clean-clone
run of adbb08d, with the same trim (code 3, VTUNE 0.5242 V). The largest shift into 2:1 read
0.861 MHz against 0.354 MHz, shift_45 0.730 against 0.104 MHz, and the floor of two 50 ohm runs
0.32 against 0.018 MHz. A step that moves the measured figure by more than a factor of two is
too coarse for it, so pull stays at 0.2 ps.

## Where it stands

With the samples' pushing runs left out, the sequence's shorter timeline and the release's reused
trim carrier, the clean-clone run of a3d7143 took 270.0 CPU-minutes for hak24e and 41 minutes
of wall time for the whole of `.ci/run`, against 292.6 and 45.6 in the run of a6e8ab5, with the
bias-path runs of pn and the by_finger bench added. The wall time is within 45 minutes, the CPU
time is not within 200. The push-pull configuration adds a second top level of about the same
size with its own sequence. That stands in `signoff/pending` as ci_time.
