# CI time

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
