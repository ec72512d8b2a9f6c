# CI time

The on-time limit timed by the clock adds about 90 transistors beside the macro's 250 or so,
and every macro bench carries it. In one session, clean clones of commit 8060285 (the RC
one-shot) and of commit 3b597a7 (the limit timed by the clock, with the wider replica and the stop
on the other side's limit) ran the whole `.ci/run` side by side on this machine's 8 cores, with
`make crossings` and two scratch jobs of up to two simulations each running beside them, so each
run had a fraction of a core per simulation. The ratio between the two holds better than the
absolute minutes, which are several times those of an idle machine (104 transient CPU-minutes for
commit 42ae4d5 in an earlier session). Both runs were green. signoff/yamtep.toml ended SIGNOFF
OPEN on 8060285 with 40 of 42 rows met (its two pending clock-stop rows) and SIGNOFF PASS on
3b597a7 with 46 of 46, each with 4 of 4 planted faults caught.

| tree | transient CPU minutes | wall time |
|---|---|---|
| 8060285, RC one-shot | 469.2 | 72.6 min |
| 3b597a7, limit timed by the clock | 597.3 | 83.5 min |

The whole run grows by 27%, against the 10% allowed for new rows, so this budget is missed and
stands in signoff/pending. The rows added with the limit are three runs: clock_other_side_vd_range
(one fclkone run), clock_low_gap_stuck_vd (one fclkhi run) and ontime_ready_rerun (one frestart
run), about 36 CPU-minutes at these runs' own averages. The other 92 CPU-minutes are the block in
every macro deck. On an idle machine in an earlier session the pa bench at tt took 426.6 s against
317.3 s (34% more) for the same number of time points, and the block's transistors raise the
macro's count from 276 to 365, which accounts for it. The drv bench, which lost the core's two RC
one-shots and holds no sequencer, detector or control, took 61.2 against 70.5 CPU-minutes. The
pa bench reads 22.6 against 30.5 CPU-minutes, which shows how far one bench's minutes move on a
loaded machine. One cut was tried: the test-pin bench's replica window shortened by 20 ns saves
about 12% of that bench, but the replica has not settled at ss_cold by then and the test-pin error
there moves from 0.344 to 0.230 dB (`signoff sim signoff/yamtep.toml testpin --corner ss_cold` on
commit 3b597a7 and on a scratch copy), more than the 0.02 dB allowed, so it was dropped. The
planted faults' runs are not in the tables.

Per bench, commit 3b597a7:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 162.3 |
| fclkone | 6 | 1050 | 65.6 |
| drv | 48 | not read | 61.2 |
| fclkhi | 6 | 1050 | 56.8 |
| frestart | 3 | not read | 47.8 |
| fendrop | 4 | 680 | 47.5 |
| model | 8 (4 runs without a CPU figure) | 1040 | 32.3 |
| fgap | 2 | 620 | 30.2 |
| fclklo | 3 | 525 | 28.1 |
| pa | 4 | 1060 | 22.6 |
| fstopen | 1 | 400 | 21.3 |
| fclken | 2 | not read | 20.8 |
| pd | 1 | 60 | 0.8 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 112 | | 597.3 |

Per bench, commit 8060285:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 139.3 |
| drv | 48 | not read | 70.5 |
| fclkone | 5 | 875 | 36.5 |
| fendrop | 4 | 680 | 36.3 |
| fclkhi | 5 | 875 | 31.1 |
| pa | 4 | 1060 | 30.5 |
| fgap | 2 | 620 | 30.3 |
| frestart | 2 | not read | 24.2 |
| model | 8 (4 runs without a CPU figure) | 1040 | 19.7 |
| fclklo | 3 | 525 | 17.3 |
| fstopen | 1 | 400 | 16.8 |
| fclken | 2 | not read | 15.3 |
| pd | 1 | 60 | 1.4 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 109 | | 469.2 |

The rx, rxloop, seq and seqref decks print no CPU figure, as before. The tables are from `python3
-m doc.ci_time build/signoff/yamtep` in each clone.

The tree that closes this work, commit 72bc312, adds to 3b597a7 three inverters a side in the
limit, the two pa runs of the load-mismatch rows and the row ontime_no_cut, which reads the pa runs
already there. Its `.ci/run` on a clean clone ran with `make crossings` beside it and nothing else:
green in 41.6 min of wall time, signoff/core.toml SIGNOFF PASS, signoff/yamtep.toml SIGNOFF OPEN
with 48 of 49 rows met (load_mismatch_vd_cold in signoff/pending) and 4 of 4 planted faults
caught, 272.3 transient CPU-minutes. Under this lighter load its minutes are not comparable with
the pair above. The two new pa runs took 10.4 CPU-minutes, a third of the pa bench's 31.3.

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 82.9 |
| drv | 48 | not read | 37.3 |
| pa | 6 | 1590 | 31.3 |
| fclkone | 6 | 1050 | 22.4 |
| fclkhi | 6 | 1050 | 20.2 |
| frestart | 3 | not read | 15.6 |
| fendrop | 4 | 680 | 14.0 |
| model | 8 (4 runs without a CPU figure) | 1040 | 12.4 |
| fgap | 2 | 620 | 11.3 |
| fclklo | 3 | 525 | 10.2 |
| fclken | 2 | not read | 6.8 |
| fstopen | 1 | 400 | 6.7 |
| pd | 1 | 60 | 1.0 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 114 | | 272.3 |

An earlier pair in another session, commits 8060285 and 4eb68d4 side by side, gave 520.5 and 631.8
transient CPU-minutes (21% more), before the wider replica and the stop on the other side's limit.


## The clock dropout

The clock-dropout work changes the skip latch (16 devices a side against 14), adds a 4 um nmos to
each enable buffer and 12 devices to the clock monitor, in every macro bench, and runs the fdropout
bench twice (rows clock_dropout_vd_fast and clock_dropout_vd_fast_cold; clock_dropout_whole_pulses
reads the second run). Clean clones of commit 01a3dab and of commit 2908cd3, the tree before the
skip, ran `.ci/run` one after the other on the same machine, with an empty HOME and CI=true on 8
cores. Nothing else ran beside them except a 15 s pytest run of the tests during the second:

| tree | transient CPU minutes | wall time | verdicts |
|---|---|---|---|
| 2908cd3, before the skip | 148.0 | 24 min 21 s | core PASS; yamtep PASS, 50 of 50 rows, 4 of 4 faults |
| 01a3dab, with the skip, the dropout rows and the monitor's part | 161.4 | 26 min 37 s | core PASS; yamtep PASS, 57 of 57 rows, 4 of 4 faults |

The whole run grows by 9.1% against the tree before the skip, within the 10% allowed for new rows.
The same pair read 186.4 against 151.8 CPU-minutes in an earlier session on another machine (next
section); why that pair grew more was not measured. The fclkhi bench, which carries most of the
clock-stop rows, takes 26.4 CPU-minutes for 15 runs here against 34.0 there for commit 7ce0475. The two fdropout runs take 3.9 CPU-minutes. On a machine of 2 cores the 161.4
CPU-minutes of simulation alone take about 81 minutes, under the 120-minute limit of a run.

Commit 01a3dab:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 31.5 |
| fclkhi | 15 | 2250 | 26.4 |
| pa | 6 | not read | 21.4 |
| drv | 48 | not read | 17.2 |
| fclkone | 6 | 900 | 10.9 |
| model | 8 (4 runs without a CPU figure) | 1040 | 9.4 |
| fendrop | 4 | 680 | 9.3 |
| frestart | 3 | not read | 9.2 |
| fgap | 2 | 620 | 7.9 |
| fclklo | 3 | 450 | 5.6 |
| fstopen | 1 | 400 | 4.2 |
| fdropout | 2 | not read | 3.9 |
| fclken | 2 | not read | 3.8 |
| pd | 1 | 60 | 0.7 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 125 | | 161.4 |

Commit 2908cd3, on the same machine:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 31.2 |
| fclkhi | 12 | 1800 | 21.8 |
| pa | 6 | not read | 21.6 |
| drv | 48 | not read | 15.1 |
| fclkone | 6 | 900 | 11.5 |
| frestart | 3 | not read | 9.1 |
| fendrop | 4 | 680 | 8.5 |
| model | 8 (4 runs without a CPU figure) | 1040 | 7.5 |
| fgap | 2 | 620 | 7.4 |
| fclklo | 3 | 450 | 5.4 |
| fclken | 2 | not read | 4.1 |
| fstopen | 1 | 400 | 4.1 |
| pd | 1 | 60 | 0.7 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 120 | | 148.0 |

## The skip and the clock-stop rows at the fast corner

The on-time limit's skip adds 28 devices to the limit and 4 to the control's buffers, in every macro
bench, and three fclkhi rows run at ff (clock_low_gap_stuck_vd_fast, its cold twin and
clock_zero_stop_vd), plus the row ontime_no_skip, which reads the pa bench's own run. Clean clones
of commit 7ce0475 and of commit 2908cd3, the tree before, ran `.ci/run` one after the other on the
same machine with nothing else running, with an empty HOME and CI=true on 8 cores:

| tree | transient CPU minutes | wall time | verdicts |
|---|---|---|---|
| 2908cd3, before | 151.8 | 25 min 27 s | core PASS; yamtep PASS, 50 of 50 rows, 4 of 4 faults |
| 7ce0475, with the skip and the rows | 186.4 | 30 min 20 s | core PASS; yamtep PASS, 54 of 54 rows, 4 of 4 faults |

User time in all was 169.1 and 206.8 CPU-minutes. A clean clone of commit 61ed64a, with the same
circuits, benches and rows and later documents, ran the same way afterwards: green in 28 min 39 s,
182.4 transient CPU-minutes, with every figure of doc/results.md unchanged. The whole run grows by 23%, against the 10%
allowed for new rows, so the budget was missed on that machine (the pair measured again on one
machine in the section above grows by 9.1%). The three new fclkhi
runs cost about 7 CPU-minutes at that bench's average. The rest is the skip's devices: the pa and
fgap benches at tt, run side by side on the idle machine with `-j 1` (`signoff sim`, extracted
core), took 351.9 against 312.5 s and 394.1 against 352.1 s of transient time (12% more each) for
the same number of time points (28380 against 28358, 32591 against 32569). Single benches move
further between the two whole runs (the test pin reads 34.0 against 37.8 CPU-minutes), because the
benches that share the cores differ from moment to moment.

One cut was tried on the bench that carries the new rows: fclkhi with reltol 2e-3 and a 20 ps step
ceiling (set E of the section below) read 11 to 16 mV lower drain peaks than the CI run at every
row point (2.8735 against 2.8848 V at ff_hot, 2.2526 against 2.2669 V at ss_cold, 2.5496 against
2.5651 V for the long low phase at ss, -20 C, 2.8486 against 2.8597 V for the new row at ff_hot;
`signoff sim` of a scratch copy of the deck on commit 7ce0475), over the 10 mV allowed, so it was
not taken.

Commit 7ce0475:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| fclkhi | 15 | 2250 | 34.0 |
| testpin | 24 | 3888 | 34.0 |
| pa | 6 | not read | 25.8 |
| drv | 48 | not read | 20.4 |
| fclkone | 6 | 900 | 13.5 |
| frestart | 3 | not read | 11.2 |
| fendrop | 4 | 680 | 10.9 |
| fgap | 2 | 620 | 9.9 |
| model | 8 (4 runs without a CPU figure) | 1040 | 9.4 |
| fclklo | 3 | 450 | 6.6 |
| fstopen | 1 | 400 | 5.3 |
| fclken | 2 | not read | 4.3 |
| pd | 1 | 60 | 1.0 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 123 | | 186.4 |

Commit 2908cd3:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 37.8 |
| fclkhi | 12 | 1800 | 22.7 |
| pa | 6 | not read | 20.4 |
| drv | 48 | not read | 14.3 |
| fclkone | 6 | 900 | 10.8 |
| frestart | 3 | not read | 8.7 |
| fendrop | 4 | 680 | 8.4 |
| model | 8 (4 runs without a CPU figure) | 1040 | 8.2 |
| fgap | 2 | 620 | 6.8 |
| fclklo | 3 | 450 | 5.4 |
| fstopen | 1 | 400 | 3.8 |
| fclken | 2 | not read | 3.7 |
| pd | 1 | 60 | 0.8 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 120 | | 151.8 |

On a machine of 2 cores the 186.4 CPU-minutes of simulation alone take about 93 minutes, under the
120-minute limit of a run.

## The limit under mismatch and cheaper benches

**Before.** A clean clone of commit fe0b063 ran `.ci/run` with an empty HOME and CI=true on 8
cores with nothing else running, on the machine this work started on: green in 31 min 57 s of wall time (220.6 CPU-minutes
of user time in all), signoff/core.toml SIGNOFF PASS, signoff/yamtep.toml SIGNOFF OPEN with 48 of
49 rows met (load_mismatch_vd_cold), 4 of 4 planted faults caught (209 s), the whole-spec check
1597 s. The same commit had read 186.9 transient CPU-minutes and 30 min 26 s in an earlier session
on a machine of the same kind, also idle, so like runs on idle machines differ by about 8%.

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 59.3 |
| drv | 48 | not read | 32.0 |
| pa | 6 | 1590 | 23.9 |
| fclkone | 6 | 1050 | 15.4 |
| fclkhi | 6 | 1050 | 14.6 |
| frestart | 3 | not read | 10.8 |
| fendrop | 4 | 680 | 9.5 |
| fgap | 2 | 620 | 9.3 |
| model | 8 (4 runs without a CPU figure) | 1040 | 8.7 |
| fclklo | 3 | 525 | 7.9 |
| fstopen | 1 | 400 | 4.7 |
| fclken | 2 | not read | 4.5 |
| pd | 1 | 60 | 0.8 |
| all | 114 | | 201.3 |

The rx, rxloop, seq and seqref decks print no CPU figure, as before.

**Cuts.** The new row clock_low_gap_stuck_vd_mismatch adds six fclkhi runs, about 15 CPU-minutes at
the bench's own average. The cuts below pay for it. Each was compared with the deck before it at
the corner where its row is tightest, with the tolerances of the section on simulator options,
in one session on scratch copies of commit fe0b063 (`signoff sim` with `-j 1`, one ngspice thread
a run). CPU seconds are only compared within a pair run side by side; the machine carried other
jobs.

Set E is a deck line `.option reltol=2e-3` after the title and a 20 ps step ceiling in `.tran`,
against set C (reltol 1e-3, 10 ps). On the test pin the step ceiling alone (set B, 20 ps) and a
40 ps ceiling (set D) were tried as well.

| bench, case | set | CPU s | figure |
|---|---|---|---|
| testpin, ss_cold | C | 163.9 | err_db 0.3222 dB |
| testpin, ss_cold | B | 125.0 | err_db 0.3299 dB |
| testpin, ss_cold | D | 105.0 | err_db 0.3472 dB (0.025 dB off, over the tolerance) |
| testpin, ss_cold | E | 115.2 | err_db 0.3341 dB |
| testpin, tt, samples 1 and 2 | C | | err_db 0.0801, 0.0089 dB |
| testpin, tt, samples 1 and 2 | B | | err_db 0.0858, 0.0160 dB |
| testpin, tt, samples 1 and 2 | E | | err_db 0.0880, 0.0177 dB |
| drv, tt, 150 / 600 mV a side | C | 47.2 / 47.4 | oneshot_ratio 1.2183 / 1.1659, skew -1.353 / -1.408 ps |
| drv, tt, 150 / 600 mV a side | B | 32.8 / 40.0 | oneshot_ratio 1.2130 / 1.1616 |
| drv, tt, 150 / 600 mV a side | E | 31.0 / 31.2 | oneshot_ratio 1.2109 / 1.1617, skew -1.406 / -1.417 ps |
| fgap, tt | C / E | | vd_peak 2.5431 / 2.5312 V (12 mV, over the tolerance) |
| fgap, ss_cold | C / E | | vd_peak 2.1515 / 2.1475 V |
| fstopen, ff_hot | C / E | | vd_peak 2.9602 / 2.9493 V (11 mV, over the tolerance) |

Set E is adopted for testpin and drv (about 30% less CPU each, the largest move 0.012 dB of
test-pin error and 0.0074 of oneshot_ratio) and not for fgap or fstopen. The drv bench spends most
of its time in the devices with the step ceiling binding, so the looser reltol counts there only
with the longer step.

The clock-stop benches stopped their clock 60 periods in, about 55 ns after the slowest wake,
and ran to 175 ns. They now stop it 50 periods in and run to 150 ns, 25 ns after the stop (set C
on both):

| bench, case | 60 periods, 175 ns | 50 periods, 150 ns |
|---|---|---|
| fclkhi, ss_cold, vdd 1.32 V, vpa 0.84 V, thold 2.26 ns | 3.1460 V, rest 0 ns, 5.98 mV | 3.1440 V, rest 0 ns, 6.02 mV |
| fclkhi, ff_hot | 2.9606 V, rest 0 ns, 8.95 mV | 2.9614 V, rest 0 ns, 8.95 mV |
| fclklo, ss_cold, vdd 1.32 V, vpa 0.84 V | 2.6523 V, rest 0.05 ns | 2.6488 V, rest 0.06 ns |
| fclkone, ss_cold, side -1, vdd 1.32 V, vpa 0.84 V | 2.6728 V | 2.6696 V |
| fclkone, ff_hot, side -1 | 2.9307 V | 2.9320 V |

The largest move is 3.5 mV of drain peak, within the 10 mV allowed. The printed ivpa_end_ma is
read over the last 15 ns of the shorter run and gates no row.

**After.** A clean clone of commit e9c7e12 ran `.ci/run` the same way, on the same machine with
nothing else running, right after the run of fe0b063 below: green in 20 min 54 s of wall time
(137.6 CPU-minutes of user time in all), signoff/core.toml SIGNOFF PASS, signoff/yamtep.toml SIGNOFF
PASS with 50 of 50 rows met and nothing pending, 4 of 4 planted faults caught (166 s), the
whole-spec check 990 s.

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 24.1 |
| fclkhi | 12 | 1800 | 18.4 |
| pa | 6 | not read | 17.4 |
| drv | 48 | not read | 13.2 |
| fclkone | 6 | 900 | 9.5 |
| frestart | 3 | not read | 8.0 |
| fendrop | 4 | 680 | 7.3 |
| fgap | 2 | 620 | 6.9 |
| model | 8 (4 runs without a CPU figure) | 1040 | 6.5 |
| fclklo | 3 | 450 | 4.9 |
| fstopen | 1 | 400 | 3.6 |
| fclken | 2 | not read | 3.3 |
| pd | 1 | 60 | 0.6 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 120 | | 123.6 |

The machine was replaced between the first measurement of fe0b063 above (201.3 CPU-minutes) and
these runs, so fe0b063 was run again here, on a clean clone with nothing else running, just before
e9c7e12: green in 22 min 44 s of wall time (155.9 CPU-minutes of user time), the same verdicts as
above (48 of 49 rows, load_mismatch_vd_cold open), the whole-spec check 1126 s and the faults 159 s.

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 41.7 |
| drv | 48 | not read | 19.9 |
| pa | 6 | 1590 | 16.3 |
| fclkone | 6 | 1050 | 11.3 |
| fclkhi | 6 | 1050 | 10.7 |
| frestart | 3 | not read | 8.0 |
| fendrop | 4 | 680 | 7.6 |
| model | 8 (4 runs without a CPU figure) | 1040 | 7.1 |
| fgap | 2 | 620 | 6.3 |
| fclklo | 3 | 525 | 5.6 |
| fstopen | 1 | 400 | 3.5 |
| fclken | 2 | not read | 3.3 |
| pd | 1 | 60 | 0.5 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 114 | | 141.9 |

The pair on this machine gives 123.6 against 141.9 transient CPU-minutes (13% less) and 20 min
54 s against 22 min 44 s of wall time, with the new mismatch row included (fclkhi from 6 to 12
runs, 10.7 to 18.4 CPU-minutes). An earlier clean clone of commit e7fecc5, with the same benches and
circuits but the test pin's old constant, took 124.0 CPU-minutes and 20 min 55 s here. The drop
comes from the test pin (41.7 to 24.1), drv (19.9 to 13.2) and the clock-stop benches' shorter
windows; the pa bench reads "not read" for its simulated time because its stop time is now an
expression of the clock's frequency.

## Earlier runs

`.ci/run` on a clean clone of commit 7cd5e5b took 31 minutes on 8 cores (30 m 49 s of wall time,
212 CPU-minutes), with the switch core simulated from its extracted layout. The whole-spec check of
signoff/yamtep.toml took 1548 s, its three planted faults 212 s, and signoff/core.toml about 1.5
minutes (DRC, LVS, the core bench and the planted layout fault). The run before it, on commit
255b10e, took 34 minutes and gave the same figures. Earlier whole runs took 27 and 34 minutes
(commits e057884 and 6b4e708), so the time of the same runs moves by about 20% on this machine and
the 30-minute aim has no margin left.

The table is made by `python3 -m doc.ci_time build/signoff/yamtep` from the run folders of that
`signoff run`. CPU time is ngspice's transient analysis time, which each deck prints with
`rusage trantime`. The rx, rxloop, seq and seqref decks and the model bench's block runs on the
core (DC and AC only) do not print it, and they run in seconds. The drv deck's stop time is an
expression that the table does not read (80 ns a run).

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 4440 | 80.6 |
| fendrop | 4 | 960 | 19.6 |
| drv | 48 | not read | 18.7 |
| pa | 4 | 1060 | 18.1 |
| fclkhi | 4 | 920 | 14.8 |
| fgap | 2 | 620 | 11.3 |
| model | 8 (4 runs without a CPU figure) | 1040 | 11.2 |
| fclkone | 2 | 460 | 8.7 |
| fclklo | 2 | 460 | 7.6 |
| fstopen | 1 | 400 | 5.8 |
| pd | 1 | 60 | 0.3 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 100 | | 196.9 |

The test pin's 20 mismatch samples at tt are still the largest item, about 41% of the total. The
model bench adds 11 CPU-minutes: one 160 ns burst of the transistor macro at each corner (150 to
185 s each) and a 100 ns run of the model board (under a second). The planted shunt-capacitor
fault reruns the model bench at tt only, because its row model_cs is judged at tt.

## Simulator options

The macro benches now run with reltol=1e-3 in place of 1e-4, a 10 ps maximum step in place of
5 ps, and ngspice's default truncation-error tolerance (trtol = 7). The first two are the
[spice] options of signoff/yamtep.toml and the `.tran` line of each macro deck. The third is
`set xtrtol=7` in [spice] init. ngspice lowers trtol from 7 to 1 in any circuit that holds an
XSPICE device and says so in each log ("Reducing trtol to 1 for xspice 'A' devices"). Every deck
that contains the macro holds the control's d_cosim instance and its bridges, so until now each
of them ran with a step control seven times tighter than ngspice's default. The drv deck has no
XSPICE device and is not affected by xtrtol.

We compared four sets of options on each macro bench at the corner where its row is tightest.

| set | reltol | max step | trtol |
|---|---|---|---|
| old | 1e-4 | 5 ps | 1 (lowered by ngspice) |
| A | 1e-3 | 20 ps | 1 (lowered by ngspice) |
| B | 1e-3 | 20 ps | 7 |
| C (adopted) | 1e-3 | 10 ps | 7 |

A set is adopted if no compared figure moves by more than 0.02 dB of power or test-pin error,
0.2 points of efficiency, 10 mV of drain peak, 1 ns of time, 0.02 of oneshot_ratio, 2 ps of
skew, 0.05 dB of model error or 1 dB of H3. Set B is the cheapest, but it lowers the drain peak by
12.9 mV on the pa bench at ff_hot and by 13.3 mV on the fendrop bench, most likely because its longer steps
miss the top of the peak. Set C holds every tolerance and costs less than set A wherever the two
were compared, except pa at ss_hot (a tie) and drv at ff_hot (below), so it is adopted for every
bench. No bench failed to converge at the compared corners with any set, so no bench keeps its
old options.

Every figure in this section is from the extracted core (build/layout/core.spice). The runs are
`signoff sim signoff/yamtep.toml BENCH --corner CORNER -j 1`, one ngspice thread each, on commit
2688643, with `--samples 0` where a row has samples and `--samples 2` for the mismatch sample
(signoff refuses `--samples 1`, so sample 2 was stopped and sample 1 is compared). Sets A, B and C were run on the same
commit with the deck given a `.option reltol=1e-3` line after its title, its `.tran` maximum step
changed, and `set xtrtol=7` before `run` (B, C). These have the same effect as the adopted entries
in signoff/yamtep.toml. CPU is the transient analysis time in seconds. The machine was shared with
other jobs, so the CPU time of like runs moves by 10 to 20%.

**pa** (`pa --corner ss_hot`, `pa --corner ff_hot`)

| corner | set | CPU s | pout dBm | eta_drain % | eta_total % | vd_peak V | wake ns | H3 dBc |
|---|---|---|---|---|---|---|---|---|
| ss_hot | old | 233 | 10.093 | 64.308 | 56.663 | 2.1145 | 95.41 | -36.73 |
| ss_hot | A | 104 | 10.088 | 64.324 | 56.659 | 2.1102 | 95.41 | -36.82 |
| ss_hot | B | 82 | 10.087 | 64.268 | 56.610 | 2.1086 | 95.41 | -36.97 |
| ss_hot | C | 104 | 10.092 | 64.282 | 56.638 | 2.1131 | 95.41 | -36.79 |
| ff_hot | old | 296 | 12.075 | 68.094 | 58.663 | 2.8822 | 63.81 | -37.72 |
| ff_hot | A | 141 | 12.072 | 68.113 | 58.659 | 2.8758 | 63.82 | -37.98 |
| ff_hot | B | 100 | 12.071 | 68.075 | 58.574 | 2.8693 | 63.82 | -38.16 |
| ff_hot | C | 108 | 12.075 | 68.083 | 58.623 | 2.8802 | 63.82 | -37.83 |

With set C the largest move is 2.0 mV of drain peak at ff_hot (pout within 0.001 dB, efficiency
within 0.04 points, H3 0.11 dB).

**testpin** (`testpin --corner ss_cold --samples 0`, `testpin --corner tt --samples 2`)

| case | set | CPU s | err_db dB | vrep V | vdet V | pout dBm |
|---|---|---|---|---|---|---|
| ss_cold | old | 173 | 0.2887 | 0.20926 | 0.36715 | 10.365 |
| ss_cold | A | 84 | 0.2944 | 0.20925 | 0.36695 | 10.360 |
| ss_cold | B | 55 | 0.2993 | 0.20925 | 0.36682 | 10.357 |
| ss_cold | C | 73 | 0.2917 | 0.20925 | 0.36706 | 10.363 |
| tt | old | 197 | 0.0000 | 0.32544 | 0.51287 | 11.566 |
| tt | C | 77 | 0.0027 | 0.32544 | 0.51276 | 11.563 |
| tt sample 1 | old | 217 | 0.0132 | 0.32644 | 0.51377 | 11.574 |
| tt sample 1 | C | 72 | 0.0158 | 0.32643 | 0.51366 | 11.572 |

With set C the largest move is 0.003 dB of test-pin error.

**fclklo** (`fclklo --corner ss_cold`)

| set | CPU s | vd_peak V | rx_rest ns | rx_rest mV |
|---|---|---|---|---|
| old | 205 | 3.0868 | 0.370 | 13.24 |
| A | 92 | 3.0846 | 0.359 | 13.16 |
| B | 69 | 3.0825 | 0.380 | 13.11 |
| C | 78 | 3.0850 | 0.380 | 13.21 |

**fendrop** (`fendrop --corner ff_hot --at phase=0`)

Phase 0 gives the highest drain peak. Its old figure, 2.8876 V, is the highest of the four
phases in the CI run of 7cd5e5b (2.888 V), and phase 0 is also the highest of the four in set B
and in the shortened runs with set C.

| set | CPU s | vd_peak V |
|---|---|---|
| old | 253 | 2.8876 |
| A | 117 | 2.8795 |
| B | 77 | 2.8743 |
| C | 104 | 2.8850 |

**drv** (`drv --corner ff_hot --samples 0`, both clock amplitudes)

| tclk_amp | set | CPU s | oneshot_ratio | skew ps | normal_max ps |
|---|---|---|---|---|---|
| 0.15 | old | 7.7 | 1.1305 | -1.18 | 1459.5 |
| 0.15 | A | 7.5 | 1.1305 | -1.18 | 1459.5 |
| 0.15 | C | 10.5 | 1.1318 | -1.14 | 1457.4 |
| 0.6 | old | 7.8 | 1.1173 | -1.23 | 1475.4 |
| 0.6 | A | 8.0 | 1.1173 | -1.23 | 1475.4 |
| 0.6 | C | 10.8 | 1.1182 | -1.13 | 1473.6 |

At ff_hot the drv deck gains nothing, because its step is not set by reltol there. At tt, where
44 of the 48 drv runs of a whole run are made, set C took 10 and 11 s against 26 and 21 s
(`drv --corner tt --samples 0`), with oneshot_ratio within 0.0001 and skew within 0.02 ps.

**model** (`model --corner ss_cold`)

The model bench builds its own decks from benches/model_*.spice and includes $SIGNOFF_HEADER, so
the [spice] options reach its block runs and board runs, and signoff's start-up file (which
carries [spice] init) reaches every ngspice it starts. Its transistor burst
(benches/model_macro.spice) has the 10 ps step.

| set | CPU s (macro burst) | pout_err dB | pout macro dBm | eta_drain macro % | vd_peak macro V | cs_error % |
|---|---|---|---|---|---|---|
| old | 148 | 0.4093 | 10.376 | 67.156 | 2.1722 | 6.110 |
| C | 58 | 0.4088 | 10.375 | 67.129 | 2.1706 | 6.110 |

**Other fault benches with set C**, once at the row's corner, against the CI run of 7cd5e5b
(old options; its CPU is the average of that run's runs of the bench)

| bench | corner | CPU s old (CI) | CPU s C | figures, CI run | figures, C |
|---|---|---|---|---|---|
| fclkhi | ss_cold | 222 | 79 | vd_peak 3.070 V, rx_rest 0.362 ns, 12.17 mV | 3.0683 V, 0.360 ns, 12.16 mV |
| fclkone | ss_cold | 261 | 96 | vd_peak 3.042 V | 3.0396 V |
| fstopen | ff_hot | 348 | 137 | i_after 0.927 uA | 0.930 uA |
| fgap | ss_cold | 339 | 127 | ready_margin 44.08 ns, ready_fall 0.346 ns | 44.08 ns, 0.347 ns |

The short benches that also take the [spice] entries (rx, rxloop, seq, seqref and pd, every row
and corner, `signoff sim signoff/yamtep.toml rx rxloop seq seqref pd -j 1`) were run on commit
2688643 and on commit 50710b0, which adopts set C. No figure moved by more than 0.003 ns, the
phase margins are unchanged, and i_pd moved by 0.0001 uA. The pd run at ff_hot took 19 s against
26 s. The test-pin bench at ss_cold on commit 50710b0 (new window) gives err_db = 0.2937 dB, the
same figure as the trial run below, which shows that the adopted entries act as the trial decks
did.

## Run windows

Several fault benches and the test-pin bench ran well past the point where their figures settle.
We shortened them as follows, all with set C. The shortened runs were made on commit 2688643 with
the deck edits that commit 50710b0 contains.

| bench | old window | new window |
|---|---|---|
| testpin | replica read to 125 ns, detector read to 185 ns | replica to 120 ns, detector to 162 ns |
| fendrop | en falls 80 periods (+ phase) after start, run to 240 ns | 56 periods, run to 170 ns |
| fclkhi, fclkone | clock stops at 72.25 periods, run to 230 ns | 60.25 periods, run to 175 ns |
| fclklo | clock stops at 72.75 periods, run to 230 ns | 60.75 periods, run to 175 ns |
| fstopen | unchanged, 400 ns | |
| fgap | unchanged, 310 ns | |

The test pin is limited by wake at the slow corners. At ss_cold the PA starts at about 93 ns, and
the load power is steady to 0.01 dB only by about 140 ns. The replica reading on atest is within
0.1 mV of its later value from about 110 ns, and after tm switches to the detector, atest needs
the synchroniser's three clocks and about 20 ns to settle. measure/testpin.py asks for 30 ns plus
four periods (39.9 ns) in each window, so the detector window is 42 ns long. We kept the replica
read to 120 ns, because its reading drifts by up to 0.17 mV between 110 and 130 ns.

In the fault benches the PA starts at about 60 ns at ff_hot and 90 ns at ss_cold. At the new stop
times the supply current is within 0.02% of its steady value and the burst's drain peak is within
1.5 mV of its value at the old stop time (slightly higher, so the new figure is not the lower one).
The drain peak after a lost clock or a fallen en comes 4 to 10 ns after the stop, and the drain is
below 1.7 V (clk_n running in fclkone excepted) within 20 ns. measure/rest.py still gets more than
10 ns of quiet after the receivers rest. In fclkhi, fclklo and fclkone the printed ivpa_end_ma is
now the mean over the last 15 ns of the shorter run (10 to 25 ns after the stop), so it reads
the supply still ringing. It gates no row.

fstopen keeps its window. With the clock stopped at 50.25 periods and the current read 190 ns
after en falls as before, i_after rose from 0.93 to 1.20 uA at ff_hot, so the reading depends on
how long the PA ran before the stop and not only on the delay after it. fgap keeps its window as
well. At 255 ns the run at tt ended before ready rose again after the gap (it had risen by 244 ns
at ss_cold), so the bench voided at tt.

Figures of the shortened benches (set C), against the old options and windows. The old figures
are from commit 2688643 where a run is named above, else from the CI run of 7cd5e5b.

| bench | case | CPU s old | CPU s C, full window | CPU s C, new window | figure | old | C, full | C, new |
|---|---|---|---|---|---|---|---|---|
| testpin | ss_cold | 173 | 73 | 64 | err_db dB | 0.2887 | 0.2917 | 0.2937 |
| testpin | tt | 197 | 77 | 65 | err_db dB | 0.0000 | 0.0027 | 0.0030 |
| testpin | tt sample 1 | 217 | 72 | 63 | err_db dB | 0.0132 | 0.0158 | 0.0161 |
| testpin | ss_hot | | | 57 | err_db dB | 0.0869 (CI) | | 0.0903 |
| testpin | ff_hot | | | 69 | err_db dB | 0.1357 (CI) | | 0.1346 |
| fendrop | ff_hot, phase 0 | 253 | 104 | 67 | vd_peak V | 2.8876 | 2.8850 | 2.8854 |
| fendrop | ff_hot, 4 phases | | | 67 to 72 | vd_peak V | 2.853 to 2.888 (CI) | | 2.8516 to 2.8854 |
| fclkhi | ss_cold | 222 (CI) | 79 | 64 | vd_peak V | 3.070 (CI) | 3.0683 | 3.0692 |
| fclkhi | ss_cold | | | | rx_rest ns, mV | 0.362, 12.17 (CI) | 0.360, 12.16 | 0.360, 12.16 |
| fclkhi | ff_hot | | | 71 | vd_peak V | 2.888 (CI) | | 2.8871 |
| fclkhi | ff_hot | | | | rx_rest ns, mV | 0, 5.88 (CI) | | 0, 5.87 |
| fclklo | ss_cold | 205 | 78 | 62 | vd_peak V | 3.0868 | 3.0850 | 3.0855 |
| fclklo | ss_cold | | | | rx_rest ns, mV | 0.370, 13.24 | 0.380, 13.21 | 0.370, 13.21 |
| fclkone | ss_cold | 261 (CI) | 96 | 66 | vd_peak V | 3.042 (CI) | 3.0396 | 3.0405 |

The largest move from the old figure is 0.005 dB of test-pin error (ss_cold), 2.5 mV of drain
peak (fclkone), and 0.01 ns of rest time.

## Whole runs after the change

The CPU time of one run moves a lot with the load on the machine, so the two trees were timed side
by side in one session, each on four cores of its own (`taskset`), at the same time. The tree
before the change (commit 2688643) ran `signoff run signoff/yamtep.toml --only spec`, and a clean
clone of commit 103706c ran the whole `.ci/run`. The later tree also holds the rows added since:
the clock stops at the top drain supply, the clock stop with en, the clock restart and the clk_n
side stop (frestart, fclken and the extra fclkhi, fclklo and fclkone runs).

| tree | transient CPU minutes |
|---|---|
| 2688643, before the change | 216.2 |
| 103706c, with the new rows | 101.9 |

The later tree takes 47% of the earlier one's CPU time. The same clean-clone `.ci/run` of 103706c
took 32 minutes of wall time on its four cores (118 CPU-minutes of user time in all, with the
flow, the layout checks and the four planted faults of signoff/yamtep.toml). Two earlier whole runs
on all eight cores, with other simulations beside them, read 105.3 CPU-minutes (commit caa531f,
before the clock monitor) and 119.4 (commit c284f16), which shows the spread of this figure.

Before, commit 2688643:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 4440 | 80.6 |
| fendrop | 4 | 960 | 23.5 |
| drv | 48 | not read | 23.0 |
| pa | 4 | 1060 | 18.6 |
| fclkhi | 4 | 920 | 17.0 |
| fgap | 2 | 620 | 14.4 |
| model | 8 (4 runs without a CPU figure) | 1040 | 13.0 |
| fclkone | 2 | 460 | 10.6 |
| fclklo | 2 | 460 | 8.5 |
| fstopen | 1 | 400 | 6.8 |
| pd | 1 | 60 | 0.3 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 100 | | 216.2 |

After, commit 103706c:

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 3888 | 32.5 |
| drv | 48 | not read | 16.0 |
| pa | 4 | 1060 | 8.4 |
| fclkone | 5 | 875 | 7.3 |
| fclkhi | 5 | 875 | 7.3 |
| fendrop | 4 | 680 | 5.7 |
| fgap | 2 | 620 | 5.4 |
| model | 8 (4 runs without a CPU figure) | 1040 | 4.8 |
| fclklo | 3 | 525 | 4.3 |
| frestart | 2 | not read | 4.2 |
| fstopen | 1 | 400 | 2.8 |
| fclken | 2 | not read | 2.6 |
| pd | 1 | 60 | 0.5 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 109 | | 101.9 |

The drv bench gains least (23.0 to 16.0 CPU-minutes); at ff_hot its runs took no less time with
the new options (see the simulator options above). The test pin's 20 mismatch samples are still the
largest item, about a third of the total.
