Design review
=============

The plan was reviewed by reading before any simulation, and the first cut was reviewed again from
its netlists and waveforms. The first round worked cases through headroom, stability, logic
sequences and CPU time and found thirteen faults (R1 to R13), a second round found three more (S1
to S3), and the review of the first cut found six (T1 to T6). Each finding is listed with its
fix, the test or run that covers it, and its latest result. Unless a line says otherwise, the
latest result is from the CI run of commit 7cd5e5b on a clean clone, in which every bench that
contains the switch core simulated its extracted layout and every other block its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 18 18

   * - id
     - failing case
     - severity
     - fix, or why none
     - covering test or run
     - latest result and the run that made it
   * - R1
     - Switches cut at burst end: the series tank and RFC ring the drain to 3.4-4.2 V at ff_hot.
     - high
     - vdrv ramps down over 10-20 ns with the clock running; asynchronous.
     - pa bench vd_peak over the whole burst; fendrop bench, en dropped at four phases at ff_hot
     - pa 2.88 V at ff_hot; fendrop 2.85-2.89 V (CI run of commit 7cd5e5b, extracted core)
   * - R2
     - Clock lost while enabled: a switch held on, RFC current climbs, drain rings to about 10 V.
     - high
     - Per-pulse on-time limit in drv (rppd and cap_cmim one-shot), re-centred on the extracted core.
     - fclkhi, fclklo, fclkone at ff_hot and ss_cold; drv bench row oneshot_margin
     - 2.75-3.09 V over the three cases and two corners, worst with the clock stopped low at ss_cold, against 3.3 V (CI run of commit 7cd5e5b, extracted core)
   * - R3
     - Sleep current over 10 uA with the cascode gate on always-on vdd.
     - high
     - Gated driver rail vdrv feeds drivers and cascode gates; the hv device blocks the stack.
     - pd bench at ff_hot, per-block currents; flow bench Liberty leakage of the logic
     - 1.10 uA from the supplies, plus 0.092 uA of logic leakage estimated from Liberty (CI run of commit 7cd5e5b, extracted core; flow bench)
   * - R4
     - 74 ohm and 1 pF are lossless values; with Q = 40 and Ron, 10 dBm needs about 16.5 mW Pdc.
     - high
     - Network re-solved numerically at the real Pdc, every loss line recorded.
     - loss bench; pa bench pout_typ and pout
     - pout 11.56 dBm at tt, 10.09 dBm (ss_hot) worst (CI run of commit 7cd5e5b, extracted core)
   * - R5
     - A choke feed loses about 14% in its series resistance.
     - medium
     - Finite DC feed (parallel-circuit class E, X_RFC about 0.72 R).
     - loss bench; pa bench eta_drain
     - eta_drain 64.3% (ss_hot) worst (CI run of commit 7cd5e5b, extracted core)
   * - R6
     - The stack saturates at ss_cold below the class-E peak current.
     - high
     - Stack sized at ss_cold on the peak current (1000 um lv, 2400 um hv).
     - sw bench; pa bench at ss_cold and ss_hot
     - pout 10.38 dBm at ss_cold, 10.09 dBm at ss_hot (CI run of commit 7cd5e5b, extracted core)
   * - R7
     - The cascode's mid-node charge is missing from Cs; a constant-Coss model cannot match.
     - medium
     - Cs from the stack's drain capacitance against voltage; the model is to use Q(V).
     - sw bench; core bench drain_cap (signoff/core.toml); model bench rows model and model_cs
     - drain capacitance 4.78-5.53 pF over the corners at 1.6 V, extracted (signoff run signoff/core.toml in the same CI run); the model's drain charge is Q(V) in two lossy branches fitted to the extracted core, and the model is within 0.11-0.41 dB of the transistors on output power, with its shunt capacitance 1.1% from 5.2 pF at tt (CI run of commit 7cd5e5b, extracted core)
   * - R8
     - Receiver start-up runts clock the control and truncate a first pulse.
     - high
     - Control held in reset until rx_ok; drv_en_p on the falling edge, drv_en_n on the rising one.
     - rx bench pulse_min_ps; pa bench gate_min_ps and gate_min_settled_ps
     - receiver narrowest pulse 1183-1231 ps; gate narrowest 894-1215 ps during the vdrv ramp, 1283-1397 ps once vdrv has settled (CI run of commit 7cd5e5b, extracted core)
   * - R9
     - A stop that needs the clock never ends if the clock stops first.
     - medium
     - The whole stop is asynchronous in seq.
     - fstopen bench at ff_hot
     - 0.93 uA at ff_hot after the stop (CI run of commit 7cd5e5b, extracted core)
   * - R10
     - Detector and replica followers at unequal current density: the test pin drifts by about 0.9 dB with temperature.
     - high
     - Replica followers biased at the detector's peak current density.
     - testpin bench, rows testpin and testpin_mismatch
     - 0.29 dB (ss_cold) worst over corners, 0.18 dB worst of 20 samples (CI run of commit 7cd5e5b, extracted core)
   * - R11
     - atest settles in 1-5 us into the tester's load, too slow for CI.
     - medium
     - Tester load stated; vrep read before vdet; test-mode bias for settling under 20 ns.
     - testpin bench time in the CI-time table
     - 185 ns simulated a run (doc/ci-time.md, CI run of commit 7cd5e5b, extracted core)
   * - R12
     - Supply power read behind board decoupling overstates efficiency.
     - high
     - Power at 0 V sense sources between the decoupling and the circuit, over whole cycles.
     - pa bench; tests/test_measure_pa.py
     - vpa at the RFCs moves 0.22-0.27% through a burst (CI run of commit 7cd5e5b, extracted core)
   * - R13
     - Whole-macro transients at 403 MHz could exceed the CI time.
     - medium
     - Each bench's simulated time bounded; CI-time table kept.
     - .ci/run time; doc/ci-time.md
     - 31 minutes for the whole .ci/run on 8 cores (CI run of commit 7cd5e5b, extracted core)
   * - S1
     - First full-width pulse at wake into a resting tank: at ff_hot the drain rings to about 3.9-5.3 V.
     - high
     - vdrv is held low until both drv_en are set (drv_on), then ramps up with the drivers switching.
     - pa bench vd_peak over the whole burst at ff_hot
     - 2.88 V (CI run of commit 7cd5e5b, extracted core)
   * - S2
     - A short en gap parks the receivers but the rx_ok timer keeps its charge, so rx_ok rises before the receivers settle.
     - high
     - The timer is emptied whenever rx_en is low, and rx_en has a minimum low time.
     - seq bench, row rx_ok_after_gap
     - 36.5 ns at ff_hot worst (CI run of commit 7cd5e5b, extracted core)
   * - S3
     - ready stays high through a short en gap while the output dies and rings up again.
     - medium
     - en reaches pa_ctrl: ready falls with en and the ring-up count repeats when it returns.
     - fgap bench rows ready_after_gap and ready_fall_after_en; logic bench
     - margin 42.1-44.1 ns, fall 0.23-0.35 ns (CI run of commit 7cd5e5b, extracted core)
   * - T1
     - Clock stopped while sending: both self-biased receivers keep switching near 400 MHz on the macro's ground bounce, so the PA keeps sending.
     - high
     - Schmitt squarer with thresholds about 0.2 V either side of the bias point; the output keeps its last level when the clock stops.
     - fclkhi bench rows rx_rest and rx_rest_level at every corner; fault rows
     - at rest within 0.40 ns, residual 5.9-12.2 mV (CI run of commit 7cd5e5b, extracted core)
   * - T2
     - One-shot margin of 0.05 T over the normal gate pulse at ff_hot, which mismatch could take.
     - high
     - Shown by a row; the one-shot was re-centred on the extracted core with inverters sized for their tracks.
     - drv bench rows oneshot_margin (every corner) and oneshot_margin_mismatch (20 samples); planted fault oneshot_resistor_short
     - ratio 1.12 (ff_hot) worst corner, 1.32 worst sample (CI run of commit 7cd5e5b, extracted core)
   * - T3
     - Drain peaks differ by 7% between the sides while the drain currents agree.
     - medium
     - None in the macro: the lattice balun on the board terminates the second harmonic differently on each side (design notes, drain imbalance). p-to-n receiver skew is held by a row.
     - pa and pacross benches at tt; drv bench row rx_skew_mismatch (20 samples)
     - steady peaks 2.50 V and 2.34 V at tt; skew -21 to +13 ps over 20 samples (CI run of commit 7cd5e5b, extracted core)
   * - T4
     - The sequencer's slope reference is self-biased and had no start-up or stability row.
     - medium
     - Rows added; the loop is opened between m2's source and m1's gate.
     - seqref bench rows seq_ref_pm and seq_ref_start at every corner
     - phase margin 97.7 deg worst, settled 9.5 ns (ff_hot) before rx_ok (CI run of commit 7cd5e5b, extracted core)
   * - T5
     - core has a port vdd that nothing inside uses; LVS matches ports.
     - low
     - Port removed before the layout.
     - signoff/core.toml lvs
     - LVS match (signoff run signoff/core.toml in the same CI run)
   * - T6
     - The powered-down figure leaves out the co-simulated logic's leakage.
     - low
     - The flow bench prints the routed logic's Liberty leakage at its slow and fast corners; the datasheet adds it to i_pd as an estimate.
     - flow bench leak_fast_ua and leak_slow_ua
     - 0.044 uA at fast (-40 C), 0.092 uA at slow (125 C) (CI run of commit 7cd5e5b, extracted core, flow bench)
