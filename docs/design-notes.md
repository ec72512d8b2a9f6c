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
The per-pulse on-time limit charges a 96 fF cap_cmim through a 24 kohm rppd while the clock is
high and empties it at once when the clock is low, so a clock stuck high opens the switch about
0.65 T after its last rising edge (design review R2).
