# CI time

`.ci/run` on a clean clone of commit e057884 took 27 minutes on 8 cores (27 m 16 s of wall time,
198 CPU-minutes), with the switch core simulated from its extracted layout. A second whole run, on
commit 6b4e708 (documents, tests and a layout-script change that leaves the GDS identical), gave
the same figures but took 33 m 37 s, with 228 transient CPU-minutes against 187: the same runs
took about 20% longer on this machine that time, so the 30-minute aim has little margin. The whole-spec check of
signoff/yamtep.toml took 1470 s and signoff/core.toml about 1.5 minutes (DRC, LVS, the core bench
and the planted layout fault). The table is made by `python3 -m doc.ci_time build/signoff/yamtep`
from the run folders of that `signoff run`. CPU time is ngspice's transient analysis time, which
each deck prints with `rusage trantime`; the rx, rxloop, seq and seqref decks do not print it, and
they run in seconds. The drv deck's stop time is an expression that the table does not read (80 ns
a run).

| bench | runs | simulated ns | transient CPU minutes |
|---|---|---|---|
| testpin | 24 | 4440 | 82.8 |
| drv | 48 | not read | 18.7 |
| pa | 4 | 1060 | 18.7 |
| fendrop | 4 | 960 | 18.6 |
| fclkhi | 4 | 920 | 14.5 |
| fgap | 2 | 620 | 11.1 |
| fclkone | 2 | 460 | 8.6 |
| fclklo | 2 | 460 | 7.4 |
| fstopen | 1 | 400 | 5.6 |
| pd | 1 | 60 | 0.4 |
| rx | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| rxloop | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seq | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| seqref | 0 (4 runs without a CPU figure) | 0 | 0.0 |
| all | 92 | | 186.5 |

The test pin's 20 mismatch samples at tt are still the largest item, about 37% of the total. The
drv bench adds 48 short runs (two clock amplitudes at four corners, and 20 samples of each at tt)
and the fclkhi bench now runs at every corner for the receivers' rest rows. The extracted core,
with its fingers merged into one device an instance, ran slightly faster than the schematic in one
comparison (the pa burst at tt, 236 s against 284 s of transient time, before the receivers
changed), so moving to the layout cost no CI time.
