# Model sweeps

These curves come from the Verilog-A switch model (model/yamtep_sw.va) on the board, not from
transistors. Its parameters and gate timing are those that the model bench fitted on the
extracted core at tt, in the run 'signoff sim signoff/yamtep.toml model --corner tt' on commit 7cd5e5b. Only the drain supply (vpa) or the load resistance
of benches/board.spice is changed; the gate pulses and the board network stay as at tt, 0.8 V
and 50 ohm. The drain charge was fitted from 0 V to just above the drain peak at 0.8 V, so
above about 0.8 V of supply the model runs on its straight-line extension of Q(V).
`make model-sweeps` writes this file and doc/plots/model_sweeps.png.

## Against the drain supply, 50 ohm

| vpa (V) | output power (dBm) | drain efficiency (%) | drain peak (V) |
|---|---|---|---|
| 0.5 | 7.53 | 61.9 | 1.53 |
| 0.55 | 8.40 | 63.7 | 1.70 |
| 0.6 | 9.19 | 65.2 | 1.87 |
| 0.65 | 9.91 | 66.5 | 2.04 |
| 0.7 | 10.58 | 67.5 | 2.21 |
| 0.75 | 11.19 | 68.4 | 2.38 |
| 0.8 | 11.77 | 69.1 | 2.54 |
| 0.85 | 12.30 | 69.7 | 2.71 |
| 0.9 | 12.81 | 70.2 | 2.88 |

## Against the load, vpa 0.8 V

| load (ohm) | output power (dBm) | drain efficiency (%) | drain peak (V) |
|---|---|---|---|
| 25 | 9.47 | 62.5 | 2.58 |
| 30 | 10.11 | 65.0 | 2.57 |
| 35 | 10.63 | 66.7 | 2.56 |
| 40 | 11.07 | 67.9 | 2.55 |
| 45 | 11.44 | 68.6 | 2.55 |
| 50 | 11.77 | 69.1 | 2.54 |
| 60 | 12.29 | 69.4 | 2.55 |
| 70 | 12.70 | 69.1 | 2.55 |
| 80 | 13.03 | 68.5 | 2.56 |
| 90 | 13.28 | 67.6 | 2.57 |
| 100 | 13.49 | 66.5 | 2.59 |
