# YAMTEP datasheet

YAMTEP is a fully differential class-E power amplifier macro for the 403 MHz implant band
(402-405 MHz) in IHP SG13G2. It delivers 10 dBm into 50 ohm differential from a 0.8 V drain supply,
sleeps at about 1 uA and wakes in under 100 ns. A DC test pin predicts the output power.

Every figure below is from the schematic (no layout is drawn yet), from the CI run of
`signoff run signoff/yamtep.toml` on a clean clone of commit 05373c1, on the board of
benches/board.spice (Q = 40 inductors, lattice balun).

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
0.76 V, 85 C), ff_hot (ff, 1.32 V, 0.84 V, 85 C).

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| output power (dBm) | 11.23 | 9.70 | 9.37 | 11.88 | at least 10 at tt, 8.5 at every corner |
| drain efficiency (%) | 68.8 | 66.2 | 62.7 | 66.5 | at least 55 |
| overall efficiency (%) | 59.4 | 57.0 | 53.8 | 56.5 | at least 40 |
| supply power (mW) | 22.35 | 16.37 | 16.08 | 27.27 | at most 36 at tt |
| drain peak over a burst (V) | 2.45 | 2.04 | 1.97 | 2.78 | at most 3.3 at ff_hot |
| wake, en to within 1 dB (ns) | 77.5 | 95.0 | 96.1 | 63.8 | at most 150 |
| third harmonic (dBc) | -35.5 | -33.3 | -33.4 | -36.5 | -25 or lower (stretch) |
| test-pin error (dB) | 0.02 | 0.31 | 0.05 | 0.21 | at most 1 |
| receiver start (ns) | 18.1 | 25.7 | 28.2 | 15.4 | at most 60 |
| receiver loop phase margin (deg) | 91.8 | 93.7 | 92.1 | 88.6 | at least 60 |

Powered down at ff_hot the macro draws 1.05 uA from both supplies. Under mismatch (tt, 20 samples)
the worst test-pin error is 0.23 dB. The test-pin constant is k = 26.23 dB (calib/testpin.toml):
Pout = 20 log10(vdet - vrep) + k, with vrep read first on tm = 10 and vdet second on tm = 01.

![Steady-state waveforms at tt](plots/pa_waves_tt.png)

![Burst envelope at tt](plots/pa_burst_tt.png)

The plots are made by doc/plots/plot_pa.py from the pa bench's run at tt (schematic).

## Behaviour on faults

| case | worst drain peak | corner |
|---|---|---|
| clock stopped with clk_p high | 3.28 V | ss_cold |
| clock stopped with clk_p low | 3.18 V | ss_cold |
| clk_p stopped, clk_n running | 3.23 V | ss_cold |
| en dropped at four phases of a period | 2.78 V | ff_hot |

After the clock stops and en falls, the macro reaches sleep with no clock (1.11 uA at ff_hot). After
a 30 ns gap in en, ready falls within 0.33 ns and rises again 41-43 ns after the output is back
within 1 dB.
