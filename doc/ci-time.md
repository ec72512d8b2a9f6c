# CI time

`.ci/run` on a clean clone took about 22 minutes on 8 cores (the whole-spec check reported 1261 s).
The table is made by `python3 -m doc.ci_time build/signoff/yamtep` from the run folders of that
`signoff run` (schematic). CPU time is ngspice's transient analysis time, which each deck prints with
`rusage trantime`; the rx and rxloop decks do not print it yet, and they run in seconds.

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 4440 | 74.5 |
| pa | 4 | 1060 | 20.7 |
| fendrop | 4 | 960 | 18.5 |
| fgap | 2 | 620 | 9.5 |
| fclkone | 2 | 460 | 8.8 |
| fclkhi | 2 | 460 | 7.2 |
| fclklo | 2 | 460 | 7.1 |
| fstopen | 1 | 400 | 5.7 |
| pd | 1 | 60 | 0.4 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 42 | | 152.5 |

The mismatch row of the test pin (20 samples at tt) is half of the total. A whole-macro transient
costs about 1 CPU-minute for each 50 ns simulated, so every bench on the whole macro is kept under
about 400 ns: the pa burst is 265 ns, the testpin run 185 ns.
