# YAMTEP design notes

## Class-E design point

Each side is a class-E stage at 403 MHz from vpa = 0.8 V. The lossless equations of the
specification's class-E reference (the 403 MHz differential class-E paper, section 2, equations
1 to 5) give, for 5 mW a side, Ropt = 0.577 Vpa^2/P = 74 ohm and Cs = 1/(5.447 w Ropt) = 0.98 pF.
That is the starting point only. With Q = 40 passives and the stack's on-resistance the drain side
must draw Pdc = Pout/eta_drain, about 18-20 mW for both sides, so the network was re-solved
numerically at that power.

We solved the Q = 40 board network with the transistor stack and an ideal square gate drive,
varying L_RFC, the series filter's L and C, the shunt cap_cmim and the balun's impedance, and
maximising drain efficiency at Pout of at least 10.7 dBm. The solve settled on the
parallel-circuit (finite DC feed) form of class E, where the RFC resonates with Cs:

| quantity | value | note |
|---|---|---|
| R seen by each drain | about 71 ohm | balun Z0 = 84.5 ohm, balanced port 143 ohm |
| X_RFC | 51 ohm (L_RFC = 20 nH) | 0.72 R, the parallel-circuit class E value (w L/R = 0.732) |
| Cs | about 5.2 pF above 0.5 V | 3.75 pF cap_cmim (50 x 50 um) plus about 1.4 pF of stack and drawn wiring; 0.685/(w R) = 3.8 pF |
| series filter | 35 nH with 5.1 pF | a small net inductive reactance at f0, loaded Q about 1.3 |
| lattice balun | 33.4 nH and 4.67 pF | Z0 = 84.5 ohm, from 143 ohm balanced to the 50 ohm load |

A choke feed (X about 10 R) would lose about 14% in the RFC's w0 L/40 at DC. With the finite
feed the RFC carries the DC current and part of the resonant current, and loses 5%.

### Loss lines at tt

From the loss bench at tt (`signoff sim signoff/yamtep.toml loss --corner tt -j 1` on commit
2aa7f2f, the extracted core driven from square clocks with vdrv from a source):

| line | mW | share of Pdc |
|---|---|---|
| drain supply power Pdc | 20.04 | 100% |
| output power (11.47 dBm) | 14.03 | 70.0% |
| RFCs | 1.00 | 5.0% |
| series filters | 0.53 | 2.6% |
| balun | 0.53 | 2.6% |
| bond wires | 0.08 | 0.4% |
| stack and Cs (remainder) | 3.88 | 19.4% |
| drivers, from vdrv (not in Pdc) | 2.34 | |
| straps carrying drain and shunt current, computed | 0.12 | 0.6% |
| straps carrying gate and vdrv current, computed | 0.17 | |

The extraction holds no resistance, so the straps' lines are computed from the currents of the pa
bench at tt (see "Current in the straps") and are not in the simulated lines. On commit 3b597a7,
before the gate straps were widened, the same bench gave 2.25 mW for the drivers and the same
3.88 mW for the remainder, and the straps lost about 0.86 mW. This table first came from the
schematic, before the core was drawn.

The stack's share is the largest. It holds the conduction loss in about 2.7 ohm of Ron and the
charge of the cascode's mid node, which the drain sees below about 0.45 V (design review R7)
and which is switched hard each cycle.

## Stack

The lv switch (1000 um, L = 0.13 um) sits under an hv cascode (2400 um, L = 0.45 um) whose gate is
on vdrv. By hand: at ss_cold the cascode has about 0.26 V of overdrive and saturates near 8 uA/um
(design review R6), and the class-E peak switch current is about 2.9 Idc, about 30 mA for
Idc = 10 mA a side, so at least 1000 um of lv and 2000-2500 um of hv are needed. The sw bench
confirms it (`signoff sim signoff/yamtep.toml sw`, schematic):

| corner | Ron | current at Vds = 1 V | drain C, off, 0.1 V | drain C, off, 1.6 V |
|---|---|---|---|---|
| tt | 2.65 ohm | 89.6 mA | 9.85 pF | 5.15 pF |
| ss_cold | 3.86 ohm | 42.2 mA | 10.04 pF | 5.56 pF |

The drain capacitance doubles below about 0.45 V, where the cascode turns on and the mid node
joins the drain (design review R7).

## Driver

The switch gate presents about 1.75 pF at mid-rail (AC at 0.6 V, tt), about 2.2 pF with Miller
charge. The enable gate is a NAND3 whose input is about 11 fF. With gamma near 1, F = exp(1 + gamma/F)
gives F of about 3.6, and N = ln(2200/11)/ln F is about 4.1, so the chain has four stages
(the NAND3 and three inverters, an even count, so the switch is on while its clock is high)
at a taper of about 4.
The NAND3's third input is lim from the on-time limit (see "On-time limit" below), which opens
the switch when its clock stays high too long. Until the limit below, the drivers held an RC
one-shot of their own for this (design review R2); the sections that follow keep its figures where
they explain why it was replaced.

### On-time margin

The limit must outlast every normal gate pulse, or it would shorten them. The drv bench feeds both
receivers from a 403 MHz sine through the pad network, drives the core with its real clock loads
(ckp also carries the control's sg13g2_buf_1) and stops each clock at its crest after 28
periods, once the receivers' self-bias has settled. vdrv is fed from vdd through 1 ohm, and each
drain is pulled to vpa through 71 ohm. Both the limit and the normal pulse are timed from the driver input's rising edge to the
gate's fall, so the chain's own delay is in both. The figure is the limit over the longest of the
last eight normal pulses, on the worse side (`signoff sim signoff/yamtep.toml drv --corner C`,
schematic of the first cut, at 150 and 600 mV a side):

| corner | limit (ps) | longest normal pulse (ps) | ratio |
|---|---|---|---|
| tt | 2072-2079 | 1491-1494 | 1.390 |
| ss_cold | 3023-3047 | 1602-1627 | 1.859 |
| ss_hot | 2841-2864 | 1573-1600 | 1.775 |
| ff_hot | 1548-1557 | 1409-1414 | 1.097 |

Under mismatch at tt (20 samples at each amplitude, `--samples 20`) the ratio spans 1.361 to
1.409 with a sigma of 0.015. The row holds mismatch at tt only, so the same 40 samples were
also run once at ff_hot (`--corner ff_hot --samples 20`): 1.080 to 1.112 with a sigma of 0.008 to
0.009. The 0.097 left there at nominal is more than ten sigma, so the one-shot was kept as it was
on the schematic. On the extracted core it was re-centred (see the design failures); the CI run's
figures are in the results table.

### Clock stops over the whole range

The fault rows at ss_cold and ff_hot do not reach the stack's worst crossings. `make crossings`
now runs the fault benches at ss, -20 C with vpa 0.84 V and vdd 1.08 V or 1.32 V, and at ff, -20 C
with the top supplies (doc/crossings.md). On the landed design, commit 2688643, four cases pass
3.3 V there:

- the clock stopped with clk_p low at ss, -20 C and the top supplies, 3.54 V, and the same with en
  falling 0 to 10 ns after the stop, 3.55 V;
- the clock back after a gap with en high, up to 4.52 V at ss, -20 C and the top supplies (8
  periods, opposite phase, 600 mV a side), 4.15 V at ff, -20 C and 3.45 V at tt.

With clk_p stopped low the n gate stays on until the on-time limit fires, 2.12 ns against a normal
1.36 ns, and the vpa current reaches 55.5 mA. The stack is strongest at the top driver rail, so
the extra on-time builds more RFC current there than at ss_cold, where the limit is longer still
(3.1 ns) but the stack saturates.

We ran the fclklo deck at ss, -20 C and the top supplies on extractions of the core with a shorter
rppd in the limit (scratch edits of spice/drv.spice, not kept):

| rppd | stuck on-time | normal pulse | drain peak | vpa current peak |
|---|---|---|---|---|
| 34 um (landed) | 2.12 ns | 1.36 ns | 3.54 V | 55.5 mA |
| 26 um | 1.76 ns | 1.36 ns | 2.94 V | 46.7 mA |
| 20 um | 1.48 ns | 1.32 ns (cut) | 2.58 V | 37.5 mA |

The peak falls by about 2.2 V per unit of on-time ratio, so about 1.45 times the normal pulse is
the most the limit may take there. The fast corner sets the other end. On the drv bench the 26 um
limit fires 1388 ps after the rising edge at ff_hot, while the normal pulse there is 1473 ps long,
so normal pulses would be cut at ff_hot and at ff, -20 C. The limit's spread from ff to ss_cold at
the top rail is 1.43 times and the window between the two ends is about 1.41 times, so a re-centre
alone cannot hold both.

Node timing on the drv bench (landed core) shows where the spread comes from. From inb falling to
nd falling the one-shot takes 1750 ps at ss, -20 C, 1.32 V and 1240 ps at ff, -20 C, 1.32 V, 1.41
times, of which the rppd corner (286 ohm/sq at wcs, 234 at bcs) is 1.22. nd then moves
the NAND3 in 300 ps and 196 ps, against about 130 ps through its clock input, because x ramps
slowly through i1's threshold. A larger tx, i0 and i1 (6, 6 and 8 um) with a 28 um rppd narrowed
the spread from 1.43 to 1.40 only.

A shorter limit alone does not mend the restart. At ff, -20 C the longest gate pulse on the
clock's return is 1.50 ns, within 1.05 times the normal pulse, and the drain still reaches 4.15 V.
On the return each receiver's input is offset by the level it held while Rf Cc relaxed it, so for
about 25 ns one side's pulses run long and the other's short while vdrv is at full. The clock
monitor below mends the restart. The stuck-low stop and the stop with en behind it still reach
3.54 and 3.55 V, because their peak comes 2.3 ns after the stuck edge, before any detector can act,
so the rows clock_stuck_low_vd_range and clock_en_stop_vd stand in signoff/pending. The
crossings after the fix found the same at the n side: clk_n stopped high while clk_p runs reads
3.50 V at ss, -20 C with the top supplies (doc/crossings.md), which is listed in signoff/pending
as well. Closing them
needs an on-time limit that tracks the clock period rather than an RC.

### On-time limit

The on-time limit (spice/ontime.spice) is a block of its own on vdd, woken by rx_en together with
the receivers. Its outputs lim_p and lim_n are the third input of each driver's NAND3, and skip_p
and skip_n take a side's enable away after a stretched low phase (see below). lim falls,
ending that side's gate pulse, once the side's clock has stayed high somewhat longer than it
stayed low just before, plus the comparator's and the gates' delay. A clock stuck high therefore
opens its switch a fixed share of the clock's own period after its last rising edge. No RC sets
the limit, which is what the RC one-shot could not do (design review W1).

Each side holds one capacitor, 15 fF of cap_cmim and about 30 fF with its switches, the
comparator's gate and the wiring estimate:

- A pulse of five gate delays after each falling edge of the clock resets it to vr.
- For the rest of the low phase it integrates 4.1 units of a mirror current, unless the other
  side's limit has fired.
- While the clock is high about three units empty it, and the comparator rises when it is back at vr.

The source and the sink run all the time and are steered into the capacitor or to a rail, so
their gates see no kick and a stuck side does not move the running side's currents. They are
2 um long, so their currents barely follow their drains. The comparator is an inverter, and vr is
the threshold of a replica inverter of the same size, so the capacitor trips where it
started whatever the inverters' threshold. The bias is (vdd - Vsg)/58 kohm, about 9 uA at tt (117 kohm and 4.5 uA until the
mirrors were enlarged for mismatch, below). Its
value cancels in the ratio and only sets the swing, 0.15 to 0.4 V over the corners. In sleep the
bias, the replica and the resets are off and each capacitor is held at vss.

The currents' ratio is smaller than that of the units, because the sink's copy and the sink run
at higher drain voltages (0.8 V and 0.5 to 0.9 V) than their diodes (0.67 V and 0.39 V). With
3.9 units against 3 it was about 1.1 rather than 1.3, the capacitor was back at vr before a
normal pulse ended, and the limit was set by the comparator, which trips 80 to 125 mV below vr.
On the block alone with 3.9 units, settled, with the clock driven into ckp and ckn through a
receiver-like output stage and stopped high (scratch decks of the netlist of commit 4340830,
schematic):

| corner | high phase | stuck limit | capacitor back at vr |
|---|---|---|---|
| tt | 1254 ps | 1377 ps | 909 ps |
| ss, -20 C, 1.08 V | 1260 ps | 1379 ps | 585 ps |
| ss, 85 C, 1.08 V | 1261 ps | 1402 ps | |
| ss, -20 C, 1.32 V | 1254 ps | 1355 ps | |
| ff, 85 C, 1.32 V | 1253 ps | 1353 ps | |
| ff, -20 C, 1.32 V | 1251 ps | 1291 ps | 976 ps |

The limit spreads 1.09 times over these six corners, where the RC one-shot spread 1.43 times
between ff and ss at -20 C with the top supplies alone.

Integration stops once the other side's limit has fired. The two clocks are complementary, so a
long low phase on one side is a long high phase on the other, whose own limit fires after about
its previous low phase. Without the stop, a low phase held under the clock monitor's trip and
then a stop high let the capacitor fill to the source's ceiling (design review, Z4). After a
start the sides cannot hold each other off, because each limit outlasts the integration that set
it. The other side's lim reaches the integration through three inverters, for the reason below.

3.9 units were too few in the macro. The receivers' outputs stay high about 70 ps longer than
they stay low (1277 and 1205 ps at tt in the pa bench), while the drv bench drives a symmetric
clock. In the CI run of commit 3b597a7 the limit therefore fired at the end of every normal pulse
in the pa bench at tt, ss_cold and ss_hot, although the oneshot_margin rows read 1.13 to 1.33:
lim fell 25 ps after ckp at tt and 57 ps before it at ss_cold, and the gate pulses were 53, 139
and 43 ps narrower than with the RC one-shot in the CI run of commit 8060285 beside it (1310
against 1363 ps at tt), which cost 0.09 dB of output power at tt and 0.26 dB at ss_cold. The stop
on the other side's limit made it worse, because a limit that fired at the end of one side's
pulse cut the other side's integration short. Each side then cut the other's next pulse a little
more, and at ss_cold the widths fell from 1384 to 1273 ps over the first 40 ns of the burst. Two
changes mend it. The source now has 4.1 units, and the other side's lim is delayed by three
inverters, so a lim that falls with its own clock's edge no longer shortens the integration. The
units are a compromise with the long low phase before a stop (design review, Z4), whose stuck
pulse grows with about the square of the ratio, because the stored low phase is then the other
side's limit. Scratch runs of the change (extracted core, `signoff sim` on the pa bench and on
fclkhi at ss_cold with vdd 1.32 V, vpa 0.84 V and thold 2.26 ns) gave:

| source units | lowest lim while its clock is high, tt / ss_cold | gate pulse, tt / ss_cold | drain peak, long low phase then stop |
|---|---|---|---|
| 3.9, no delay (commit 3b597a7) | 0.57 / 0.34 of vdd | 1310 / 1273 ps | 2.82 V |
| 3.9, delayed | | | 2.91 V |
| 4.1, delayed (landed) | 0.75 / 0.63 of vdd | 1335 / 1355 ps | 3.13 V |
| 4.3, delayed | 0.88 / 0.80 of vdd | 1341 / 1374 ps | 3.40 V |

With 4.1 units the comparator still starts to move at the very end of a pulse at ss_cold, so those
pulses stay about 55 ps narrower than with the RC one-shot, but lim no longer crosses the
drivers' threshold. The row ontime_no_cut holds lim above half of vdd while its clock is high in
the pa bench at every corner. A wider window needs a limit that does not follow the receivers'
duty, for example one that integrates over the other side's high phase.

The two ends that set the ratio, from the CI run of commit 72bc312 (clean clone, extracted core,
every other block its schematic):

- Normal pulses: lim stays above 0.65 of vdd while its clock is high in the pa bench
  (row ontime_no_cut), and the limit outlasts the longest normal gate pulse by 1.16 to 1.39 in the drv
  bench (row oneshot_margin, 1.11 to 1.27 over 20 mismatch samples at tt). The smallest margin is at
  ff, -20 C with the top supplies, 1.095 at 600 mV a side and 1.106 at 150 mV (`signoff sim benches/crossings.toml drv --corner ff_cold_top` on commit 72bc312) (drv bench at the crossing ff_cold_top,
  doc/crossings.md).
- Stuck gates: every clock-stop row stays at or under 3.15 V.

| case | corner and supplies | drain peak, RC one-shot (8060285) | drain peak, this limit (72bc312) |
|---|---|---|---|
| clock stopped with clk_p high | ss_cold / ff_hot | 3.07 / 2.89 V | 2.34 / 2.97 V |
| the same, vpa 0.84 V | ss_cold, vdd 1.08 V | 3.23 V | 2.56 V |
| clk_p low for 3.5 ns, then stopped high, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | no row | 3.15 V |
| clock stopped with clk_p low | ss_cold / ff_hot | 3.09 / 2.75 V | 2.30 / 2.92 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 3.54 V | 2.66 V |
| the same with en falling 2.5 ns later | ss_cold, top supplies / ff_hot | 3.55 / 2.75 V | 2.65 / 2.92 V |
| clk_p stopped, clk_n running | ss_cold / ff_hot | 3.04 / 2.95 V | 2.29 / 2.97 V |
| the same, vpa 0.84 V | ss_cold, vdd 1.08 V | 3.18 V | 2.49 V |
| clk_n stopped, clk_p running | ss_cold / ff_hot | 2.97 / 3.19 V | 2.31 / 2.94 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | no row | 2.68 V |
| clock back after 8 periods at the opposite phase, en high | tt | 2.85 V | 2.70 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 3.11 V | 2.72 V |
| en dropped at four phases of a period | ff_hot | 2.89 V | 2.84 V |

Both CI runs were made in this session, the RC one-shot's beside that of commit 3b597a7. The pa
bench at tt gives 11.51 dBm and 60.98% overall efficiency with this limit, against 11.56 dBm and
60.95% with the RC one-shot, so the limit costs no overall efficiency at tt, even with the 0.26
points that the wider gate straps of the same commit cost (design notes, current in the straps). Its bias and vr are within 5 and
10 mV of their final values 21.6 ns or more before drv_on at every wake (row ontime_ready) and
76.9 ns or more before it on the rerun wake after a lost clock (row ontime_ready_rerun). The wider
replica settles vr in time at ss_cold as well (failures met on the landed limit, below).

`make crossings` on commit 72bc312 ran every fault bench at ss, -20 C at both driver rails with
vpa 0.84 V, and at ff, -20 C with the top supplies (doc/crossings.md), and no drain peak passed
3.3 V. The highest drain peak of the fault benches at each crossing, and the margin it leaves: ss_cold_top, 3.15 V (fclkhi at thold=2.26e-09 vdd=1.32 vpa=0.84), 0.15 V under the limit; ss_cold_low_vdd, 3.15 V (fclkhi at thold=2.26e-09 vdd=1.32 vpa=0.84), 0.15 V under the limit; ff_cold_top, 2.95 V (fendrop at phase=0.25), 0.35 V under the limit. At the four block crossings the drv bench gives oneshot_margin 1.158 to 1.190, and no block row missed. The long low phase before a stop leaves the least margin, as the table of units above shows.

While the clock runs the limit draws 122 uA from vdd at tt and 201 uA at ff, 85 C and 1.32 V (block alone, scratch
deck of commit 1e7caaf), most of it to switch its gates at 403 MHz and to hold the replica at its
threshold, and 0.15 uA in sleep at ff_hot (pd bench). It holds no loop and no self-biased
reference: the bias is a resistor and a diode, and vr a replica inverter tied as a diode, so
neither needs a start-up row.

### Trials of a clock-timed limit

Three limits timed by the clock were built before this one landed. None of the trials counts as an
attempt on a pending row.

#### A switched-capacitor period reference

The first trial timed the limit against the clock period. It was planned as a block on vdd fed by
ckp, ckn, rx_en, drv_on and the sequencer's slope reference, and reviewed by reading before it was
built (doc/design_review.rst, X1 to X6). Its netlist, benches and rows are kept in commit 33cb283.
It has three parts:

- A period-to-voltage converter shared by both sides. A 60 fF cap_cmim moves csc (vdd - r) into
  a 1.2 pF node r once a period, from non-overlapping phases on ckp, and a mirror sink takes I out,
  so vdd - r settles at I T / csc. A bank of 15 csc and a sink of 14 I join until drv_on, so r
  settles within about nine periods of the clock starting; a latch transparent while ckp is low
  hands over at the end of a transfer.
- A timer a side. x is precharged to vdd while the clock is low and discharged by 8 I into 350 fF
  while it is high, so x passes r after (ct / 8 csc) T whatever I, vdd or the cap_cmim corner.
- A comparator a side: an inverter zeroed at its own threshold against r while the clock is low,
  then coupled to x through 10 fF.

What it gave (scratch runs of `signoff sim` on the drv, pa and fault benches, commits 9d19881 to
33cb283, extracted core, other blocks schematic):

- The drain peak of every clock stop at ss, -20 C with the top supplies fell from 3.54 V to 2.78
  to 3.03 V: clk_p stopped low 2.78 V and 3.00 V, the same with en falling 2.5 ns later 2.91 V and
  3.03 V, clk_n stopped high while clk_p runs 2.77 V (two versions of the trial).
- At tt the pa bench gave 11.54 dBm, 69.8% and 60.9% (against 11.56 dBm, 69.6% and 60.95% with
  the RC limit), so the limit costs under 0.1 points of overall efficiency there.
- The limit, from the driver input's rise to the gate's fall, spread from 1.76 to 2.38 ns over tt,
  ff_hot, ff, -20 C and ss, -20 C at the top supplies, 1.2 to 1.5 times the longest normal pulse.

Why it was not landed:

- **At 1.08 V and ss the limit fails.** At ss_cold the limit cut every pulse (0.8 to 1.0 ns) until
  the zeroing switch was made a pmos-nmos pair; then the drv bench's operating point no longer
  converged at ss_cold, and at ss_hot the limit grew to 3.1 ns. Every switch that reaches r or the
  comparator's input sits 0.2 to 0.5 V under vdd, where a single device is barely on at ss and
  1.08 V.
- **The reference is not settled before drv_on.** The row planned for it read -70 ns at tt,
  -50 ns at ff_hot and -12 ns on the rerun wake at ff_hot. The bias from the slope reference needs
  about 25 ns after rx_en to charge some 2 pF of mirror gates, and each hand-over left r 2 to 10%
  away from its slow level, which the slow mode corrects only with a 50 ns time constant.

The failures met on the way, with their causes and fixes:

- **A continuous comparator was too slow.** The ramp crosses r at 0.2 to 0.4 V/ns. With a mirror
  load the diode node recovers slowly, and with a pmos source of half the tail the pair's source
  follows x, so the decision took 0.5 to 0.9 ns and spread by 0.3 ns over the corners. An
  inverter zeroed against r decides within about 0.15 ns.
- **The comparator pumped r.** Its coupling node carried its charge from x back to r once a period:
  with 80 fF that moved vdd - r by about 25%, and the precharge of x, started before the node had
  left x, made it worse. The coupling cap is now 10 fF and the precharge waits for the zeroing
  phase.
- **The fast mode settled to another level.** The bank's reset switch (8 um) left 5 to 20% of the
  bank's charge, and the fast sink's switch below its 56 um2 gate let r drain for a period after the
  hand-over. The reset switch is now 32 um, the switch sits on r's side, and the fast sink has 14
  units, so that r ends the last fast transfer at its slow level.
- **Kicks on the mirror gates coupled the two sides.** A sink that leaves saturation draws gate
  charge from vbn. Each side now takes vbn through its own rppd and 0.25 pF, bypassed until drv_on,
  and a clamp holds x above r - Vt.
- **vdd - r spread too far with a (vdd - Vgs)/R bias** (0.3 to 0.72 V), so the bias now mirrors the
  sequencer's Vgs/R reference.

#### Two capacitors a side

The second trial (commit 2eae008) kept the previous high phase instead of the period. Each side had
two capacitors that took turns, toggled by a flip-flop at each falling edge: one integrated over
the present high phase while the other, filled in the high phase before, was emptied at 3/4 of the
current and tripped an inverter comparator zeroed against it. It was reviewed by reading after its
first standalone runs (doc/design_review.rst, Y1 to Y12). It was dropped because:

- **It tripled the simulation time.** With two flip-flops, four comparators and their zeroing
  logic it held about 220 transistors, as many as the rest of the macro. The drv bench took 95 s
  at tt against 33 s, with the same number of time points, and the pa bench 1.7 times longer.
- **The zeroed comparators were slow at ss with 1.08 V.** The first inverter sat at its threshold
  with little current, so c1 took 0.3 to 0.7 ns to cross mid-rail, and the limit spread from
  1.45 ns (ff, 85 C) to 2.2 ns (ss, -20 C, 1.08 V).
- **Its bias took 20 ns to settle.** Mirror gates of 2 x 4 um units on a few microamps charged
  slowly, so the ready row read -15 ns at tt.

#### Failures met on the landed limit

- **A runt reset pulse.** Three gate delays from a nor3_1 gave a pulse that reached 0.75 V for
  80 ps, and the capacitor was not reset. A strong nor of two inputs over five gate delays reaches
  the rail.
- **Dump currents moved vr.** With the source and the sink dumped into vr, 3 to 8 uA flowed into
  the replica, whose impedance is tens of kilohm at ss, -20 C, and vr moved 0.1 to 0.25 V off the
  comparator's threshold. They are now dumped to the rails.
- **A starved comparator.** An inverter of 0.5 um and 0.3 um at its threshold has only the
  replica's current to drive its load, so it lagged the capacitor by 0.55 ns at ss, -20 C and the
  top supplies. The comparator was made three times as wide, 1.5 um and 0.9 um.
- **Too long a limit at the slow corner.** With a ratio of 5/3 the stuck gate at ss, -20 C and the
  top supplies reached 3.82 V (fclklo at ss_cold_top), more than the RC one-shot's 3.54 V. The
  ratio is now 1.3.
- **Loading the receivers' outputs.** Moving the reset's and the integrator's inputs from in to a
  delayed copy of it, to lighten ckp, lengthened the limit by two gate delays and raised the drain
  in the case with clk_n stopped at ff_hot from 3.32 V to 3.34 V. It was taken back.
- **A weak replica at ss, -20 C and 1.08 V.** A replica of a third of the comparator's width
  carried only a few microamps at its threshold there, against the resets' charge on its 0.2 pF,
  so vr still drifted by about 2.5 mV/ns when drv_on rose (ontime_ready -27.6 ns in the CI run of
  commit 4eb68d4), and the limit cut gate pulses to 1.22 ns in the pa bench. The replica is now as
  wide as the comparator, with three times the current at the same threshold.
- **A comparator four times as wide.** To narrow the limit's spread under mismatch at ff, -20 C
  with the top supplies (design review, Z2), the comparator and the replica were made four times
  as wide and the capacitor cut to keep the node's capacitance. The comparator's trip below vr,
  most of the limit at the slow end, then nearly vanished: the limit fell to 1.005 times the
  longest normal pulse at ss_cold and grew from 1.69 to 1.93 ns at ff_hot (scratch drv runs on
  the netlist of commit 4340830, extracted core). It was dropped.
- **A long low phase before a stop.** With clk_p held low for 3.5 ns, under the clock monitor's
  trip, and then high for good, the capacitor integrated over the whole low phase up to the
  source's ceiling. The stuck gate then stayed on about 3.1 ns, and the drain reached 4.72 V at
  ss, -20 C with the top supplies (row clock_low_gap_stuck_vd, scratch fclkhi run on commit
  96fe29c, extracted core). The clocks are complementary, so the other side's clock was high for
  those 3.5 ns and its own limit fired after about 1.1 of its previous low phase. Integration now
  stops once the other side's limit has fired, which bounds the stored low phase by the other
  side's limit. The same case then reads 2.82 V (scratch run of commit 6e902a4, extracted core).
- **Normal pulses cut in the macro.** With 3.9 units the drv bench read oneshot_margin 1.13 to
  1.33, but in the pa bench the limit fired at the end of every normal pulse at tt, ss_cold and
  ss_hot (CI run of commit 3b597a7), because the receivers' outputs stay high about 70 ps longer
  than low and the drv bench's clock is symmetric. The stop on the other side's limit then cut each
  side's next integration short, so the cut grew from period to period. The source now has 4.1
  units, the other side's lim is delayed by three inverters, and the row ontime_no_cut judges lim
  in the pa bench (on-time limit, above).

#### The limit under mismatch

The row clock_low_gap_stuck_vd (clk_p low for 3.5 ns, under the monitor's trip, then stopped high,
ss, -20 C, vdd 1.32 V, vpa 0.84 V) read 3.146 V nominal but 3.06 to 3.41 V over 6 mismatch
samples on commit fe0b063 (design review, Q1). The stuck pulse there is the p side's limit on a
stored low phase that is itself the n side's limit, so each side's currents' ratio enters it once
and the n side's stored phase is carried into the p side's: the mirrors' spread enters about
squared. The row clock_low_gap_stuck_vd_mismatch now runs that case with 6 samples in CI.

The bench benches/ontime.spice (in benches/crossings.toml) runs the limit alone at ss, -20 C with the
top supplies: the clock through two inverters sized like the receivers' output, a long low phase
of half a period plus 2.26 ns on clk_p, then clk_p high for good. It prints stuck_ns, from the last
rising edge of ckp to lim_p falling, and stored_ns, from the last falling edge of ckp to lim_n
falling (the n side's limit after a normal low phase, so also the normal limit). 40 samples of
the limit as it stood before this work, with the drawn shunt capacitor (`signoff sim benches/crossings.toml ontime
--corner ss_cold_top --samples 40` on a copy of commit 6f826da, schematic of the block) gave
stuck_ns 1.719 ns mean with a sigma of 0.152 ns (1.397 to 2.049) and stored_ns 1.440 ns with a
sigma of 0.073 ns.

To find where the spread comes from, each mirror and comparator device of a scratch copy was given
a gate offset of one sigma of the kit's threshold mismatch (3.9 mV um for nmos and 2.2 mV um for
pmos over the square root of the gate area), one at a time (nominal runs of the same bench at
ss_cold_top, a series source at each gate):

| device | one sigma | stuck_ns moves by | share of the variance |
|---|---|---|---|
| nmos diode, 2 um / 2 um, both sides' sinks | 1.95 mV | 0.123 ns | 59% |
| sink, 3 um / 2 um, p side / n side | 1.59 mV | 0.051 / 0.047 ns | 19% |
| comparator nmos and pmos, both sides, and the replica | 6.4 to 8.8 mV | 0.020 to 0.040 ns each | 16% |
| pmos feed of the nmos diode, 2 um / 2 um | 1.1 mV | 0.036 ns | 5% |
| sources, 4.1 um / 2 um | 0.77 mV | 0.012 ns each | 1% |
| pmos diode | 1.1 mV | 0.002 ns | 0% |

The root of the sum of squares, 0.161 ns, agrees with the 40 samples' 0.152 ns. The nmos mirror
dominates, because its diode sets both sides' sinks at once, and with 2.25 uA in a 1 um by 2 um
unit the nmos runs near weak inversion (about 18/V of gm/I at ss, -20 C). The comparator's share
is its trip offset over the capacitor's slope.

The same bench ties the stuck length to the drain. A 3.9 mV offset on the nmos diode either way
moved stuck_ns from 1.724 to 1.511 and 1.971 ns and the fclkhi case's drain from 3.088 to 2.883 and
3.382 V (nominal runs with the drawn shunt capacitor, extracted core), about 1.1 V/ns, 1.19 V/ns
above the nominal. With that slope that limit reached 3.3 V about 1.2 sigma above its mean.

Attempts, each a design change that the table or a run says could close the row:

1. The shared devices four times the area: the nmos diode and its pmos feed 8 um / 2 um, drawn as
   four fingers 2 um wide, at 18 uA, and the pmos diode 4 um / 2 um at twice the bias (58 kohm).
   stuck_ns 1.731 ns mean, sigma 0.116 ns over 40 samples; the fclkhi case 3.087 V nominal and
   2.965 to 3.217 V over the row's 6 samples (scratch copies; the pmos diode still at 2 um and
   117 kohm for the fclkhi runs). The faster bias settles vbp and vbn within 5 mV at 26.8 and
   25.1 ns after the wake at ss_cold, against 38.0 and 36.3 ns before.
2. With 1, the nmos mirror 4 um long: each diode finger 4 um / 4 um and the sink 5.96 um / 4 um,
   four times the area at the same W/L and current density. stuck_ns 1.733 ns, sigma 0.088 ns over
   40 samples, but the fclkhi case rose to 3.155 V nominal (3.079 to 3.230 V over 6 samples),
   while the bench had moved stuck_ns by 13 ps only: the bench does not carry every effect of the
   macro, so its lengths are a guide, and each attempt was judged on the macro benches.
3. With 2, the sink trimmed to 6.06 um (3.03 units), landed (commit d6ac320, and again in commit
   1d7127f after attempt 4). stuck_ns 1.637 ns mean, sigma 0.081 ns (1.446 to 1.796 ns) over 40
   samples; the fclkhi case 3.058 V nominal and 2.981 to 3.116 V over the row's 6 samples, with
   every limit row met (`signoff sim signoff/yamtep.toml pa fclkhi fclkone fclklo drv frestart pd`
   on commit d6ac320, extracted core).
4. With 2, the limit's output buffered, commit 7791c4f, taken back. The comparator's nand became a
   nand2_1 into an inv_1 and an inv_2 that drive lim, in place of a nand2_2 driving lim itself, and
   the other side's lim reached the integration through one inverter in place of three, so the
   device count stayed the same. The inv_2 pulls lim down about twice as hard as the nand2_2's
   series pair, and the two inverters square the comparator's slow edge, so lim no longer dips
   halfway at the end of a pulse. It was tried because attempt 3 cuts normal pulses at ff, -20 C
   with the top supplies (below). With the sink of attempt 3 the buffered limit was shorter: the
   fclkhi case fell to 2.755 V, but the drv bench at ff, -20 C read 1.057 and the pa's pulses there
   were 1265 ps. At 2.93 units the fclkhi case read 2.901 V and the pulses at ff, -20 C 1295 ps.
   At 2.85 units the pulses at ff, -20 C were 1321 ps with lim at 0.955 of vdd at the lowest, and
   the fclkhi case 3.087 V nominal, but one of the row's 6 samples reached 3.416 V (3.074 to
   3.416 V, `signoff sim signoff/yamtep.toml fclkhi pa` on commit 7791c4f), so the row failed and
   the change was taken back. Its slope is also steeper: a 3.9 mV offset on the nmos diode either
   way gave 2.863 and 3.483 V (1.45 V/ns above the nominal). The 2.93-unit point was not run over
   the samples or the other corners.

| case | attempt 3 (landed) | attempt 4 at 2.85 units |
|---|---|---|
| fclkhi, long low phase then stop, ss, -20 C, top supplies | 3.058 V | 3.087 V |
| the same, the row's 6 samples | 2.981 to 3.116 V | 3.074 to 3.416 V |
| pa, ff, -20 C, top supplies, 403 MHz: lowest lim, shortest settled gate pulse | 0.40 of vdd, 1291 ps | 0.955 of vdd, 1321 ps |
| pa, ss_cold: lowest lim, shortest settled gate pulse, output power | 0.632, 1353 ps, 10.16 dBm | 0.969, 1342 ps, 10.14 dBm |
| drv, ff, -20 C, top supplies, 600 / 150 mV a side | 1.080 / 1.092 | 1.093 / 1.110 |
| drv there, 20 mismatch samples, 600 / 150 mV a side | 1.056 to 1.089 / 1.062 to 1.106 | 1.063 to 1.107 / 1.072 to 1.129 |

The drv rows at ff, -20 C are `signoff sim benches/crossings.toml drv --corner ff_cold_top
--samples 20` on commits d6ac320 and 7791c4f (commit e7fecc5, the final circuits, reads the same
as d6ac320 to the last digit); the pa at ff, -20 C is from `make clock-range` on
commit d6ac320 and a scratch copy of commit 7791c4f; the rest from the runs named above.

**Normal pulses cut at ff, -20 C with the top supplies.** `make clock-range` on commit d6ac320 showed
lim dipping to 0.40 of vdd at the end of every pulse there with a plain 403 MHz clock, and the
shortest gate pulse 1291 ps, against 1321 ps where nothing cuts (attempt 4). This is older than
this work: the limit of commit fe0b063 dipped to 0.489 of vdd there with 1301 ps pulses, and
attempt 1 to 0.451 with 1302 ps (`signoff sim benches/crossings.toml pa --corner ff_cold_top
--samples 0 --at lpull=0 --at lphase=0 --at temp=-20` on scratch copies). CI judges ontime_no_cut at
tt, ss_cold, ss_hot and ff_hot only, where it holds. The receivers' high phase is about 70 ps longer
than their low phase, and at ff, -20 C the drv bench's symmetric clock overstates the margin by
about that much. The cut costs under 30 ps of a 1320 ps pulse; its effect on output power there is
in the clock range of the pa burst (clock frequency, 403 MHz).

At three sigma the landed limit's stuck length is 1.637 + 3 x 0.081 = 1.88 ns, 0.24 ns over its
mean. A 3.9 mV offset on the nmos diode either way moved the fclkhi case by about 1.19 V/ns above
the nominal on the limit before this work (above), so without the skip the three-sigma length
implied about 3.35 V, 0.05 V over the drain limit, and 3.3 V was reached about 2.5 sigma above the
mean (1.2 sigma on commit fe0b063). The slope was not measured again on these sizes. The six samples of the row
stayed at or under 3.12 V.

The skip (stretched low phase before a stop, below) now takes that stuck pulse away. With clk_p low
for 3.5 ns the n side's limit has fired long before clk_p rises, so the row reads 2.562 V and 2.53
to 2.63 V over its 6 samples, the n side's own stop (CI run of commit 01a3dab). Only a low phase
that ends within the skip's window, a few gate delays after the n side's limit, still gives a pulse
timed on the stored limit, with both switches open for a short time. At ss, -20 C with the top
supplies holds of 0.15 to 0.3 ns read 2.70 to 2.72 V, and 0.35 ns is skipped (2.55 V); 6 samples
each at 0.2 and 0.3 ns read 2.52 to 2.89 V (`signoff sim` of a copy of the fclkhi deck at
ss_cold_top with 600 mV a side on commit 27d0d6b, extracted core). At the slope above, 3.3 V lies
about six sigma of the limit's spread over the nominal there.

At ff, -20 C normal pulses are already trimmed at the nominal. The margin between a normal pulse
there and the stuck pulse at ss, -20 C is set by the receivers' duty and by the comparator's share
of the spread. Widening it needs a limit that does not follow the receivers' duty (one that
integrates over the other side's high phase) or receivers with an even duty; neither is built.

Trials dropped on the way, each because the limit's corners moved (ontime bench, nominal):

- **Wide single fingers.** The nmos diode as one 8 um finger in place of four 2 um ones: its lower
  threshold put vbn at 0.36 V in place of 0.39 V at tt and the stuck limit went from 1.70 to
  3.28 ns. The shared devices are now drawn in fingers as wide as the devices they replace.
- **Twice the current and capacitance in each side** (sources, sinks, capacitor, reset switches,
  steering switches, replica and vr's capacitor doubled) halves the comparator's share, but at ss,
  -20 C and 1.08 V the reset pulse no longer brought the larger capacitor to vr and vr sagged under
  twice the reset charge: the normal limit there fell from 1.47 ns to between 1.25 and 1.30 ns, at
  a normal high phase of about 1.26 ns. With the 4 um mirror the relative spread fell to 3.2%, but
  for the same margin at ff, -20 C the stuck length at ss, -20 C with the top supplies rose to
  about 1.8 ns, which gains nothing at three sigma.
- **The comparator and the replica twice as long, or twice as wide**, with the capacitor cut to keep
  the node: the normal limit at ss, -20 C and 1.08 V fell to 1.20 and 1.13 ns, while it grew at
  ff_hot. The comparator's slowness at the slow corner is part of the limit there (Z1).

The limit now draws about 18 uA more than before from vdd (9 in place of 4.5 uA of bias and 18 in
place of 4.5 uA into the nmos diode, from the sizes).

### Stretched low phase before a stop

A low phase of clk_p that outlasts the n side's limit but ends before the clock monitor's trip,
followed by a stop with clk_p high, took the drain far over 3.3 V at the fast corner. clk_n is
high for as long, so lim_n fires first, 1.47 ns after ckn rose at ff_hot, and ends the p side's
integration. The p side then holds a low phase that is the n side's limit, about 1.2 times a normal
one, and when clk_p rises its limit lets gp run for 1.79 ns against 1.29 ns for a normal pulse,
so the currents' ratio enters twice. gp also turns on hard, with dp near 1 V after both switches
have been open for up to a nanosecond, and p's RFC current reached 55 mA for a 2.5 ns low phase
against 46 mA in a plain stop high. A stop with both pins at 0 V at a falling zero crossing of clk_p makes the same pattern
by itself. Both receivers come to rest high, so clk_n's low phase stretches to 1.85 ns and its
stuck pulse lasts 1.77 ns.

On commit 2908cd3 (fclkhi with 600 mV a side, extracted core) the drain rose from 2.80 V for a
1.49 ns low phase to 4.270 V for 2.62 ns at ff_hot, and to 3.851 V for 2.74 ns at ff, -20 C with
the top supplies. It fell again once the monitor tripped before clk_p rose (3.0 ns and longer).
The zero-crossing stop read 3.425 V at ff_hot. The row clock_low_gap_stuck_vd held only the
3.5 ns low phase at ss, -20 C with the top supplies, which the monitor ends at ff, and every clock
stop of the fault benches came at a crest or a trough of the sine. The rows
clock_low_gap_stuck_vd_fast, clock_low_gap_stuck_vd_fast_cold and clock_zero_stop_vd now hold the
worst points of that sweep and the zero-crossing stop.

The monitor cannot close this window. A stretched low phase does harm from the other side's limit
on, 1.47 ns at ff_hot, while a normal half period in the band lasts up to 1.39 ns (370 MHz with the
receivers' duty), and no RC timer trips between the two over the corners. The limit itself knows
when a low phase has been stretched, because the other side's limit has then fired while this
side's clock is still low. Each side has a skip latch that is open while its clock is low and takes
the other side's lim through five inverters, the three that end its integration and two more. Over
the next high phase skip holds the side's enable low in the control's output buffer (a
sg13g2_nor2b_2 with a 4 um nmos beside its skip leg), so the pulse after a stretched low phase is
skipped and the switch stays open, and the clock monitor takes the skip as a lost clock (clock
dropout, below). The next falling edge of the clock opens the latch again, which clears it unless
the other side's limit is still low. lim is not touched, so a skipped pulse does not stop the other
side's integration. The latch with its inverters is 16 devices a side, the buffers' legs 2 and the
monitor's part 12.

The other side's limit has to have fired some time before this side's clock rises for the latch to
catch it. The five inverters keep out a limit that trims a normal pulse at ff, -20 C with the top
supplies, which falls about 30 ps before the other side's clock, so no normal pulse is skipped
there (row ontime_no_skip). In the sweep below, holds of 0.3 ns and longer are skipped at ff, -20 C
and holds of 0.5 ns and longer at ff_hot. A low phase that ends inside that window still gives a
pulse timed on the other side's limit, with both switches open for less than the window. The sweep
(`make clock-stops`, doc/clock-stops.md) puts its highest points at low phases 0.1 ns longer than a
normal one: 2.892 V at ff_hot, where neither limit fires before the clock's edge, and 2.912 V at ff,
-20 C, where the n side's limit fires about 30 ps before clk_p rises and the skip does not act yet,
against 2.88 and 2.81 V for a plain stop high. Every low phase longer than the window reads 2.86 V
at ff_hot and 2.69 V at ff, -20 C, the n side's own stop.

Two forms were dropped on the way, both because the limit is sensitive to a few fF on its
inner nodes at ss, -20 C, where the comparator already starts to move at the end of every pulse
(ontime_no_cut 0.63):

- **A trip output beside lim.** lim from an a21oi_2 with skip as its third input, and a separate
  small nand for the other side. That nand answered the comparator's partial rise at the end of each
  pulse at ss_cold, the other side's integration stopped a little earlier every period, and the
  burst died at about 150 ns (pa at ss_cold: no power).
- **A set-reset latch on rst and inb.** With its gate inputs on rst and inb the pulses at ss_cold
  were cut a little more every period until the burst died in the same way. A latch open while the
  clock is low, with its inputs on in and inb, kept the burst, but the capacitor came out of each low
  phase 4 mV lower and the pulses at ss_cold were cut to 1324 ps with lim at 0.565 of vdd, against
  1353 ps and 0.632; the same copy with skip not wired to the control read the same, so the load and
  not the skip cut them. The latch has an inverter of its own on in and no load on inb or rst. With
  the latch of clock dropout (below), pa at ff, -20 C with the top supplies reads 1290.1 ps and
  0.411 of vdd, against 1290.5 ps and 0.394 on commit b5569fd (`signoff sim signoff/yamtep.toml pa
  --corner ff_hot --samples 0 --at temp=-20 --at lpull=0` on commit 712f44e, extracted core).

A row judges the skip in normal operation: skip_p and skip_n must stay under a quarter of vdd in the
pa bench from vdrv settled to the stop (row ontime_no_skip), half the 0.49 to 0.50 of vdd at which
the enable buffer switches.

### Clock dropout

A dropout of clk_p under the clock monitor's trip, with the clock then going on, differs from a stop
in two ways. The hold moves the receivers' self-bias, so for many periods afterwards ckp runs high
for 1.34 to 1.39 ns and low for 1.09 to 1.14 ns at ff, -20 C with the top supplies; p's limit,
timed on the short low phase, then falls near the end of ckp's long high phase, which is the n
side's low phase, and n's skip latch decides within a few tens of ps of its own clock's edge. And
after a skipped pulse the clock goes on, so the next pulse starts the tank from a state that no
normal period leaves.

The skip therefore has to decide before the driver's gate moves. The gate rises about 0.13 ns after
the driver's input. An enable that falls within 60 ps of that input's edge leaves the gate still,
one at 80 ps lifts it by 0.14 V and one at 100 ps lets a runt of full height through (a scratch deck
of the core alone at ff, -20 C with drv_en falling after inp's edge). drv_en carries the driver's
gates, about 18 fF of wiring and coupling in the extraction and the 10 fF wire estimate. The skip latch is a
pair of inverters with 1 um nmos and 0.5 um pmos, set and cleared by nmos stacks two high that in_l
opens while the clock is low. Its set node skx falls through the stack and feeds the output
inverter (sg13g2_inv_2) directly, and a 4 um nmos beside the control buffer's skip leg takes drv_en
down. On a scratch race deck at ff, -20 C with ideal clocks, whose ckp high phase was stepped from
1.36 to 1.46 ns by 5 ps so that p's limit fell at every offset from ckn's edge, no gate pulse was
shorter than 1.05 ns. Without the 4 um leg one runt of 40 ps remained, and the a21oi latch of
commit b5569fd and seven other forms (o21ai-type pairs closed by in or by a delayed copy of it,
with output inverters of one, two or four units, and the a21oi pair with an inv_2 output) all left
runts of 35 to 245 ps: their outputs moved through series devices or a slowly resolving pair, and
the enable fell 0.1 to 0.19 ns after the clock's edge.

A skipped pulse with drv_on high is taken by the clock monitor as a lost clock on both sides. Both
switches are open when a skip rises, the skipped side's through its skip and the other side's
through the limit that set it, so the control clears both enables without cutting a gate pulse,
clears drv_on and ready, and reruns the wake as after any gap. With the latch alone, holds of 0.4
to 0.6 ns still read up to 3.38 V at ff_hot and 3.34 V at ff, -20 C, after the first p pulse that followed the skipped one
had run p's RFC current up to 58 mA. Raising lost on the skipped side only let the n side run on
alone while vdrv fell, 3.46 V at ff, -20 C after a 1.6 ns hold. With drv_on low, in a wake or in
the wait after a gap, the monitor ignores a skip: the frestart clock, back at the opposite phase
after 8 periods, sets a skip in the wait, and taken as a loss it pushed the first gate pulse of the
rerun wake from 87.4 to 110 ns at tt (`signoff sim` of the pa, fdropout and frestart benches on
scratch copies, extracted core).

The sweep of `make clock-stops` (doc/clock-stops.md, third table) holds clk_p low for 0.1 to 2 ns
more than a normal low phase at ff with the top supplies and 600 mV a side, with the clock going on
afterwards. Every hold that the skip catches ends in the soft stop, 2.86 V at ff_hot and 2.69 V at
ff, -20 C, as for a clock lost for good. The highest point, 3.192 V at ff_hot after a hold of 0.4 ns,
is a low phase that ends 0.19 ns after the n side's limit, inside the skip's window: the p pulse
follows the n side's limit and the burst goes on. No gate pulse after a dropout is shorter than
1249 ps. On commit b5569fd the same sweep read 3.950 V at ff, -20 C (2.84 ns) and 3.378 V at ff_hot
(1.84 ns); those two points are the rows clock_dropout_vd_fast_cold and clock_dropout_vd_fast, and
clock_dropout_whole_pulses reads the shortest gate pulse of the first.

### Clock monitor

clkmon watches the two receiver outputs with four retriggerable timers, one for each level of ckp
and ckn. Each timer charges a 100 fF cap_cmim through a 43 kohm rppd while its clock holds one
level and is emptied by an nmos while it holds the other, so it trips about 4 ns after the last
edge at tt. The longest normal half period is 1.5 ns (ff), well under the trip. lost_p is raised
by either of ckp's timers and lost_n by ckn's. Both are held low in sleep, where the timers' rppd
legs are switched off (the pd bench reads 0.05 uA for the monitor at ff_hot). During each wake the
timers trip while the receivers start and let go once they switch, before rx_ok releases the
control, so the first wake is not delayed.

Both outputs also rise while either side's skip is high with drv_on high (clock dropout, above).

pa_ctrl takes lost_p and lost_n as asynchronous inputs:

- Either one clears drv_on, ready and the wake state at once, so vdrv soft-stops with no clock.
- Each one also clears its own side's enable. That switch is already open through its on-time
  limit or its low level, and it must stay open when the clock comes back, because the first
  pulses after a gap are the skewed ones.
- A side whose clock still runs keeps its enable while the other side is lost and for 8 more
  clocks after the monitor lets go, so it is not cut at full vdrv (20 ns against a soft stop of
  12 to 16 ns).
- Once the clock is back, the wake waits 24 clocks (60 ns, more than twice Rf Cc) for the
  receivers to settle and then reruns as from en.

With a gap of 8 periods and the clock back at the opposite phase with 600 mV a side, the drain
peak is now the stop's own (2.84 V at tt, 3.06 V at ss_cold and 3.10 V at ss, -20 C with the top
supplies), and the returning gate pulses are normal (1.37 to 1.57 ns). Gaps of 2, 3 and 5 periods
at ss, -20 C with the top supplies gave the same 3.10 V (`signoff sim signoff/yamtep.toml frestart
--corner ss_cold --at vdd=1.32 --at vpa=0.84 --at gap=2,3,5 ...`, commit 320f29b, extracted core).
With clk_n stopped high while clk_p runs, lim_n stays low once the n side's limit has fired, so
the p side's skip (stretched low phase before a stop, above) holds its switch open from its next
high phase on, and the drain reaches 2.88 V at ff_hot (fclkone with side = -1, CI run of commit
7ce0475). The wake is unchanged (95.4 ns at ss_hot), and the
monitor's static current while sending lowers the overall efficiency by about 0.4 points.

## Receivers and sequencer

The receiver couples the pad through a 0.49 pF cap_cmim into a long-channel inverter biased at its
trip point by a 50 kohm rppd, so Rf*Cc is 25 ns and the sequencer's rx_ok timer uses the same
device types to track it. A 13.5 fF cap_cmim across Rf adds a zero near 240 MHz. The bias
inverter drives a Schmitt trigger whose two thresholds sit about 0.2 V either side of the bias
point, then a two-inverter buffer with a strong pull-up into the driver and the control. The sequencer's
vdrv header is an hv pmos whose gate is slewed by a threshold-referenced Vgs/R current, with a fast
precharge to the Miller plateau that a replica comparator stops.

### Receivers after a lost clock

With no clock the bias inverter rests at its trip point with a gain near 30. The PA's own ground
bounce (four 1 nH vss bond wires, 30 mA edges) moves the inverter's gate-source voltage by tens of
millivolts and b by several hundred, so a squarer with one trip point next to the bias point kept
both receivers switching in phase near 400 MHz after the clock had stopped. The PA went on sending
on its own bounce, which then grew to about 0.1 V. On the old receiver fclkhi read 3.57 V and
8.7 mA of vpa current at the end of the run at tt, and 3.28 V at ss_cold.

The squarer is now a Schmitt trigger whose thresholds are set by lv ratios and sit about 0.2 V
either side of the bias point at every corner. When the clock stops, b relaxes to the bias point
between the thresholds and the output keeps its last level. With clk_p stopped high, ckp rests high
and ckn low, and the drivers' on-time limit opens both switches. The thresholds come from the rxhys
bench (`signoff sim signoff/yamtep.toml rxhys --corner C`, schematic):

| corner | rising threshold | bias point | falling threshold | smaller margin |
|---|---|---|---|---|
| tt | 738 mV | 524 mV | 321 mV | 203 mV |
| ss_cold | 745 mV | 483 mV | 216 mV | 262 mV |
| ss_hot | 694 mV | 478 mV | 266 mV | 212 mV |
| ff_hot | 756 mV | 577 mV | 392 mV | 179 mV |

The rows rx_rest and rx_rest_level run on the fclkhi bench, where the macro is sending when the
clock stops (`signoff sim signoff/yamtep.toml fclkhi --corner C`, schematic). measure/rest.py takes
the stop as the moment both clock sources settle, and reads each output against the rail it rests
on, so supply ripple from the emptying tank is not counted as swing. The rest time is 0 where both
outputs' last edges come before the sources settle.

| corner | drain peak | vpa current, last 15 ns | rx_rest | residual swing |
|---|---|---|---|---|
| tt | 2.79 V | 0.015 mA | 0.02 ns | 5.3 mV |
| ss_cold | 3.07 V | 0.006 mA | 0.28 ns | 14.7 mV |
| ss_hot | 2.71 V | -0.039 mA | 0.31 ns | 8.5 mV |
| ff_hot | 2.79 V | -0.088 mA | 0 ns | 3.3 mV |

The Schmitt stacks present about the old squarer's gate load to b, so the loop and the duty are
nearly unchanged: rx_start is 15.7-26.3 ns, rx_pm 90.4-100.7 degrees, and the narrowest output
pulse after rx_ok 1183-1231 ps (rx and rxloop benches, every corner).

The smallest clock at which the receivers start and the pa rows hold at ss_cold is 85 mV peak a
side from the 50 ohm source, against the interface's 150 mV. At 85 mV the pa bench reads
9.00 dBm, 63.2% drain and 53.3% overall efficiency and a 97.2 ns wake, and the rx bench a
33.8 ns start. At 80 mV the receivers do not start (no gate pulses on the pa bench, no rail-to-rail
output on the rx bench). The runs were `signoff sim signoff/yamtep.toml pa --corner ss_cold --at
tclk_amp=0.085` (and 0.08), and the same for the rx bench (schematic).


### Sequencer slope reference

The slope reference is a self-biased loop (m1 sets Vgs across the rppd, m2 follows), so its
stability and start-up are rows. The seqref bench opens the loop between m2's source and m1's
gate, where a low impedance drives a gate, so a series source reads the loop gain directly. It
also starts a whole sequencer from en and times the mirror gate into a 2% band, against rx_ok,
after which the ramps that the reference sets can begin. From `signoff sim signoff/yamtep.toml
seqref` (schematic, every corner) the phase margin is 97.7-104.5 degrees at a unity-gain frequency
of 136-246 MHz, and the reference settles 24-35 ns after rx_en, 9.5-22 ns before rx_ok.

### Skew between the two sides

The pa bench's tskew parameter delays clk_n (positive) or clk_p (negative). At tt it gives:

| added delay (ps) | output power change (dB) | drain efficiency change (points) |
|---|---|---|
| -150 | -0.49 | -1.6 |
| -100 | -0.19 | -0.4 |
| -50 | -0.03 | +0.2 |
| +50 | -0.12 | -0.9 |
| +100 | -0.37 | -2.4 |
| +200 | -1.16 | -6.9 |

Output power is the tighter budget. Interpolated, it loses 0.2 dB at +66 ps and -101 ps. The best
point lies near -50 ps, where the two drain peaks are also equal (see the drain imbalance below).
The receivers' own skew on the drv bench is -5 to -9 ps over the corners, so the row
rx_skew_mismatch holds the skew of the pulse centres within -100 to +60 ps. Under mismatch it
spans -17.4 to -0.5 ps at tt and -13.4 to -0.5 ps at ff_hot.

## Drain imbalance

With no mismatch the p drain peaks higher than the n drain (2.41 V against 2.24 V in the steady
part of the tt burst) while the two drain currents agree within 1%. The cause is on the board, in
the lattice balun. Seen from the drains through the series filters, the balun is symmetric only
at the carrier, for a differential drive. At the second harmonic, which the two drains carry in
common mode, the p side sees its balun inductor towards the load and its capacitor to ground, the
n side the other way round. With the other drain open and vpa decoupled, the board's element
values give these impedances at each drain node:

| frequency | from dp (ohm) | from dn (ohm) |
|---|---|---|
| f0 | 11.9 + j42.0 | 11.4 + j41.5 |
| 2 f0 | 1.6 + j46.2 | 10.8 + j58.4 |
| 3 f0 | 0.9 + j87.9 | 8.9 + j92.9 |

Two runs at tt (`signoff sim signoff/yamtep.toml pa pacross --corner tt`, schematic) separate the
board from the macro:

| run | board dp node, steady peak (V) | board dn node, steady peak (V) |
|---|---|---|
| pa | 2.413 (chip dp) | 2.244 (chip dn) |
| pacross, drains crossed at the pads | 2.441 (chip dn) | 2.215 (chip dp) |

The higher peak stays with the board's dp node when the chip's sides are swapped, so nothing in
the macro sets it. The drive was checked as well. ckp carries the control's clock buffer and ckn
does not, so a run with a matching dummy sg13g2_buf_1 on ckn was made. It moved the gates' skew by
about 10 ps and left the peaks at 2.427 V and 2.227 V, and the dummy was not kept. A board with
symmetric harmonic terminations (for example a mirrored second lattice or a second-harmonic trap on
each side) would balance the peaks. Delaying clk_p by about 50 ps also balances them (2.30 V and
2.34 V) at no cost in power, but that tunes the macro to one board and is not done.

## Load mismatch

Tissue and posture detune an implant's antenna, so the load moves around 50 ohm. `make load-pull`
runs the pa burst with the load on the VSWR 2:1 circle at eight phases, at ff with the top supplies
at 85 C and -20 C (doc/load-pull.md, extracted core). On commit 0de0220 the drain peak was highest
at 270 degrees, where the load is 40 - j30 ohm: 3.233 V at ff_hot and 3.331 V at -20 C, the one
miss. On commit f9136f6, with the wider straps and the limit's changes, the same point reads 3.227
and 3.328 V. The rows load_mismatch_vd and load_mismatch_vd_cold run that point in CI (3.227 and 3.328 V
in the CI run of commit 72bc312). At that phase the steady peak is 3.18 V at -20 C, and the highest peak of the burst comes
in the soft stop, about 7 ns after en falls, with vdrv near 1.0 V. The same excess is there at
50 ohm (2.707 V steady and 2.838 V in the stop at ff_hot, CI run of commit 3b597a7), so the stop
adds about 0.13 to 0.15 V whatever the load.

We first took the excess for the RFC's current, which cannot fall as fast as the cascode's limit
while vdrv ramps down, so that the drain must rise by about L dI/dt to slow it. That predicts an
excess in proportion to the ramp's rate. With the sequencer's pull-down sink at 1 mA in place of
2.5 mA the ramp was 1.45 times slower (the drivers' own current also pulls vdrv down) and the
peak fell from 3.331 to 3.322 V only (`signoff sim signoff/yamtep.toml pa --corner ff_hot --at
lpull=1 --at lphase=270 --at temp=-20` on scratch copies, extracted core), so the rate is not the
cause, and the change was not kept. It stands as the first recorded attempt on the row
load_mismatch_vd_cold.

The Verilog-A model on the board at tt (the fitted parameters of the CI run of commit 3b597a7,
scratch decks) shows the same circle: 2.51 V at 50 ohm and 2.88 V at the worst phase. There a
lower gate drive or a lower saturation current of the switch lowers the steady peak, so the stop's
excess does not come from the drive level alone either. The model does show how the peak
depends on the network. A larger feed inductance lowers the peak over the whole circle but loses the
class-E switching point:

| L_RFC | output power at 50 ohm | drain efficiency | drain peak at 50 ohm | highest peak on the circle |
|---|---|---|---|---|
| 20 nH (board) | 11.67 dBm | 70.0% | 2.51 V | 2.88 V |
| 24 nH | 11.51 dBm | 67.9% | 2.34 V | 2.68 V |
| 27 nH | 11.43 dBm | | 2.25 V | 2.57 V |
| 30 nH | 11.36 dBm | 63.6% | 2.20 V | 2.49 V |

A 24 nH feed would take about 7% off the peak for about 2 points of drain efficiency. Retuning
the series filter with it did not win the efficiency back (67.0 to 68.7% over 4.7 to 6.0 pF).

During the stop the gate pulse widens as well. In the run with the slower stop above, the gate
pulse measured at 0.3 V grows from 1292 ps in the steady state to 1306, 1339 and 1390 ps over the
first three periods of the stop, while vdrv falls from 1.27 to 1.05 V, and the drain peak rises
with it from 3.18 to 3.21, 3.29 and 3.32 V. Only below about 0.9 V of vdrv does the cascode's
current limit bring the peak down. The width alone does not explain the rise: in the model at tt
a gate pulse 100 ps wider raises the steady peak by 0.07 V at 50 ohm but by 4 mV only at the
270 degree load (scratch decks as above). The excess is therefore a transient of the stop itself.

The shunt capacitance moves the peak far more. In the model at tt 5% less drain capacitance raises
the peak at the 270 degree load from 2.86 to 2.99 V, and 5% more lowers it to 2.76 V, for 0.9
points of drain efficiency. The cascode's share of the drain charge falls as vdrv, its gate, comes
down in the stop, which would give the stop's excess, but this is not yet shown on the
transistors. As a second attempt on the row load_mismatch_vd_cold we added 0.25 pF of cap_cmim
(13.2 x 13.2 um) from each drain to vss in a scratch copy of commit 72bc312, about 5% of the
class-E Cs (`signoff sim signoff/yamtep.toml pa`, extracted core for the rest):

| pa bench | commit 72bc312 | 0.25 pF more a side |
|---|---|---|
| ff, -20 C, 40 - j30 ohm: drain peak | 3.328 V | 3.209 V |
| ff, -20 C, 40 - j30 ohm: steady drain peak | 3.18 V | 3.05 V |
| tt: output power, drain and overall efficiency | 11.51 dBm, 69.83%, 60.98% | 11.40 dBm, 69.50%, 60.50% |
| tt: drain peak | 2.54 V | 2.43 V |
| ff_hot: output power, overall efficiency, drain peak | 12.08 dBm, 58.30%, 2.84 V | 11.98 dBm, 57.94%, 2.73 V |

It closes the row with 91 mV to spare and lowers every nominal drain peak by about 0.1 V, for
0.1 dB of output power and half a point of overall efficiency. The core now draws the shunt
capacitor 50 x 53.33 um in place of 50 x 50 um, mirrored in both halves (layout/core.py reads the
size from spice/sw.spice), the planted shunt-capacitor fault draws it 50 x 38.33 um, and the row
model_cs compares the fitted shunt capacitance with the 5.45 pF drawn. The core's row drain_cap
was a window of 10% either way about the 5.2 pF of the class-E design (4.7 to 5.7 pF); with the
drawn 0.25 pF the extracted drain reads 5.01 to 5.83 pF over the corners (signoff/core.toml in
the CI run of commit e9c7e12), over the old window at ss, so the window is now 10% either
way about the 5.45 pF the network works with (4.91 to 5.99 pF). `make load-pull` on commit 1d7127f
reads 3.119 V at ff_hot and 3.206 V at ff, -20 C at 270 degrees, and no phase passes 3.3 V.

## Envelope detector

A 60 fF over about 230 fF cap_cmim divider from each drain feeds a 120 um lv follower; both followers
share a 4 pF hold capacitor. The replica runs at 15 uA/um from a divider tap about 67 mV above the
detector's bias, set at tt for zero intercept, and a 46 ohm rppd in its output copies the hold node's
droop over corners.

## Switch core layout

The core is drawn by layout/core.py with the kit's PCells (nmos, nmosHV, pmos, cmim, rppd, ptap1,
ntap1) and built by `make layout` into build/layout/core.gds. The p half is the mirror image of the
n half about the vertical axis, so dp and dn, gp and gn and the two lim inputs see the same wiring.
Each half holds, from the bottom up:

- the vss spine (12 um tall, Metal2 to TopMetal1) with a substrate tap under it;
- the switch row: two instances of 500 um, 100 fingers of 5 um;
- the mid spine (6 um, Metal2 to Metal4) over a second tap;
- the cascode row: two instances of 1200 um, 60 fingers of 20 um;
- the drain spine (6 um, Metal2 to TopMetal1) over a third tap, and the shunt capacitor above it.

Every source and drain stripe of the stack carries its own Metal2 and Metal3 finger with vias along
its whole length. Sources run down into the spine below and drains up into the spine above, so no
strap crosses the channel. The gates are contacted at both ends of the fingers by Metal1 straps
that run on to the driver. Inside the rows the source and drain fingers cross the straps on Metal2
and Metal3, so the straps are Metal1 alone. They widen away from their row under the spine beside
it, 3.5 um over the outer instance and 1.75 um over the inner one, which carries half the current.
Both switch straps end on one Metal1 to Metal3 block at the driver's out track, and the cascode
straps on the vdrv track. The driver sits beside the outer end of its own switch row, with its
devices in one column and its nets on Metal3 tracks between the column and the row. The out track
is doubled on Metal2 from that block up to the last pmos, and the vss track on Metal4 from the last
nmos down into the vss spine. The four 80 x 40 um vdrv capacitors of each half stand at the outer
edge beside the driver and the cascode gates. Metal4 feeds join them to the vdrv track, and the
first feed runs over the last pmos's source and takes its current straight up. The two halves'
vdrv is joined across the top on TopMetal1. The two shunt capacitors share one Metal5 bottom plate
at the axis, which reaches the vss spine through a column 5.4 um wide on Metal2 to Metal5. The
on-time limit sits outside the core, and each driver takes its lim on a Metal3 track of its own.
The core is 465.9 x 180.2 um (83,948 um2). It passes the kit's KLayout DRC deck with no error and
matches the schematic in LVS (signoff/core.toml, SIGNOFF PASS).

The layout required these changes to the schematic. The circuit is electrically the same.

| device | before | drawn |
|---|---|---|
| lv switch (sw) | one 1000 um, 100 fingers | two 500 um, 100 fingers of 5 um each |
| hv cascode (sw) | one 2400 um, 240 fingers | two 1200 um, 60 fingers of 20 um each |
| vdrv decoupling (core) | four 80 x 80 um | eight 80 x 40 um, because the kit's MIM is at most 5625 um2 a device |
| shunt capacitor (sw) | 53 x 53 um, 4.2 pF | 50 x 50 um, 3.75 pF, see below |

The estimated wire loads in spice/yamtep.spice all sit on nets between blocks (ckp and ckn to the
control, dp and dn to the detector and the pads, vdrv from the sequencer, drv_en_p and drv_en_n
from the control, and the test-pin nets), so they stay. No net inside the drawn core had one.

### Strap resistance

Only capacitance is extracted, so the resistance of the stack's straps was computed from the drawn
widths (layout/core.py prints it). We used the kit's typical sheet resistances (0.088 ohm/sq for
Metal2 to Metal5, 0.018 ohm/sq for TopMetal1) and 9 ohm a via. Current enters a finger or a spine
evenly and leaves at one end (R/3), or at the middle of the drain spine (R/12). The vss spine is
taken to the axis, where the two halves meet.

| path, one side | mohm |
|---|---|
| vss spine, to the axis | 28.5 |
| switch source fingers | 14.5 |
| switch drain fingers | 14.7 |
| cascode source fingers | 23.3 |
| cascode drain fingers | 23.4 |
| drain spine, to its middle | 14.2 |
| total | 118.7 |

The total is 4.5% of the stack's 2.65 ohm at tt, under our 5% limit. At the switch's RMS current of
about 15 mA a side it dissipates about 27 uW a side, against 0.60 mW in the on-resistance, so it
costs about 0.1% of drain efficiency. A first layout with Metal2 strips across the fingers and
Metal3 combs over them reached 0.27 ohm (10%), mostly in its vias, and was replaced by the fingers
above.

layout/core.py also prints two straps off the drain path. The shunt capacitors' shared bottom plate
reaches the vss spine through the axis column at 183 mohm for both sides, where a single 3.0 um
Metal5 neck had 1258 mohm. Each row's pair of gate straps is 618 mohm a side from the driver end
(0.110 ohm/sq for Metal1), where the 0.8 um straps had 2400 mohm.

### Current in the straps

No simulation sees the currents in the straps, so we took them from the pa bench at ff_hot, where
the drive and the supplies are highest. A scratch copy of the deck of
`signoff sim signoff/yamtep.toml pa --corner ff_hot -j 1` on commit 2aa7f2f, with the extracted
core, had zero-volt sources added in series with the terminals of the core's devices and was
otherwise unchanged. The RMS current is over the bench's 40 steady periods and the peak over the
whole burst, on the worse side. The limits are the kit's maximum current densities (IHP SG13G2
Open Source Process Specification, section 2.15, Maximum Current Densities): 1 mA/um on Metal1,
2 mA/um on Metal2 to Metal5 (0.6 mA a line 0.2 to 0.3 um wide), 15 mA/um on TopMetal1, 0.4 mA a
Via1 to Via4, 1.4 mA a TopVia1 and 0.3 mA a contact. They hold for average current over 11 years at
105 C. The kit's IHP SG13G2 Open Source Layout Rules have no current-density rule, and neither
document gives a limit for RMS or peak current, so we hold the RMS current to these. The
resistance is from the typical sheet and via resistances at 27 C and is about 20% higher at 85 C.
The loss is the RMS current squared times the resistance, for both sides, and its share is of the
supply power at ff_hot (27.70 mW, Pdc and the 1.2 V supply).

| path, a side unless noted | RMS / peak, mA | drawn | at the RMS current (kit's limit) | R, mohm | loss, uW | share |
|---|---|---|---|---|---|---|
| switch source fingers | 21.1 / 110 | 102 fingers of Metal2 and Metal3 0.25 um, 10 Via1 each | 0.21 mA a finger (1.2), 0.02 mA a via (0.4) | 14.5 | 13 | 0.05% |
| switch drain fingers | 20.4 / 73 | 100 fingers as above | 0.20 mA a finger (1.2), 0.02 mA a via (0.4) | 14.7 | 12 | 0.04% |
| cascode source fingers | 20.1 / 37 | 62 fingers of Metal2 and Metal3 0.3 um, 42 Via1 each | 0.32 mA a finger (1.2), 0.01 mA a via (0.4) | 23.3 | 19 | 0.07% |
| cascode drain fingers | 20.3 / 39 | 60 fingers as above | 0.34 mA a finger (1.2), 0.01 mA a via (0.4) | 23.4 | 19 | 0.07% |
| vss spine, to the axis | 21.9 / 110 | 12 um of Metal2 to Metal5 and TopMetal1 | 21.9 mA (276) | 28.5 | 27 | 0.10% |
| mid spine, across | 20.4 / 73 | 6 um of Metal2 to Metal4, 104 um long | 0.07 mA/um a level (2) | 1.7 | 1 | 0.01% |
| drain spine, to its middle | 25.4 / 41 | 6 um of Metal2 to Metal5 and TopMetal1 | 25.4 mA (138) | 14.2 | 18 | 0.07% |
| shunt top plate to the drain spine | 11.0 / 39 | TopMetal1 49 um wide, 1521 Vmim | 0.22 mA/um (15), 0.01 mA a Vmim (1.4 for TopVia1) | 2.8 | 1 | under 0.01% |
| shunt bottom plates to the vss spine, both sides | 14.2 / 41 | axis column of Metal2 to Metal5, 5.4 um wide and 44.9 um long, 535 Via2, Via3 and Via4 a side under the plates | 0.66 mA/um a level (2), 0.01 mA a via (0.4) | 183 | 37 | 0.13% |
| last pmos's drain bar and stub to the out track | 4.2 / 35 | Metal1 and Metal2 bar, Metal2 stub, 2.5 um, 165 Via1 | 1.7 mA/um on the stub (2) | 711 | 25 | 0.09% |
| last nmos's drain bar and stub to the out track | 4.4 / 36 | as above, 80 Via1 | 1.7 mA/um on the stub (2) | 658 | 25 | 0.09% |
| out track, from the last pmos down to that block | 4.2 / 35 | Metal2 and Metal3 2 um, 40 um long, 340 Via2 | 1.1 mA/um a level (2), 0.01 mA a via (0.4) | 883 | 32 | 0.11% |
| block at the out track where the switch gate straps end | 5.7 / 34 | Metal1 to Metal3, 4.25 x 10.1 um, 189 Via1 and 189 Via2 | 0.03 mA a via (0.4) | 95 | 6 | 0.02% |
| switch gate straps, two | 5.7 / 34 | Metal1, 3.5 um over the outer instance and 1.75 um over the inner | 0.81 mA/um at each width (1) | 618 | 40 | 0.14% |
| switch gate contacts | 5.7 / 34 | 596 on the poly bars | 0.01 mA a contact (0.3) | 25 | 2 | 0.01% |
| cascode gate straps, two, to the vdrv track | 5.2 / 16 | as the switch straps, 56 Via1 and 56 Via2 at the track | 0.74 mA/um (1), 0.09 mA a via (0.4) | 938 | 51 | 0.18% |
| last pmos's source to the decoupling bar | 4.7 / 37 | Metal2 source strip, 210 Via2 and 210 Via3 up into a Metal4 feed 3 um wide | 1.6 mA/um on the feed (2), 0.02 mA a via (0.4) | 470 | 21 | 0.07% |
| vdrv track, lower cascode strap to its feed | 2.6 / 7 | Metal3 2 um, 5.6 um long | 1.3 mA/um (2) | 250 | 3 | 0.01% |
| vdrv feeds of the cascode straps, two | 2.6 / 7 each | Metal4 3 um, 37 um long, 24 Via3 each | 0.86 mA/um (2), 0.11 mA a via (0.4) | 1460 each | 39 | 0.14% |
| vdrv bar and decoupling plates, a half | 5.9 / 26 | TopMetal1 2.6 um, Metal4 and Metal5 1.8 um, 193 TopVia1 | 2.3 mA/um on TopMetal1 (15) | about 100 | 7 | 0.03% |
| vdrv from the sequencer, a half | 2.4 / 6 | TopMetal1 3 um, 151 um from the axis to the bar | 0.8 mA/um (15) | 910 | 10 | 0.04% |
| last nmos's source to the vss spine | 4.6 / 38 | Metal2 stub 6.1 um, 52 Via2, vss track of Metal3 and Metal4 2 um, 88 Via3 | 1.2 mA/um a level (2), 0.09 mA a via (0.4) | 350 | 15 | 0.05% |
| second driver stage, drain bars and stubs, four | 1.1 / 8 | Metal1 and Metal2 bars, Metal2 stubs, 1 um | 1.1 mA/um (2) | 1230 | 6 | 0.02% |
| total | | | | | 430 | 1.55% |

Every path is inside the kit's limits at its RMS current. The closest are the last driver stage's
Metal2 stubs (1.7 mA/um), the switch gate straps (0.81 mA/um, with the gate current taken as split
evenly between the two straps) and the cascode gate straps (0.74 mA/um). On the gate and driver
paths the peak is 6 to 8 times the RMS, because each gate charges in about 100 ps. The switch
source current peaks at 110 mA because it carries the gate's charge as well as the drain current.

In the layout of commit 3b597a7 the same paths lost 1.21 mW at ff_hot (4.4% of its supply power).
The shunt plates reached the vss spine through one Metal5 neck 3.0 um wide (4.7 mA/um, 0.25 mW).
The gate straps were 0.8 um of Metal1 with 16 Via1 and 16 Via2 a side at the track (3.3 to
3.4 mA/um, up to 0.34 mA a via, 0.23 mW for the switch and 0.19 mW for the cascode). The last
stage's stubs were 1 um of Metal2 (4.2 mA/um), and its pmos took vdrv through the track and a
1.5 um feed (3.0 mA/um, 0.14 mW). The wider straps add about 67 fF of wiring to each switch gate
(the extracted capacitances on gp add up to 252 fF, against 185 fF), which the drivers charge every
cycle, so the 1.2 V supply draws 0.12 mW more at ff_hot. The strap losses are not in any
simulation, so the pa bench shows only that cost
(`signoff sim signoff/yamtep.toml pa --corner C -j 1` on the extracted core, commit 3b597a7 before
and 2aa7f2f after):

| pa bench | tt, before | tt, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| pout_dbm | 11.472 | 11.468 | 12.082 | 12.078 |
| eta_drain_pct | 69.99 | 69.99 | 68.03 | 68.03 |
| eta_total_pct | 61.19 | 60.93 | 58.51 | 58.26 |
| vd_peak_v | 2.542 | 2.535 | 2.838 | 2.836 |

Counting the strap losses as well, the new layout loses about 0.7 mW less at ff_hot.

### Extraction

Magic writes one transistor a finger: 790 transistors and 213 capacitors for the core, against 50
transistors in the schematic. layout/merge.py adds the fingers of each set of parallel devices into
one device with their summed width, finger count and junction areas, and keeps every capacitor.
The merged netlist (build/layout/core.spice, made by `make layout`) is the `extracted` netlist of
both configurations. It matches the schematic and holds all of Magic's capacitance. Its drain
capacitance differs from the per-finger netlist's by 0.5%.

| pa bench at tt | schematic | extraction, merged |
|---|---|---|
| transient CPU time | 284 s | 236 s |
| pout_dbm | 11.457 | 11.172 |
| eta_drain_pct | 72.12 | 69.94 |
| eta_total_pct | 62.23 | 61.13 |
| vd_peak_v | 2.500 | 2.475 |
| wake_ns | 77.35 | 74.20 |

At the other corners the extraction holds every pa row (`signoff sim signoff/yamtep.toml pa
--corner C`, merged extraction):

| corner | pout_dbm | eta_drain_pct | eta_total_pct | vd_peak_v | wake_ns |
|---|---|---|---|---|---|
| ss_hot | 9.123 | 63.52 | 54.85 | 1.957 | 94.23 |
| ff_hot | 11.884 | 68.07 | 58.79 | 2.806 | 63.66 |

Magic's per-finger netlist of the first layout took 1338 s for the same run, 4.7 times the
schematic, because every finger is a PSP instance of its own. The merged netlist takes 236 s.
The extraction costs 0.29 dB of output power and 2.2 points of drain efficiency at tt. The drain's
extra charge to the cascode's source fingers is switched hard each cycle, and the drivers are
slower into their 113 fF of gate wiring, so the steady gate pulses are 1.17 ns on the extraction
against 1.24 ns on the schematic. The first gp pulse of a burst is a 0.60 ns runt on the
extraction (1.20 ns on the schematic), which the pa bench's gate_min_ps reports.

The drawn drain fingers and spine add capacitance to the drain, mostly from the drain fingers of
the cascode to its source fingers beside them (0.92 pF with 0.55 um fingers on 0.83 um pitch). With
0.3 um fingers this is 0.52 pF, and the extracted drain capacitance rose from 5.15 pF to 5.62 pF at
1.6 V. The shunt capacitor was reduced from 53 um to 50 um a side to bring it back to 5.15 pF at tt
(core bench, `signoff sim signoff/core.toml core --corner tt`). On the schematic alone the drain
now reads 4.70 pF.

The cascode's upper gate straps, widened under the drain spine, add about 0.02 pF to the drain
(`signoff run signoff/core.toml` on commit 2aa7f2f, extracted core):

| core bench, extraction | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| drain capacitance at 1.6 V, pF | 5.17 | 5.54 | 5.55 | 4.79 |

## Switch model

model/yamtep_sw.va is one side of the stacked switch between drain, gate and source, compiled by
`make` with OpenVAF into build/model/yamtep_sw.osdi. Every parameter is an instance parameter, so
the two sides of a board can carry their own fits.

- The channel is a gate-controlled resistance R(vg) = rser + (ron - rser) sp((von - vt)/vs) /
  sp((vg - vt)/vs), where sp is the softplus ln(1 + e^x). rser is the part that the gate does not
  set (the cascode and the straps).
- The stack saturates near the class-E peak current at the slow corners, so the current is
  Is tanh(V / (R Is)) (1 + lambda |V|), with Is(vg) the cascode's limit isat in series with the
  gated channel's square law kq (wq sp((vg - vq)/wq))^2.
- The off-state drain charge is split in two branches, each behind its own resistance: the shunt
  capacitor with the cascode's drain (c0 + c1 V through r0), and the mid-node and channel charge
  below the cascode's knee (cx / (1 + e^((V - vk)/vw)) through rx, the cascode's channel).
- Only smooth functions are used: no event, timer or delay, which OpenVAF compiles wrongly.

The model bench (measure/model.py, a command bench of signoff/yamtep.toml) runs at every corner
on the extracted core and on the corner's own header:

1. benches/model_macro.spice: the whole macro on the board for one 160 ns burst. Its last 16
   periods give the transistors' output power (the two halves must agree within 0.05 dB), the
   drain peak and each gate's trapezoid (levels, 50% times, 0-100% edges from the 10-90% times).
2. benches/model_core.spice: the core alone. The last inverter of each driver is forced at its
   input, so the gate follows the driver's own transfer curve, once with the drain at 10 mV (R(vg))
   and once at 1 V (Is(vg)). A drain sweep to 1 V with the gate on gives isat and lambda. The drain
   admittance at 403 MHz with the gates off, from 0 V to one step above the macro's drain peak,
   gives the two charge branches (measure/switch_fit.py).
3. benches/model_board.spice: the same board with two model switches whose gates are pulsed with
   the transistors' trapezoids. The macro's other drain loads (the 40 fF wire estimate and the
   detector's divider) are added as fixed capacitors.

The bench prints both output powers, pout_err_db, both drain efficiencies and every fitted
parameter. The fit is in measure/switch_fit.py, with tests that recover known curves and reject
sweeps that are missing, garbled or cannot be fitted.

Its shunt capacitance at 1.6 V is also a row (model_cs, within 10% of the 5.2 pF of the design at
tt). The planted fault tests/faults/shunt_cap_length.patch draws the shunt capacitor 50 x 35 um.
On a patched copy, the model bench at tt read cs_error_pct = 22.7% (4.02 pF). The output power
rose to 12.07 dBm, so the pout rows would not catch the slip. The model still matched the
transistors to 0.09 dB.

`make model-sweeps` runs the model at tt against the drain supply (0.5 to 0.9 V) and the load (25 to
100 ohm) and writes doc/model-sweeps.md and doc/plots/model_sweeps.png. The lattice balun inverts
the load, so more load resistance gives more output power.

## Design failures

Each failure met while building the first cut, with its cause and fix.

- **Class-E point at 74 ohm and 1 pF gave 9.1 dBm.** The lossless equations ignore the Q = 40
  passives and the stack. The network was re-solved numerically at the real Pdc and settled on the
  parallel-circuit class E (11.4 dBm at tt on the loss bench).
- **A clock back after a gap overstressed the stack.** With en high, the receivers came back with
  their duty skewed for about 25 ns while vdrv was at full, and the drain reached 3.45 V at tt and
  4.52 V at ss, -20 C with the top supplies (frestart). Fix: the clock monitor takes a lost clock
  as a stop and the control reruns the wake after 24 clocks (see "Clock monitor").
- **On-time limit too slow.** A clock stopped high held the p switch on for 1.1 T at tt; the RFC
  current reached 72 mA and the drain rang to 4.6 V (fclkhi at tt). The one-shot's resistor was
  46 um long and its inverter too weak to move the NAND3 quickly. Fix: 34 um and a 2 um/2 um
  inverter, 0.54 T at ff_hot to 1.0 T at ss_cold.
- **A stretched low phase before a stop overstressed the stack at the fast corner.** clk_p held
  low past the n side's on-time limit and then stopped high, before the clock monitor tripped, took
  the drain to 4.27 V at ff_hot and 3.85 V at ff, -20 C with the top supplies, and both pins stopped
  at a zero crossing to 3.43 V (fclkhi on commit 2908cd3). The stuck pulse followed a stored low
  phase that was itself the other side's limit. Fix: a skip latch a side that keeps the switch open
  over the high phase after such a low phase (see "Stretched low phase before a stop").
- **The skip's first latches cut every pulse at ss_cold.** Gate inputs on the limit's reset chain
  (rst, inb) shortened the integration, and the limit ended each pulse a little earlier every
  period until the burst died. Fix: the latch has its own small inverter on the clock.
- **A clock dropout that went on overstressed the stack at the fast corner.** clk_p held low for
  a while under the monitor's trip, with the clock then going on, took the drain to 3.95 V at ff,
  -20 C with the top supplies (low phases of 2.81 to 2.90 ns) and to 3.38 V at ff_hot (1.74 to
  1.84 ns); fdropout on commit b5569fd, hold swept from a normal low phase to past the trip. Our
  benches had missed it: the clock-stop rows stop the clock after the hold, the restart rows use
  gaps longer than the trip, and ontime_no_skip judges normal operation only. Two causes. The
  receivers' duty after the hold put p's limit a few tens of ps before ckn's edge, the a21oi skip
  latch set after that edge, and drv_en fell inside n's gate pulse, two runts of about 0.2 ns in a
  row; and the first pulse after a skipped one ran p's RFC current to 58 mA. Attempts, each judged on
  a race deck and the fdropout runs: o21ai latches on in, with and without an output inverter, and
  the a21oi pair with an inv_2 output still cut pulses; a jamb latch without the 4 um leg left one
  40 ps runt; the skip as a loss of its own side only read 3.46 V; as a loss of both sides at any
  time it restarted the wait after a gap (110 ns to the first gate pulse). Fix: the jamb latch with
  the 4 um leg, and a skip with drv_on high taken as a loss of both sides (see "Clock dropout").
- **Receivers ran on after a lost clock.** With the clock stopped, the self-biased receivers rested
  at full gain and the PA's own ground bounce kept them switching near 400 MHz, so the PA went on
  sending (fclkhi at tt 3.57 V, 8.7 mA of vpa current at the end). Fix: a Schmitt squarer with
  its thresholds about 0.2 V either side of the bias point (see "Receivers after a lost clock").
- **A rest level set by an rppd leak.** A 310 kohm rppd from a to vss put b's rest about 0.16 of
  the bias point higher, past the Schmitt's rising threshold, so that every receiver would rest
  low. The side whose clock stopped high must then cross that threshold once a has relaxed
  through Rf*Cc, which took 27 ns at ss_cold (fclkhi). The leak also raised b's mean under a clock
  and cut the output's high time to 39% at 150 mV (rx bench, tt). Centring the hysteresis on the
  bias point instead keeps the last level, at rest within 0.3 ns, with the high time at
  48-50% (rx bench).
- **Receiver duty 45/55.** The bias inverter's output spends longer near vss; a squaring stage with
  a lower trip point evens it (narrowest pulse 1.15-1.22 ns).
- **Receiver phase margin 65 degrees at ss_cold.** A second pole near 200 MHz at the bias
  inverter's output; a lead zero across Rf gives 89-94 degrees.
- **vdrv ramp spread 3x over corners.** A header gate pulled through a resistor gives
  (vdd - Vsg)/R, and the hv pmos threshold reaches 0.8 V at ss_cold. A threshold-referenced Vgs/R
  current now sets the slope: 11.2-17.0 ns.
- **vdrv turn-on delay of 10-28 ns.** The 10 pF header gate had to reach the Miller plateau first. A
  strong precharge stopped by a latched comparator on a 1/200 replica cuts it to 1.9-5.1 ns.
- **Soft stop of 23-33 ns.** With a Miller-controlled pull-down the drivers' current pulled vdrv down
  faster than the set slope. A constant 2.5 mA sink from the same reference gives 12.3-16.1 ns.
- **Sequencer sleep current of 1.9 uA at ff_hot.** A comparator node and the pull-down gate floated
  in sleep; pull-ups while rx_en is low bring it to 0.45 uA.
- **rx_ok at 62 ns at ss_cold** when tuned to 49 ns at tt, because the RC corner adds 21%; retuned to
  42.6 ns at tt (54.6 ns at ss_cold).
- **rx_ok fall delay depended on burst length.** The timer had not finished charging; it is now held
  at vdd once rx_ok is up.
- **Replica sink in triode.** With its bias at 0.6 vdd, vrep sat at 0.13 V; the bias is now 0.76 vdd.
- **atest settled too slowly** (11 ns tail into 20 pF) with 20 um followers at 0.2 mA; now 120 um
  followers, a 1.1 mA sink and wide transmission gates.
- **Replica at the peak current density left a 0.12 V intercept.** The followers are strongly
  inverted at the peak, so vdet rises only about 0.55 V per volt of peak. The replica now runs at
  15 uA/um from a divider tap set for zero intercept at tt.
- **Ripple rectified by the mux at ss_cold.** A 1 pF hold capacitor through a nonlinear gate read
  17 mV low; now 4 pF and 160 um nmos in each gate.
- **Hold-node droop did not follow the corners** (+0.5 dB at ss_cold). A 46 ohm rppd in the
  replica's output copies the droop.
- **Replica read not settled in the macro** (ss_cold error 1.04 dB). det_en rises with the select
  only about 35 ns before the read, and the bias network took 60 ns. A 5 kohm divider with no
  decoupling capacitor and a later switch to the detector fixed it.
- **Floorplan stopped with PDN-0185.** The stock IHP grid needs a core of about 54 um; the core is
  now 60 um in a 95 um die.
- **Setup -0.09 ns at slow on outputs from falling-edge flops.** A 0.4 ns output delay on every
  output was too strict for outputs that feed asynchronous circuits; only drv_en_p and drv_en_n keep
  the half-period budget.
- **Yosys re-encoded the wake state machine,** so the unused-code decode would have followed its
  encoding. The state register carries fsm_encoding "none".
- **Outputs unknown before the first clock in the logic bench.** Inputs initialised at declaration
  gave no falling edge for the asynchronous reset; the bench drives them from an initial block.
- **XSPICE co-simulation does not survive reset.** A deck that swept the en drop phase with
  alterparam and reset lost its Icarus ports on the second run. The phase is now swept by the row's
  at key, one run each.
- **Sleep current read too early after a stop.** The board network rings for about 150 ns after the
  stop, so a read 90 ns after en fell gave -21 uA; the fstopen bench now reads 190 ns after.
- **vdrv capacitors over the kit's MIM limit.** The kit's DRC deck allows at most 5625 um2 a MIM
  device (MIM.g), and the four 80 x 80 um capacitors failed it. They are now eight of 80 x 40 um.
- **Strap resistance of 10% of Ron.** The first stack layout took the sources and drains up through
  Metal2 strips across the fingers and Metal3 combs over them. Its vias alone came to about 0.1 ohm
  a side. Metal2 and Metal3 fingers on every stripe, with vias along their whole length, and a
  12 um vss spine bring the straps to 0.12 ohm a side (4.5%).
- **Drain capacitance up by 0.7 pF after extraction.** The cascode's drain and source fingers were
  0.55 um wide at 0.28 um spacing over 20 um, 0.92 pF from drain to mid a side, and the drain read
  5.83 pF instead of 5.15 pF. The fingers are now 0.3 um, and the shunt capacitor is 50 um instead
  of 53 um a side, which brings the extracted drain back to 5.15 pF at tt.
- **One-shot 60% slower on the extracted core.** The drv bench on the first extraction read a
  3.36 ns on-time limit at tt against 2.07 ns on the schematic. Every small net of the driver
  (inb, x, nd, tx) runs up the channel on a vertical track and carries about 35 fF, which the
  1 um and 2 um inverters of the one-shot drive slowly and which adds to the 96 fF of clim. Moving
  the x track between quiet nets removed its coupling to nd and tx but not the delay. The inverters
  that drive inb and nd are now 3 um/1.5 um and 4 um/4 um, and clim is 5.6 x 5.6 um (47 fF). On the
  extraction the limit is 1.73 ns at ff_hot (1.20 times the longest normal pulse, against 1.10
  before) and 3.46 ns at ss_cold (drv bench, 0.6 V clock).
- **Per-finger extraction 4.7 times slower than the schematic.** Magic writes a transistor for every
  finger (790 in the core). layout/merge.py merges them into one device a set of parallel fingers,
  and the pa bench at tt takes 236 s instead of 1338 s.
- **A lossless drain charge read 0.40 dB and 5.8 points of drain efficiency high.** The first
  model had one Q(V) at the drain, fitted to the 403 MHz capacitance (model bench at tt: 11.96 dBm
  against 11.56 dBm, 75.4% against 69.7%). The switch's off-state admittance has a real part, about
  0.2 mS above the knee (a 1.1 ohm series resistance) and 6 mS below it, where the mid node charges
  through the cascode's channel. On the core with ideal clock inputs the transistors' switch took
  2.02 mW a side against 1.05 mW in the model. The charge now sits in two branches behind r0 and
  rx, fitted to the complex admittance, and the switch losses agree (2.06 mW against 2.02 mW).
- **The model read 0.67 dB high at the slow corners.** At ss_hot the stack saturates at 32 mA with
  the gate on, against a 31 mA peak switch current, and with the gate at 0.5 V and the drain at 1 V
  it carries 4.1 mA where a fixed limit gave 36 mA. A tanh saturation (isat and lambda from a drain sweep) and the gated channel's
  square law (from a gate sweep with the drain at 1 V) brought ss_hot from 0.67 to 0.39 dB and tt
  from 0.24 to 0.20 dB.
- **The model still reads 0.1 to 0.4 dB high.** With ideal clock inputs (the core alone on the
  board, gates taken from that run) the model is 0.38 dB high at ss_hot, so the macro's gate shape
  and supplies account for under 0.1 dB. Driving the model's gates with the transistors' own gate
  waveform moved the result by 0.005 dB, a 6% change of c0 moves it 0.09 dB, and fitting the charge
  branches to a large-signal drain swing instead of the admittance moved it 0.002 dB. The output
  follows isat most closely (0.8 isat gives 10.13 dBm against the transistors' 10.09 dBm). The
  transistors turn on more slowly with the drain at 0.5 V, because the mid node must fall before the
  cascode conducts, and a two-terminal channel with a fixed saturation cannot show that. The row
  is met at every corner, so the model was left at this form. The comparisons in this and the
  first note were scratch runs in the model bench's run folders at tt and ss_hot (the core alone
  on the board with ideal clock pulses, and the model board with changed parameters); those decks
  are not kept.
- **A shunt-capacitor size in spice/sw.spice did not reach the layout.** layout/core.py had the
  50 um plate typed in, so the planted shunt_cap_length fault failed its LVS in `make layout`.
  The script now reads xcs's w and l from spice/sw.spice, and the GDS rule depends on that file.
  The GDS of the unpatched tree is unchanged (KLayout LayoutDiff).
- **Two layout builds side by side broke the kit's PCell library.** With two planted faults that
  rebuild the layout, signoff ran both `make layout` at once, and the kit's PCell library, which
  writes a preprocessed module into the temporary folder and then removes it, lost its file in one
  of them (CI run of commit 255b10e: the oneshot_resistor_short build failed, so that fault was
  not judged). The Makefile now gives KLayout a temporary folder of its own under build/layout.
- **A stale test-pin constant after the shunt capacitor grew.** With 0.25 pF more on each drain
  the output power at tt is 11.40 dBm against the 11.57 dBm of the run that set the constant k of
  calib/testpin.toml, and with that k the test pin read 0.17 dB off at tt and 0.51 dB at ss_cold
  (CI run of commit e7fecc5). `make calibrate` on the drawn core sets k again;
  any change to the core or the board needs it.
- **A synchroniser module changes the flow's mapping, not the logic.** With the two clear
  synchronisers in their own module (clear_sync), the kit's flow maps the flattened netlist to 61
  cells instead of 58, with 23 flip-flops as before. Setup slack went from 0.116 to 0.096 ns, hold
  from 0.101 to 0.106 ns, and Liberty leakage from 0.043 to 0.044 uA (fast) and 0.088 to 0.092 uA
  (slow). 200,000 random asynchronous input changes gave the same outputs for the old and new RTL
  in Icarus. The flow repeats its figures from run to run, so the shift is synthesis seeing a
  different netlist.

## Estimates and limits of the figures

- The control logic runs in Icarus, so its leakage is not in the pd figure; only the kit
  standard-cell buffers around it are transistors. The flow bench prints the routed logic's
  Liberty leakage at its two library corners (leak_fast_ua at 1.32 V and -40 C, leak_slow_ua at
  1.08 V and 125 C). Neither library is ff at 85 C, so the datasheet adds the larger of the two to
  i_pd as an estimate.
- A slip that ties the cascode gates to vdd instead of vdrv leaks 6.4 uA at ff_hot (pd bench on a
  patched copy), under the 10 uA row, so the pd bench alone does not catch it.
