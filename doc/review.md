# Review table

Each finding of the design review (doc/design_review.rst) and what covers it now. Figures are from
the CI run of `signoff run signoff/yamtep.toml` on a clean clone of commit 05373c1, schematic
(no layout is drawn yet). Corners are tt, ss_cold, ss_hot and ff_hot.

| id | covered by | latest result | state |
|---|---|---|---|
| R1 | pa bench vd_peak over the whole burst (en dropped during conduction); fendrop bench, en dropped at 0, 0.25, 0.5 and 0.75 of a period at ff_hot | pa 2.78 V at ff_hot; fendrop 2.75-2.78 V | closed on the schematic |
| R2 | fclkhi, fclklo, fclkone benches at ff_hot and ss_cold (vd_peak and vpa current) | worst 3.28 V (fclkhi, ss_cold) against 3.3 V; peak vpa current 38-76 mA | met, with little margin at ss_cold; see the design notes on the receivers after a lost clock |
| R3 | pd bench at ff_hot, total and per block | 1.05 uA total: detector 0.54, seq 0.32, ctrl buffers 0.09, receivers 0.05, vpa 0.03 | closed on the schematic; the co-simulated logic has no transistor leakage in this figure |
| R4 | loss bench (loss lines) and pa bench pout | pout 11.23 dBm at tt, 9.37 dBm worst (ss_hot) | closed on the schematic |
| R5 | loss bench (RFC loss line), pa bench eta_drain | RFC 4.9% of Pdc at tt; eta_drain 62.7-68.8% | closed on the schematic |
| R6 | sw bench at ss_cold; pa at ss_cold and ss_hot | 42 mA at 1 V with 3.9 ohm at ss_cold; pout 9.70 and 9.37 dBm | closed on the schematic |
| R7 | sw bench drain capacitance with the switch off | 10.0 pF at 0.1 V, 5.6 pF at 1.6 V (ss_cold) | measured; the model that must use Q(V) is not built yet |
| R8 | rx bench pulse_min_ps after rx_ok; pa bench gate_min_ps | receiver 1153-1219 ps; gate 882-1180 ps (the narrowest during the vdrv ramp at ss_hot) | receivers closed; the gate figure includes soft-start pulses, to be split from runts |
| R9 | fstopen bench at ff_hot | 1.11 uA read 190 ns after en falls | closed on the schematic |
| R10 | testpin bench at every corner, testpin_mismatch (20 samples) | 0.31 dB worst (ss_cold); 0.23 dB worst sample | closed on the schematic |
| R11 | testpin bench time | 185 ns simulated, about 3 CPU-minutes a run | closed; see doc/ci-time.md |
| R12 | pa bench reads power at 0 V sense sources; tests/test_measure_pa.py | vpa at the RFCs moves 0.19-0.26% through a burst | closed |
| R13 | doc/ci-time.md | 153 transient CPU-minutes; about 22 minutes on 8 cores | closed |
| S1 | pa bench vd_peak at ff_hot (soft start through drv_on) | 2.78 V | closed on the schematic |
| S2 | seq bench, row rx_ok_after_gap (at least 30 ns, every corner) | 36.5 ns at ff_hot (CI run of commit 46d3919); 46.3 ns against a 42.6 ns normal rise at tt (block run) | closed on the schematic |
| S3 | fgap bench rows ready_after_gap and ready_fall_after_en at tt and ss_cold; logic bench | ready 41-43 ns after the output is back within 1 dB; falls 0.23-0.33 ns after en | closed on the schematic |
