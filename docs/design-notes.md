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
| Cs | about 5.2 pF above 0.5 V | 4.2 pF cap_cmim (53 x 53 um) plus 1 pF of stack; 0.685/(w R) = 3.8 pF |
| series filter | 35 nH with 5.1 pF | a small net inductive reactance at f0, loaded Q about 1.3 |
| lattice balun | 33.4 nH and 4.67 pF | Z0 = 84.5 ohm, from 143 ohm balanced to the 50 ohm load |

A choke feed (X about 10 R) would lose about 14% in the RFC's w0 L/40 at DC. With the finite
feed the RFC carries the DC current and part of the resonant current, and loses 5%.

### Loss lines at tt

From the loss bench at tt (`signoff sim signoff/yamtep.toml loss --corner tt`, schematic, the core
driven from square clocks with vdrv from a source):

| line | mW | share of Pdc |
|---|---|---|
| drain supply power Pdc | 19.87 | 100% |
| output power (11.37 dBm) | 13.70 | 68.9% |
| RFCs | 0.98 | 4.9% |
| series filters | 0.51 | 2.6% |
| balun | 0.52 | 2.6% |
| bond wires | 0.07 | 0.4% |
| stack and Cs (remainder) | 4.09 | 20.6% |
| drivers, from vdrv (not in Pdc) | 2.83 | |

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
The per-pulse on-time limit charges a 96 fF cap_cmim through an 18 kohm rppd while the clock is
high and empties it at once when the clock is low, so a clock stuck high opens the switch 0.54 T
(ff_hot) to 1.0 T (ss_cold) after its last rising edge (design review R2).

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

## Envelope detector

A 60 fF over about 230 fF cap_cmim divider from each drain feeds a 120 um lv follower; both followers
share a 4 pF hold capacitor. The replica runs at 15 uA/um from a divider tap about 67 mV above the
detector's bias, set at tt for zero intercept, and a 46 ohm rppd in its output copies the hold node's
droop over corners.

## Design failures

Each failure met while building the first cut, with its cause and fix.

- **Class-E point at 74 ohm and 1 pF gave 9.1 dBm.** The lossless equations ignore the Q = 40
  passives and the stack. The network was re-solved numerically at the real Pdc and settled on the
  parallel-circuit class E (11.4 dBm at tt on the loss bench).
- **On-time limit too slow.** A clock stopped high held the p switch on for 1.1 T at tt; the RFC
  current reached 72 mA and the drain rang to 4.6 V (fclkhi at tt). The one-shot's resistor was
  46 um long and its inverter too weak to move the NAND3 quickly. Fix: 34 um and a 2 um/2 um
  inverter, 0.54 T at ff_hot to 1.0 T at ss_cold.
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

## Estimates and limits of the figures

- The control logic runs in Icarus, so its leakage is not in the pd figure; only the kit
  standard-cell buffers around it are transistors.
- A slip that ties the cascode gates to vdd instead of vdrv leaks 6.4 uA at ff_hot (pd bench on a
  patched copy), under the 10 uA row, so the pd bench alone does not catch it.
