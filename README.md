# YAMTEP

YAMTEP is the transmit macro of an implant telemetry chip in IHP SG13G2: a fully differential
class-E power amplifier for the 403 MHz implant band that delivers 10 dBm into 50 ohm differential.
The radio sends short bursts, so the macro powers down hard (about 1 uA asleep) and wakes in under
100 ns, and a production tester reads its output power from one DC test pin.

```
clk_p --[clkrx p]--ckp--+--[drv p]--gp--[sw p]--dp--+                +-- vpa (board)
clk_n --[clkrx n]--ckn--|--[drv n]--gn--[sw n]--dn--+--[RFCs, filters, lattice balun]--> 50 ohm
                        |   \________ core, on the gated rail vdrv _______/   |
en rst_n --[seq]-- vdrv, rx_en, rx_ok                                           +--[envdet]--vdet, vrep--[atmux]--> atest
ckp ckn --[clkmon]-- lost_p lost_n
ckp ckn rx_en --[ontime]-- lim_p lim_n (into drv p, drv n)
en rst_n rx_ok lost_p lost_n tm[1:0] --[pa_ctrl]-- drv_en_p drv_en_n drv_on det_en sel_det sel_rep ready
```

Each side is a stacked class-E switch (a 1000 um thin-oxide switch under a 2400 um thick-oxide
cascode whose gate sits on the driver rail) driven by a four-stage tapered chain. The drivers and
cascode gates run from vdrv, a rail that the sequencer ramps up over about 15 ns once both drivers
are switching and ramps down over about 15 ns when en falls, so the tank fills and empties softly
and the thick-oxide cascode blocks the stack in sleep.

## Results

Every figure below is from the CI run of commit 01a3dab on a clean clone (`.ci/run`, which runs
`signoff run` on signoff/core.toml and signoff/yamtep.toml), over the corners tt, ss_cold, ss_hot
and ff_hot. The switch core is simulated from its extracted layout in every bench that contains
it; the other blocks are schematics. doc/results.md has every row per corner, and
doc/datasheet.md the datasheet.

| row | limit | result (worst corner) |
|---|---|---|
| output power at tt | at least 10 dBm | 11.40 dBm |
| output power | at least 8.5 dBm | 9.93 dBm (ss_hot) |
| drain efficiency | at least 55% | 64.4% (ss_hot) |
| overall efficiency | at least 40% | 56.1% (ss_hot) |
| drain peak over a burst, ff_hot | at most 3.3 V | 2.74 V |
| wake to within 1 dB | at most 150 ns | 95.4 ns (ss_hot) |
| powered-down current, ff_hot | at most 10 uA | 1.43 uA |
| supply power at tt | at most 36 mW | 22.85 mW |
| test-pin error | at most 1 dB | 0.341 dB (ss_cold) |
| test-pin error under mismatch, 20 samples | at most 1 dB | 0.182 dB |
| third harmonic (stretch) | -25 dBc or lower | -35.3 dBc (ss_cold) |
| receiver start | at most 60 ns | 26.3 ns (ss_hot) |
| receiver loop phase margin | at least 60 deg | 90.4 deg (ss_cold) |
| Verilog-A model against transistors, output power | at most 0.5 dB | 0.458 dB (ss_cold) |

The project's own rows hold as well. An on-time limit timed by the clock (spice/ontime.spice)
bounds every clock stop, and a side whose low phase outlasts the other side's limit skips its next
pulse. The drain stays at or under 2.89 V in every clock-stop row, at ss_cold and ff_hot and at
the top supplies, among them a clock held low past the other side's limit before a stop high (2.86 V
at ff_hot, 2.69 V at ff, -20 C) and both pins stopped at a zero crossing (2.88 V), and at or under
2.64 V over six mismatch samples of a long low phase at ss, -20 C with the top supplies. A clock
that drops out under the clock monitor's trip and then goes on reads 2.86 V at ff_hot and 2.69 V
at ff, -20 C, and no gate pulse after it is cut (1294 ps at the shortest). Outside CI, at ff with
the top supplies, every low phase up to past the clock monitor's trip and every tenth of the sine's
period at which the clock stops keep the drain at or under 2.91 V, and a dropout of any such length
with the clock going on at or under 3.19 V (`make clock-stops`). The drain stays at or under 2.61 V
when the clock comes back after a gap with en
high, and the rerun wake's first gate pulse comes 87.4 ns after the clock's return. The limit
outlasts the longest normal gate pulse by at least 1.139 times in the drv bench (1.102 under
mismatch at tt), in the macro its output stays above 0.62 of vdd while its clock is high and the skip under
0.04 of vdd at the four CI corners. At ff, -20 C with the top supplies, outside CI, the limit trims
each normal pulse by about 30 ps (`make clock-range`, design notes). With the load on the VSWR 2:1
circle the drain reaches 3.12 V at ff_hot and 3.21 V at ff, -20 C with the top supplies, with the
shunt capacitor drawn 0.25 pF a side larger for it. The receivers are at rest within 0.39 ns of a
lost clock, and the sequencer's slope reference has at least 97.7 degrees of phase margin. The
core layout passes the kit's KLayout DRC with no error and matches its schematic (`signoff run
signoff/core.toml` ends SIGNOFF PASS), and its straps and via arrays are sized for their currents
(design notes). The control logic's bench and reset test pass with no failure and no unknown
output, and the kit's OpenROAD flow routes it with no violation and 0.080 ns setup and 0.098 ns
hold slack. The Verilog-A switch model (model/yamtep_sw.va) takes its parameters from block runs on
the extracted core at each corner, and its shunt capacitance is held to the drawn 5.45 pF within
10%. The planted faults are listed in the datasheet. `signoff run signoff/yamtep.toml` ends SIGNOFF
PASS with every row met; only SIGNOFF PASS is signed off. signoff/pending holds one open item of
the project's own, outside the rows: the limit's trim of normal pulses at ff, -20 C with the top
supplies.

## Use

```
make           # the control logic for co-simulation, the core layout and its extraction, the switch model
make run       # the pa burst at tt, printing its figures
make test      # pytest on the measurement code, then signoff run on every configuration in signoff/
make crossings # each block's shortest bench at the range crossings and the fault benches at the
               # stack's stress crossings, outside CI, into doc/crossings.md
make crossings-faults  # the fault benches alone (CROSSING_LABEL names the design in the heading)
make mismatch  # five pa samples at tt, outside CI, into doc/mismatch.md
make model-sweeps  # the switch model at tt against vpa and load, outside CI, into doc/model-sweeps.md
make load-pull # the pa burst on the VSWR 2:1 circle at eight phases, ff with the top supplies at
               # 85 C and -20 C, outside CI, into doc/load-pull.md
make clock-range # the pa burst against the clock's frequency, duty and phase steps at the corners
                 # where each is worst, outside CI, into doc/clock-range.md
make clock-stops # the clock stopped high after each low phase up to past the clock monitor's trip,
                 # and at each tenth of the sine's period, at ff with the top supplies, outside CI,
                 # into doc/clock-stops.md
```

`make calibrate` writes the test-pin constant to calib/ from one run at tt.

## Tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything still failing is on the list in signoff/pending.
- The IHP SG13G2 PDK under $PDK_ROOT (device models, standard cells, KLayout PCells).
- ngspice 45 with XSPICE d_cosim and its Icarus Verilog bridge (ivlng), Icarus Verilog 13.
- OpenROAD-flow-scripts in $FLOW_HOME for the control logic.
- OpenVAF for the Verilog-A switch model, loaded by ngspice as OSDI.
- KLayout (batch mode) for the core layout; `signoff extract` uses Magic and Netgen for its
  extraction and match.
- Python 3 with numpy, scipy, pytest and matplotlib (installed by .ci/run).

## What sets it apart

- A gated driver rail with slew-limited ramps gives a soft start and a soft stop, so the drain
  stays under 3.3 V through wake, stop, and a lost clock, and the cascode blocks the stack in sleep.
- An on-time limit timed by the clock itself opens a switch whose clock stays high a little
  longer than it was low just before (1.03 to 1.11 times the high phase of a square clock over
  the corners), and a side whose low phase outlasts the other side's limit skips its next pulse,
  deciding before the driver's gate moves. A clock that stops at any tenth of the sine's period,
  or high after a low phase of any length run up to past the clock monitor's trip, therefore
  cannot hold the stack on (at most 2.91 V on the drain at the fast corner, `make clock-stops`),
  and Schmitt-squared receivers stop with the clock instead of running on the macro's own ground
  bounce.
- A clock monitor takes a clock lost for about 4 ns, or a skipped pulse while sending, as a stop:
  vdrv soft-stops, ready falls, the lost side stays disabled, and the wake reruns once the
  returning clock has let the receivers settle, so a synthesiser that drops out for any time and
  comes back cannot overstress the stack (at most 3.19 V on the drain at the fast corner,
  `make clock-stops`).
- The class-E network is the parallel-circuit (finite DC feed) form, solved numerically with the
  Q = 40 passives and the stack's on-resistance.
- The test pin reads a full-wave peak detector against an identical unpowered replica biased at the
  same current density, so temperature terms cancel.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: clkrx, clkmon, ontime, seq, drv, sw, core, envdet, atmux, ctrl (co-simulation wrapper), yamtep |
| rtl/ | pa_ctrl.sv and clear_sync.sv (the two-flop clear synchroniser it uses twice) |
| benches/ | ngspice decks, the board, the macro-on-board fragment, the crossings configuration |
| layout/ | core.py (the core layout from the kit's PCells) and merge.py (joins the extraction's fingers) |
| model/ | yamtep_sw.va, the Verilog-A model of one side of the switch |
| measure/ | Python measurements called by the decks' post scripts, the model bench and its fit |
| logic/ | the control logic's self-checking bench, reset test and OpenROAD flow script |
| signoff/ | sign-off configurations (yamtep, core), locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/) |
| doc/ | datasheet, design notes, design review, results, crossings, mismatch, load pull, CI time, plots |
