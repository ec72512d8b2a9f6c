Design review
=============

The plan was reviewed twice by reading, before any simulation. The first round worked cases
through headroom, stability, logic sequences and CPU time, and found thirteen faults (R1 to R13).
A second round found three more (S1 to S3). Each holds for the plan as it was written; the fixes
below are in the circuits and the logic. The state of each finding's check, with its latest
figure, is kept in the review table (doc/review.md).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Switches cut at burst end: the series tank and RFC ring the drain to 3.4-4.2 V at ff_hot.
     - high
     - vdrv ramps down over 10-20 ns with the clock running; asynchronous.
     - pa bench vd_peak; fendrop bench
   * - R2
     - Clock lost while enabled: a switch held on, RFC current climbs, drain rings to about 10 V.
     - high
     - Per-pulse on-time limit in drv (rppd and cap_cmim one-shot, about 0.65 T).
     - fclkhi, fclklo, fclkone benches
   * - R3
     - Sleep current over 10 uA with the cascode gate on always-on vdd.
     - high
     - Gated driver rail vdrv feeds drivers and cascode gates; the hv device blocks the stack.
     - pd bench, per-block currents
   * - R4
     - 74 ohm and 1 pF are lossless values; with Q = 40 and Ron, 10 dBm needs about 16.5 mW Pdc.
     - high
     - Network re-solved numerically at the real Pdc, every loss line recorded.
     - loss bench, pa bench pout
   * - R5
     - A choke feed loses about 14% in its series resistance.
     - medium
     - Finite DC feed (parallel-circuit class E, X_RFC about 0.72 R).
     - loss bench, pa bench eta_drain
   * - R6
     - The stack saturates at ss_cold below the class-E peak current.
     - high
     - Stack sized at ss_cold on the peak current (1000 um lv, 2400 um hv).
     - sw bench at ss_cold; pa bench at ss_cold and ss_hot
   * - R7
     - The cascode's mid-node charge is missing from Cs; a constant-Coss model cannot match.
     - medium
     - Cs from the stack's drain capacitance against voltage; the model is to use Q(V).
     - sw bench (drain capacitance at 0.1 V and 1.6 V)
   * - R8
     - Receiver start-up runts clock the control and truncate a first pulse.
     - high
     - Control held in reset until rx_ok; drv_en_p on the falling edge, drv_en_n on the rising one.
     - rx bench pulse_min_ps; pa bench gate_min_ps
   * - R9
     - A stop that needs the clock never ends if the clock stops first.
     - medium
     - The whole stop is asynchronous in seq.
     - fstopen bench
   * - R10
     - Detector and replica followers at unequal current density: the test pin drifts by about 0.9 dB with temperature.
     - high
     - Replica followers biased at the detector's peak current density.
     - testpin bench, testpin_mismatch
   * - R11
     - atest settles in 1-5 us into the tester's load, too slow for CI.
     - medium
     - Tester load stated; vrep read before vdet; test-mode bias for settling under 20 ns.
     - testpin bench time in the CI table
   * - R12
     - Supply power read behind board decoupling overstates efficiency.
     - high
     - Power at 0 V sense sources between the decoupling and the circuit, over whole cycles.
     - pa bench; measure tests with known answers
   * - R13
     - Whole-macro transients at 403 MHz could exceed the CI time.
     - medium
     - Each bench's simulated time bounded; CI-time table kept.
     - doc/ci-time.md
   * - S1
     - First full-width pulse at wake into a resting tank: at ff_hot the drain rings to about 3.9-5.3 V.
     - high
     - vdrv is held low until both drv_en are set (drv_on), then ramps up with the drivers switching; the ramp is in the wake budget and the ready count.
     - pa bench vd_peak over the whole burst at ff_hot
   * - S2
     - A short en gap parks the receivers but the rx_ok timer keeps its charge, so rx_ok rises 10-15 ns after the second edge, before the receivers settle.
     - high
     - The timer is emptied whenever rx_en is low, and rx_en has a minimum low time.
     - seq bench rxok_gap_ns
   * - S3
     - ready stays high through a short en gap while the output dies and rings up again.
     - medium
     - en reaches pa_ctrl: ready falls with en and the ring-up count repeats when it returns.
     - logic bench; ctrl bench
