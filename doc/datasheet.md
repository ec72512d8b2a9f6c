# YAMTEP datasheet

YAMTEP is a fully differential class-E power amplifier macro for the 403 MHz implant band
(402-405 MHz) in IHP SG13G2. It delivers 10 dBm into 50 ohm differential from a 0.8 V drain supply,
sleeps at about 1 uA and wakes in under 100 ns. A DC test pin predicts the output power.

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 01a3dab, with the
switch core simulated from its extracted layout and the other blocks from their schematics, on the
board of benches/board.spice (Q = 40 inductors, lattice balun), unless a line names another run.
The figures of the Verilog-A model say so where they appear.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.2 V (1.08-1.32 V), every on-chip circuit |
| vss | supply | ground |
| clk_p, clk_n | in | 403 MHz differential clock, 150-600 mV peak a side from 50 ohm, AC-coupled |
| en | in | burst enable, asynchronous, high to send |
| rst_n | in | reset of the control, active low, acts like en low |
| tm[1:0] | in | 00 normal, 01 detector to atest, 10 replica to atest, 11 detector on with atest open |
| dp, dn | out | switch drains, to the board's RFCs and filters |
| atest | out | DC test pin, into 1 Mohm with 20 pF |
| ready | out | high once the output has settled after a wake |

## Operating conditions

| quantity | range |
|---|---|
| vdd | 1.08-1.32 V |
| vpa (drain supply, through the RFCs) | 0.76-0.84 V |
| temperature | -20 to 85 C |

## Performance

Corners: tt (1.2 V, vpa 0.8 V, 27 C), ss_cold (ss, 1.08 V, 0.76 V, -20 C), ss_hot (ss, 1.08 V,
0.76 V, 85 C), ff_hot (ff, 1.32 V, 0.84 V, 85 C). The margin is that of the worst corner.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | margin |
|---|---|---|---|---|---|---|
| output power (dBm) | 11.40 | 10.16 | 9.93 | 11.99 | at least 10 at tt, 8.5 at every corner | 1.40 dB at tt, 1.43 dB |
| drain efficiency (%) | 69.5 | 67.5 | 64.4 | 67.8 | at least 55 | 9.4 points |
| overall efficiency (%) | 60.4 | 58.8 | 56.1 | 57.9 | at least 40 | 16.1 points |
| supply power (mW) | 22.85 |  |  |  | at most 36 at tt | 13.15 mW |
| drain peak over a burst (V) |  |  |  | 2.74 | at most 3.3 at ff_hot | 0.56 V |
| wake, en to within 1 dB (ns) | 75.0 | 94.4 | 95.4 | 63.9 | at most 150 | 54.6 ns |
| third harmonic (dBc) | -39.8 | -35.3 | -36.0 | -41.2 | -25 or lower (stretch) | 10.3 dB |
| test-pin error (dB) | 0.001 | 0.341 | 0.079 | 0.205 | at most 1 | 0.659 dB |
| receiver start (ns) | 18.4 | 26.1 | 26.3 | 15.7 | at most 60 | 33.7 ns |
| receiver loop phase margin (deg) | 100.1 | 90.4 | 92.3 | 100.7 | at least 60 | 30.4 deg |
| model against transistors, output power (dB) | 0.237 | 0.458 | 0.426 | 0.139 | at most 0.5 | 0.042 dB |

Under mismatch at tt (20 samples) the worst test-pin error is 0.182 dB, the on-time limit outlasts
the longest normal gate pulse by at least 1.10 times, and the skew between the two receivers'
outputs stays within -21.6 to +14.1 ps, against a budget of -100 to +60 ps (the skew at which the pa at
tt loses 0.2 dB). At slow, cold and the top supplies a low phase held under the clock monitor's trip
before a stop high stays at or under 2.64 V over 6 mismatch samples.
Five pa samples at tt from `make mismatch` on commit e057884 (doc/mismatch.md, extracted core,
before the shunt capacitor grew) give 11.54 to 11.57 dBm, 69.5 to 69.8% drain efficiency and 2.53
to 2.56 V of drain peak.

Every block's shortest bench was also run once at four crossings of the operating range (slow and
cold at the top supplies, fast and hot at the low supplies, and slow devices with best-case
passives and the reverse), by `make crossings` on commit 72bc312, before the shunt capacitor was
drawn larger and the limit's mirrors enlarged; it was not run again on this tree. No row was
missed there (doc/crossings.md). The lowest output power in those runs is 10.98 dBm (fast and hot at the low
supplies). The fault benches run at the three crossings that stress the stack (slow and cold with
the top drain supply at either driver rail, and fast and cold at the top supplies), see
"Behaviour on faults".

Every row per corner is in doc/results.md, generated from the same run.

## Power-down and wake

en rising starts the receivers and the sequencer's slope reference at once. The reference settles
9.5 to 22.4 ns before rx_ok, which rises once the receivers' self-bias has settled (42.6 ns at tt).
The control then counts full-width clocks and enables each side in its low phase, drv_on lets the
sequencer ramp vdrv over about 15 ns, and the output rings up. After a 30 ns gap in en, ready
rises again 42.1 to 43.4 ns after the output is back within 1 dB, and it falls 0.23 to 0.35 ns
after en falls (fgap bench, tt and ss_cold).
When en falls, vdrv ramps down with the clock still running, so the tank empties into the load,
and the whole stop is asynchronous.

Powered down at ff_hot the macro draws 1.43 uA from both supplies (pd bench, CI run named at the
top). The split by block, from the pd bench of the CI run of commit 4eb68d4 (1.32 uA then), is detector 0.54 uA, sequencer 0.32 uA, on-time limit 0.15 uA, receivers 0.10 uA,
control's buffers 0.10 uA, clock monitor 0.06 uA, vpa 0.03 uA. The control logic is co-simulated,
so its own leakage is not in that figure. The flow's Liberty power report gives 0.063 uA at its
fast corner (1.32 V, -40 C) and 0.130 uA at its slow corner (1.08 V, 125 C). Neither is ff at
85 C, so we take the larger as an estimate, about 1.56 uA in total.

## Clock input

The receivers start at ss_cold down to 85 mV peak a side from the 50 ohm source and do not start
at 80 mV. Below the stated 150 mV the pa rows do not hold: at 85 mV the output power is under
8.5 dBm on the drawn core (8.24 dBm, `signoff sim signoff/yamtep.toml pa --corner ss_cold
--samples 0 --at tclk_amp=0.085 --at lpull=0 --at lphase=0` on commit 7ce0475).

The on-time limit times each gate pulse against the clock's own previous half period, so the
clock's frequency, duty and phase steps matter. `make clock-range` on commit 27d0d6b ran the pa burst
with the board tuned for 403 MHz (Clock range of the pa burst, extracted core), and the step at a
rising crossing is `signoff sim benches/crossings.toml pa --samples 0 --at lpull=0 --at lphase=0
--at pstep=180 --at tstep=9.9256e-8` with `--corner ff_cold_top --at temp=-20` and with `--corner
ff_hot --at temp=85` on the same commit. A point is within when the
drain stays at or under 3.3 V and the limit's output stays above half of vdd while its clock is
high, so that no normal pulse is cut.

| clock | corner | drain stays at or under 3.3 V | no normal pulse cut |
|---|---|---|---|
| frequency, 50% duty | ff, -20 C, top supplies | 370 to 440 MHz (3.225 V at 370 MHz, 3.406 V at 360 MHz) | 440 MHz only (lim 0.498 of vdd at 428 MHz) |
| duty, by a common-mode second harmonic | ss_cold | 50 to 55% (2.045 to 2.073 V) | 50% only; at 52.5% (-22 dBc) lim falls to 0.456 of vdd |
| duty | ff, -20 C, top supplies | 50 to 55% (2.794 to 2.819 V) | none, not even at 50% |
| phase step of 90 or 180 degrees at a falling crossing of clk_p while sending (lengthens clk_p's high phase, or shortens a phase) | ff, -20 C, top supplies / ff_hot | both (3.046 V and 2.885 V / 2.910 V and 2.880 V) | at ff_hot only |
| phase step of 180 degrees at a rising crossing of clk_p while sending (lengthens clk_p's low phase) | ff, -20 C, top supplies / ff_hot | 3.167 V / 3.122 V | at ff_hot only |

At ff, -20 C with the top supplies the limit trims the end of every pulse in the band as well: the
shortest gate pulse is 1290 ps at 403 MHz, against about 1321 ps where nothing cuts, and the
limit's output dips to 0.39 of vdd. The output power there is 12.21 dBm. This is a known fault of
the limit (design notes, the limit under mismatch); CI judges the no-cut row at tt, ss_cold,
ss_hot and ff_hot, where it holds.

What the radio must do:

- Raise en only with the synthesiser locked in the band. Below 370 MHz the drain passes 3.3 V at
  the fast corner cold with the top supplies.
- Keep the clock's duty at 50%: hold the common-mode second harmonic at the clock pins well below
  -22 dBc. A longer high phase than low phase has its pulses cut; the drain is not at risk.
- Change the clock's phase only with en low. A step while sending may cut the pulses around it.
  The steps run above stay at or under 3.17 V on the drain at the fast corner, the highest after a
  180 degree step that lengthens clk_p's low phase; other steps were not run.

## Test pin

The tester reads vrep with tm = 10 and then vdet with tm = 01 through the same pin and switch, and
predicts Pout = 20 log10(vdet - vrep) + k. k = 26.28 dB comes from one run at tt (`make
calibrate` on the drawn core of commit e7fecc5, calib/testpin.toml, extracted core): vdet - vrep =
0.180 V at 11.40 dBm. Over the four corners the prediction is within 0.340 dB (ss_cold), and over
20 mismatch samples at tt within 0.241 dB. k must be set again whenever the core or the board
changes (design notes, design failures).

![Test-pin reading against output power](plots/testpin_corners.png)

The plot is made by doc/plots/plot_testpin.py from the testpin bench's runs in the CI run of e9c7e12
(extracted core).

## Waveforms

![Steady-state waveforms at tt](plots/pa_waves_tt.png)

![Burst envelope at tt](plots/pa_burst_tt.png)

The plots are made by doc/plots/plot_pa.py from the pa bench's run at tt in the CI run of e9c7e12
(extracted core). en rises at 5 ns and falls during a conduction phase, after which vdrv ramps down
with the clock still running.

## Switch model

model/yamtep_sw.va models one side of the switch: a gate-controlled channel resistance with a
saturation current, and the off-state drain charge in two branches (the shunt capacitor with the
cascode's drain, and the mid-node charge below the cascode's knee), each behind its own series
resistance. `make` compiles it with OpenVAF. The model bench fits it at every corner from block
runs on the extracted core (gate sweeps at 10 mV and 1 V of drain, a drain sweep with the gate on,
and the drain admittance at 403 MHz from 0 V to the drain peak), drives two model switches on the
same board with trapezoid gates of the transistors' own timing, and compares the output power with
a 160 ns burst of the transistor macro. The design notes give the equations.

| corner | transistors (dBm) | model (dBm) | error (dB) | drain efficiency, transistors / model (%) | drain peak, transistors / model (V) |
|---|---|---|---|---|---|
| tt | 11.40 | 11.64 | 0.237 | 69.6 / 68.8 | 2.394 / 2.452 |
| ss_cold | 10.16 | 10.62 | 0.458 | 67.5 / 67.4 | 2.073 / 2.168 |
| ss_hot | 9.92 | 10.35 | 0.426 | 64.4 / 64.7 | 2.027 / 2.118 |
| ff_hot | 11.99 | 12.13 | 0.139 | 67.8 / 66.7 | 2.614 / 2.643 |

The limit is 0.5 dB at every corner. The model reads high at every corner, most at the slow
corners, where the stack saturates near the peak switch current and turns on slowly from a drain
at about 0.5 V (design notes).

| fitted, side p | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ron (ohm), gate at vdd, 10 mV | 2.56 | 3.64 | 4.53 | 2.31 |
| rser (ohm) | 2.00 | 2.79 | 3.62 | 1.88 |
| vt (V), vs (mV) | 0.515, 55.6 | 0.561, 43.8 | 0.510, 50.7 | 0.442, 64.0 |
| isat (mA), lambda (1/V) | 73.3, 0.23 | 33.2, 0.24 | 32.3, 0.25 | 110.4, 0.26 |
| c0 (pF), c1 (pF/V), r0 (ohm) | 5.55, -0.092, 1.06 | 5.96, -0.097, 0.98 | 5.96, -0.092, 1.00 | 5.15, -0.091, 1.11 |
| cx (pF), vk (V), vw (mV), rx (ohm) | 6.11, 0.46, 35.9, 32.3 | 5.90, 0.29, 27.9, 33.6 | 5.90, 0.33, 38.8, 34.1 | 6.29, 0.64, 43.9, 31.9 |
| shunt capacitance at 1.6 V (pF) | 5.41 | 5.81 | 5.81 | 5.01 |

Side n fits to the same values, because the layout mirrors the two sides. The worst fit errors are
1.0% of the full conductance for the channel, 3.5% of the top current for the saturation and 0.35%
of the top charge for the drain charge. Both model tables are from the model bench of the CI run
named at the top.

![Model against transistors at tt](plots/model_waves_tt.png)

The plot is made by doc/plots/plot_model.py from the model bench's run at tt in the CI run of e9c7e12.

Output power and drain efficiency against the drain supply and the load come from the model only
(`make model-sweeps`, doc/model-sweeps.md, fitted on the extracted core at tt). From 0.5 to 0.9 V
of vpa the model gives 7.5 to 12.8 dBm at 62 to 70% drain efficiency. The lattice balun inverts
the load, so from 25 to 100 ohm the output rises from 9.5 to 13.5 dBm, with the drain efficiency
at its best (69%) near 50 to 70 ohm.

![Model sweeps](plots/model_sweeps.png)

## Layout

The switch core is 465.9 x 180.2 um (83,948 um2), drawn by layout/core.py with
the two sides mirrored about the vertical axis. The kit's KLayout DRC deck finds no error, its
extraction matches the schematic, and the extracted drain capacitance is 5.01 to 5.83 pF over the
corners with the two sides equal to 0.0001% (`signoff run signoff/core.toml`, CI run named at the
top). Each shunt capacitor is 50 x 53.33 um of cap_cmim.

![Switch core layout](plots/core_layout.png)

## Behaviour on faults

The drain limit of 3.3 V holds for every clock fault below (CI run named at the top, extracted
core). An on-time limit timed by the clock ends a gate pulse whose clock stays high somewhat longer
than it stayed low just before. Measured from the driver input's rising edge to the gate's fall, a
stuck gate is opened after 1.57 to 1.58 ns at ff, -20 C with the top supplies, 1.72 to 1.75 ns at
ff_hot, 1.78 to 1.83 ns at tt, 1.96 to 2.12 ns at ss_cold and 2.09 to 2.24 ns at ss_hot, against
longest normal pulses of 1.44 to 1.72 ns (drv bench at 150 and 600 mV a side; ff, -20 C from
`signoff sim benches/crossings.toml drv --corner ff_cold_top --samples 20` on commit 27d0d6b).
There the limit outlasts the longest normal pulse by 1.080 and 1.090 times, and by 1.058 and 1.064
at the least over 20 mismatch samples. In the macro the limit's output stays above 0.62 of vdd
while its clock is high at tt, ss_cold, ss_hot and ff_hot (row ontime_no_cut), so it ends no normal
pulse there; at ff, -20 C with the top supplies it trims each pulse by about 30 ps (Clock input).

A low phase that outlasts the other side's limit, as when the clock is held low before it stops or
drops out for a moment, sets a skip latch on that side, and the side's switch stays open over the
next high phase. The pulse after a stretched low phase is therefore skipped, unless the low phase
ends soon after the other side's limit fires (in the sweep below, low phases up to 0.2 ns longer
than a normal one at ff, -20 C and up to 0.4 ns longer at ff_hot). The latch decides before the
driver's gate moves, so an enable falls before a gate pulse begins or not at all. A skipped pulse
while sending counts as a lost clock on both sides: both enables fall while both switches are open,
the macro soft-stops and ready falls, and the wake reruns once the clock is back (below). In normal
operation the skip stays under 0.04 of vdd at every CI corner (row ontime_no_skip).

| case | corner and supplies | drain peak |
|---|---|---|
| clock stopped with clk_p high | ss_cold / ff_hot | 2.27 V / 2.89 V |
| the same, vpa 0.84 V | ss_cold, vdd 1.08 V | 2.49 V |
| clk_p low for 3.5 ns, then stopped high, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 2.56 V; 2.53 to 2.63 V over 6 mismatch samples |
| clk_p low for 2.62 ns, then stopped high, 600 mV a side | ff_hot | 2.86 V |
| clk_p low for 2.74 ns, then stopped high, 600 mV a side | ff, -20 C, vdd 1.32 V, vpa 0.84 V | 2.69 V |
| both pins stopped at 0 V at a falling zero crossing of clk_p, 600 mV a side | ff_hot | 2.88 V |
| clk_p low for 1.84 ns, then the clock goes on, 600 mV a side | ff_hot | 2.86 V |
| clk_p low for 2.84 ns, then the clock goes on, 600 mV a side | ff, -20 C, vdd 1.32 V, vpa 0.84 V | 2.69 V |
| clock stopped with clk_p low | ss_cold / ff_hot | 2.24 V / 2.86 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 2.55 V |
| the same with en falling 2.5 ns later | ss_cold, top supplies / ff_hot | 2.55 V / 2.86 V |
| clk_p stopped, clk_n running | ss_cold / ff_hot | 2.23 V / 2.89 V |
| the same, vpa 0.84 V | ss_cold, vdd 1.08 V | 2.43 V |
| clk_n stopped, clk_p running | ss_cold / ff_hot | 2.21 V / 2.88 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 2.57 V |
| clock back after 8 periods at the opposite phase, en high | tt | 2.59 V |
| the same, top supplies | ss_cold, vdd 1.32 V, vpa 0.84 V | 2.61 V |
| en dropped at four phases of a period | ff_hot | 2.74 V |

At ff with the top supplies, at 85 C and at -20 C with 600 mV a side, the drain stays at or under
2.91 V for a clock that stops high after any low phase from a normal one to past the clock
monitor's trip, and for a stop at any tenth of the sine's last period, and at or under
3.19 V for a clock that drops out for any such low phase and then goes on (`make clock-stops`
on commit 01a3dab, doc/clock-stops.md). The highest stop is a low phase that ends just before the
skip can act, where the pulse still follows the other side's limit but both switches were open only
briefly. Under mismatch such a low phase read at most 2.95 V at ff, -20 C with the top supplies
and 2.89 V at ss, -20 C with the top supplies, over 6 samples at two holds each, on the skip latch
of commit 27d0d6b (design notes, stretched low phase before a stop); the present latch was not run
under mismatch at those holds.

With the clock stopped, both receiver outputs are at rest within 0.39 ns and carry at most 7.3 mV of
residual swing (fclkhi bench, every corner). After the clock stops and en falls, the macro reaches
sleep with no clock (1.45 uA at ff_hot).

The clock monitor flags a receiver output that has held one level for about 4 ns (3.9 ns at tt
and 4.5 ns at slow, cold and the top supplies in the restart runs, about 3 ns at ff in the fclkhi
runs), and a skipped pulse while sending. The macro
then soft-stops as at the end of a burst and ready falls. When the clock comes back, the macro
waits 24 clocks for the receivers to settle and wakes again by itself: the first gate pulse comes
87.4 ns after the clock's return at tt, and ready rises after the ring-up count as after en.

What the radio must do around a clock stop:

- Keep the clock running while en falls and for the soft stop after it (about 20 ns). A burst
  ended that way stays at or under 2.74 V at ff_hot (pa and fendrop benches). Stopping the
  synthesiser together with en is the stuck-clock case above, and the on-time limit holds it at
  2.91 V or under at the fast corner, wherever the sine stops and however long its last low phase
  lasted; the tank then rings down from a hard stop instead of a soft one.
- Keep the clock's duty at 50% (Clock input). The limit is set by the low phase before each high
  phase, so a clock whose high phase is longer than its low phase has its pulses cut. With the
  receivers' own duty (high about 70 ps longer than low) the limit's output dips to 0.63 of vdd
  at the end of each pulse at ss_cold, and at ff, -20 C with the top supplies it trims them.
- After any interruption of the clock with en high, wait for ready before sending data. The
  macro restarts by itself, about 90 ns plus the ring-up after the clock is back. A low phase
  longer than the other side's limit is such an interruption even when it is far shorter than the
  monitor's trip: the pulse after it is skipped, the macro soft-stops and ready falls.

## Load mismatch

With the load on the VSWR 2:1 circle (`make load-pull` on commit 1d7127f, Load pull of the pa
burst, extracted core) the drain peak at ff with the top supplies is highest at a load of
40 - j30 ohm, in the soft stop at the end of the burst. The shunt capacitor is drawn 0.25 pF a side
larger than the class-E design for that point (design notes, load mismatch), and no phase passes
3.3 V at either temperature.

| phase of the reflection | load (ohm) | ff_hot: drain peak, output power | ff, -20 C: drain peak, output power |
|---|---|---|---|
| 0 | 100 | 2.699 V, 13.76 dBm | 2.808 V, 14.14 dBm |
| 90 | 40 + j30 | 2.305 V, 11.46 dBm | 2.390 V, 11.70 dBm |
| 180 | 25 | 2.812 V, 9.68 dBm | 2.849 V, 9.82 dBm |
| 270 | 40 - j30 | 3.119 V, 11.03 dBm | 3.206 V, 11.22 dBm |
| 315 | 69.5 - j36.9 | 3.066 V, 12.60 dBm | 3.172 V, 12.88 dBm |

The rows load_mismatch_vd and load_mismatch_vd_cold run the 270 degree point in CI: 3.120 V at ff_hot and 3.206 V at ff, -20 C.

## Planted faults

| fault | what it is | caught by |
|---|---|---|
| drv_en_p_rising_edge | side p enabled on the rising clock edge, in its high phase | logic bench |
| ontime_sink_units | the on-time limit's source and sink drawn with each other's units, so each capacitor empties faster than it fills | drv bench row oneshot_margin |
| gate_strap_spacing | the stack's metal1 gate straps drawn 0.13 um from the stripe ends | the kit's DRC (M1.b), signoff/core.toml |
| shunt_cap_length | the shunt capacitor drawn 50 x 35 um in place of 50 x 50 um | model bench row model_cs (21.4% against at most 10%) |
| clkmon_timer_resistor | the clock monitor's ckp-high timer resistor entered as 8.3 um in place of 83 um | frestart row clock_restart_drive: the timer trips every clock, the wake never reruns (110 ns against at most 100) |

The shunt-capacitor slip raises the output power (12.07 dBm at tt), so no output-power row would
catch it. The model follows it to 0.09 dB.

## Not checked

- The model is compared with the transistors on output power at the four corners only. The sweeps
  against vpa and load are the model's, and above about 0.8 V of vpa its drain charge is extended
  past the fitted range.
- Only the switch core is drawn. The receivers, sequencer, detector and mux are schematics with
  estimated wire loads, and the nets between blocks keep their estimated loads.
- Extraction is capacitance only, so the resistance and loss of the straps and via arrays, and
  their current densities against the kit's limits, are computed from the drawn widths and the
  currents of a pa run (design notes, current in the straps), not simulated.
- The load pull runs at ff with the top supplies only, at 85 C and -20 C.
- `make crossings`, `make mismatch` and `make model-sweeps` were last run before the shunt capacitor
  was drawn larger, the on-time limit's mirrors enlarged and its skip added, and `make load-pull`
  before the skip; the load pull's worst point runs in CI.
- The on-time limit's no-cut row runs at the four CI corners only; at ff, -20 C with the top
  supplies it trims each normal pulse (Clock input).
- Noise is not simulated (ngspice's devices are silent in transient).
- DRC density and antenna rules were not run on the core.
