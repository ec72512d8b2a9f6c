Design review
=============

The plan was reviewed by reading before any simulation, and the first cut was reviewed again from
its netlists and waveforms. The first round worked cases through headroom, stability, logic
sequences and CPU time and found thirteen faults (R1 to R13), a second round found three more (S1
to S3), and the review of the first cut found six (T1 to T6). The drawn core and the model were
reviewed from a clean-clone CI run and six benches of the reviewer's own (U1 to U4), and the clock
monitor was reviewed by reading its plan and draft before it was built (V1 to V6). The review of
the clock monitor's landing found W1 to W3, and the plan of a limit timed by the clock was reviewed
by reading before its trials (X1 to X6). The second trial of that limit, with two capacitors a side,
was reviewed by reading after its first runs on the block alone (Y1 to Y12), and its lines give
how each finding stands on the landed limit. The landed limit, with one capacitor a side and the
replica as wide as the comparator, was then reviewed from its netlist, block runs of the
reviewer's own and two drv runs (Z1 to Z5). The limit timed by the clock and the load pull were
reviewed from a clean-clone CI run of commit fe0b063 and runs of the reviewer's own (Q1 to Q5). Each finding is listed with its fix, the test or run
that covers it, and its latest result. Lines R1 to T6 give the CI run of commit 7cd5e5b on a clean
clone; lines U1 to X6 name their own runs. In every one
the benches that contain the switch core simulated its extracted layout and every other block its
schematic.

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
   * - U1
     - Clock stopped while sending at ss, -20 C with the top supplies: the on-time limit holds the n gate 2.12 ns against a normal 1.36 ns and the drain reaches 3.54 V, and 3.55 V with en falling 0 to 10 ns later.
     - high
     - The on-time limit is now timed by the clock (design notes, on-time limit): lim falls once a clock has stayed high 1.3 times as long as it was low before.
     - rows clock_stuck_low_vd_range and clock_en_stop_vd; rows clock_stuck_high_vd_range and clock_one_side_vd_range
     - 2.65 V and 2.65 V (CI run of commit 72bc312, extracted core)
   * - U2
     - Clock back after a gap with en high: the receivers return with their duty skewed for about 25 ns at full vdrv; 3.45 V at tt, 4.52 V at ss, -20 C with the top supplies.
     - high
     - Clock monitor (clkmon): a lost clock clears drv_on, ready and its own side's enable, vdrv soft-stops, and the wake reruns 24 clocks after the clock is back.
     - rows clock_restart_vd (tt), clock_restart_vd_range (ss_cold at the top supplies), clock_restart_drive (tt); logic bench cases; make crossings
     - 2.85 V at tt and 3.11 V at ss_cold with the top supplies; first gate pulse of the rerun wake 89.1 ns after the return at tt (CI run of commit 103706c)
   * - U3
     - The shunt capacitors' shared plate and the switch gate straps carry currents that the capacitance-only extraction never sees.
     - medium
     - The shared plate reaches the vss spine through a column 5.4 um wide on Metal2 to Metal5, and the gate straps widen to 3.5 um of Metal1 under the spines and land on a Metal1 to Metal3 block with 189 vias a level. Every strap and via array is checked against the kit's current densities at ff_hot (design notes, current in the straps).
     - signoff/core.toml (DRC, LVS, drain_cap), the pa bench at tt and ff_hot, and device terminal currents at ff_hot from a scratch copy of the pa deck
     - every path inside the kit's limits at its RMS current, the closest at 87% (the last driver stage's stubs). Shared plate 0.18 ohm (was 1.26), strap losses 0.43 mW at ff_hot (were 1.21 mW). Commit 2aa7f2f, extracted core.
   * - U4
     - Load on the VSWR 2:1 circle at the fast corner: 3.27 V at ff_hot and over 3.3 V at ff, -20 C with the top supplies.
     - high
     - Mended by the drawn shunt capacitance below. make load-pull runs the pa burst at eight phases of the circle at ff_hot and at ff, -20 C (doc/load-pull.md). The worst phase is 270 degrees (40 - j30 ohm), and its highest peak comes in the soft stop, about 0.15 V over the steady peak. A soft stop 1.45 times slower moved it by 9 mV only (design notes, load mismatch), so the stop's excess does not follow the ramp's rate. 0.25 pF more shunt capacitance a side, about 5% of Cs, is now drawn in the core (50 x 53.33 um plates), and the core's drain_cap window is centred on the 5.45 pF drawn.
     - rows load_mismatch_vd (ff_hot) and load_mismatch_vd_cold (ff, -20 C), both at 270 degrees; make load-pull outside CI
     - load_mismatch_vd 3.119 V and load_mismatch_vd_cold 3.206 V (CI run of commit e9c7e12, extracted core); no phase over 3.3 V in make load-pull on commit 1d7127f
   * - V1
     - clk_n lost while clk_p runs: the plan's control would drop drv_en_p on the next falling ckp edge with vdrv still at about 85%, a hard stop of the running side.
     - high
     - A running side keeps its enable while the other side is lost and for 8 clocks (20 ns) after, longer than the 12-16 ns soft stop.
     - logic bench (one side lost); row clock_other_side_vd (fclkone with clk_n stopped, ff_hot and ss_cold)
     - 3.19 V at ff_hot, 2.97 V at ss_cold; logic bench 0 failures (CI run of commit 103706c)
   * - V2
     - Clock back within a few periods: the enables fell only on the first edges back, so the stuck side's first, skewed pulse still passed at 3.2-3.95 V.
     - high
     - clkmon gives lost_p and lost_n, and each clears its own side's enable at once; that switch is already open.
     - row clock_restart_vd_range; frestart with gaps of 2, 3 and 5 periods at ss, -20 C with the top supplies
     - 3.10 V for every gap, the stop's own peak (signoff sim on commit 320f29b)
   * - V3
     - The monitor cannot act on the first peak of a stop, so U1 and the stop with en stay open.
     - high
     - Agreed; the on-time limit timed by the clock bounds the first peak.
     - rows clock_stuck_low_vd_range and clock_en_stop_vd
     - met, as U1
   * - V4
     - The draft's timers tripped 5.8-9.6 ns after the last edge, not 3-6 ns.
     - medium
     - Timer rppd shortened from 150 to 83 um.
     - frestart lost_ns
     - lost 3.8 ns after the stop at tt, 4.6 ns at ss_cold with the top supplies (CI run of commit 103706c)
   * - V5
     - lost was missing from the constraints' asynchronous inputs.
     - low
     - lost_p and lost_n added to async_inputs in logic/pa_ctrl.sdc.
     - flow bench
     - setup slack 0.080 ns, hold slack 0.097 ns, no route violation (CI run of commit 103706c)
   * - V6
     - The restart rows' CPU time was not budgeted.
     - low
     - One restart point in CI and at each stress crossing of make crossings (the worst found at ss_cold_top); gaps of 2 to 5 periods were run once by hand (V2); the rerun wake's logic is checked in the logic bench.
     - doc/ci-time.md
     - frestart 4.2 transient CPU-minutes for its two runs (CI run of commit 103706c)
   * - W1
     - The RC on-time limit cannot close U1: the stuck gate must end by about 1.95 ns at ss, -20 C with the top supplies while the longest normal gate pulse is 1.47 ns at ff_hot, a window of about 1.33 times, and rppd alone moves 1.22 times over its corners.
     - high
     - A pulse-width memory (design notes, on-time limit), after two trials (design notes, trials of a clock-timed limit): one capacitor a side, filled by 4.1 units over the low phase unless the other side's limit has fired, and emptied by 3 units while the clock is high. On the block alone with 3.9 units its spread over six corners was 1.09 times, against 1.43 times for the RC between ff and ss at -20 C with the top supplies.
     - rows clock_stuck_low_vd_range and clock_en_stop_vd; oneshot_margin, oneshot_margin_mismatch and ontime_no_cut; drv bench at ff_cold_top; make crossings
     - 2.65 V and 2.65 V; oneshot_margin 1.16 to 1.39, 1.11 under mismatch at tt; ontime_no_cut 0.65 (CI run of commit 72bc312, extracted core); 1.095 at ff, -20 C with the top supplies (`signoff sim benches/crossings.toml drv --corner ff_cold_top` on commit 72bc312, extracted core)
   * - W2
     - clk_n stopped high while clk_p runs reads 3.50 V at ss, -20 C with the top supplies, and no row runs that crossing.
     - high
     - Row clock_other_side_vd_range added with the limit timed by the clock.
     - row clock_other_side_vd_range (fclkone with side = -1 at ss_cold with vdd 1.32 V and vpa 0.84 V)
     - 2.67 V (CI run of commit 72bc312, extracted core)
   * - W3
     - The drain's steady peak at the fast corner leaves little headroom for a transient of the tank.
     - medium
     - 0.25 pF more shunt capacitance a side, drawn in the core (U4), lowers every steady peak by about 0.1 V.
     - pa bench vd_peak at ff_hot; make load-pull
     - pa drain peak 2.734 V at ff_hot, 2.84 V before (CI run of commit e9c7e12, extracted core)
   * - X1
     - The comparator of the planned limit (x against r, mirror load, about 10 uA) decides about 0.9 ns after the crossing at ss, -20 C with the top supplies, so the limit ends near 2.45 ns there.
     - high
     - Confirmed by the trials: 0.9 ns with the mirror load and 0.5 to 0.8 ns with a pmos source load. An inverter zeroed against r through 10 fF decides in about 0.15 ns, and the bias mirrors the slope reference.
     - drv bench, limit and normal pulse per side
     - zeroed inverter: 1.76 to 2.38 ns over tt, ff_hot, ff and ss at -20 C with the top supplies, but it fails at ss with 1.08 V (scratch drv runs on commits 56f88d0 to 33cb283, extracted core)
   * - X2
     - Mismatch of the 1 um mirror units and of the pair against a small vdd - r leaves no window at 3 sigma, and no row bounds the long side under mismatch.
     - high
     - Units of 2 x 2 um in the trial; 8 um2 and a row on the limit's length under mismatch are planned.
     - oneshot_margin_mismatch; a row on the limit's length (planned)
     - not run on the trial
   * - X3
     - The hand-over to the slow mode at drv_on kicks r, and the fast and slow modes settle to different levels.
     - medium
     - The bank is switched by pmos gated from its own phase and the mode, its reset switch is 32 um, the fast sink's switch sits on r's side, and a latch changes the mode only at the end of a transfer.
     - drv bench, r across drv_on; the planned row ontime_ready
     - still open: r within 2% of its slow level at tt in the drv bench, but the row read -70 ns at tt and -50 ns at ff_hot in the pa bench (scratch runs on commits 56f88d0 and 33cb283, extracted core)
   * - X4
     - The drv bench started r at its floor and kept drv_on fixed, so it could not judge the limit.
     - medium
     - In the trial's bench the sequencer wakes the receivers and the limit, drv_on rises 22 periods later just after a rising edge of ckp, and the clock stops 14 periods after that.
     - drv bench
     - used for the runs on commit 33cb283
   * - X5
     - The 1 um precharge of x leaves about 9% of the swing at ss with 1.08 V.
     - low
     - 8 um in the trial, started with the zeroing phase.
     - drv bench
     - not measured separately
   * - X6
     - No wire loads on x, top, r, lim_p and lim_n, the nodes that set the ratio.
     - medium
     - Estimates on x, top, topf and r in the trial (commit 33cb283); open until the block is drawn.
     - none yet
     - open
   * - Y1
     - No margin at ss, -20 C with the top supplies: the two-capacitor limit ran 1.89 ns there on the block alone, about 2.0 ns for the macro's 1.36 ns pulse, where W1 allows about 1.95 ns.
     - high
     - The landed limit is one capacitor a side at a ratio of 1.3, and its comparator is three replicas wide; 1.56 ns on the block alone at ss, -20 C and 1.32 V.
     - rows clock_stuck_low_vd_range, clock_en_stop_vd and clock_other_side_vd_range; make crossings
     - 2.65 V with clk_p stopped low, 2.65 V with en falling 2.5 ns later and 2.67 V with clk_n stopped high, all at ss, -20 C with the top supplies (CI run of commit 72bc312, extracted core)
   * - Y2
     - The mirror units (1 x 2 um) leave about 9% of the ratio at 3 sigma, and no row bounds the limit's length under mismatch at the slow end.
     - high
     - Not taken: the landed limit keeps 1 x 2 um units, because larger gates held the bias 20 ns from settling in the second trial. Mismatch is run at tt only.
     - oneshot_margin_mismatch at tt
     - 1.11 to 1.27 over 40 samples at tt, against 1.16 at nominal (CI run of commit 72bc312, extracted core); 1.083 to 1.387 at ss_cold and 1.046 to 1.097 at ff_cold_top over 40 samples each with 3.9 units (design review, Z2), not rerun with 4.1
   * - Y3
     - The ratio is lost on the source's side: its drain follows the capacitor and is dumped away, and its nmos switch clips the ramp near 0.35 V at ss with 1.08 V.
     - high
     - The source's switches are pmos, and the capacitor now swings from vr, about 0.55 V, upwards, so nothing clips it; the drain's share is a fixed part of the ratio.
     - block alone at six corners (design notes, on-time limit)
     - the capacitor is back at vr 1.16 to 1.25 ns after the rising edge at every corner, within 8% (scratch deck of commit 1e7caaf, schematic)
   * - Y4
     - The zeroing switch sits at mid-rail, where both halves are near threshold at ss, -20 C with 1.08 V, and it opens before the reset.
     - high
     - The landed limit has no zeroing: vr is the threshold of a replica inverter, and the reset is a 2 um pair driven by a full-swing pulse.
     - block alone at ss, -20 C, 1.08 V
     - the reset ends 15 to 48 mV under vr over the corners, by the pair's own charge, which lengthens the limit by a fixed amount; limit 2.33 ns at ss, -20 C, 1.08 V, where the RC one-shot held 3.1 to 3.5 ns (scratch deck of commit 1e7caaf, schematic)
   * - Y5
     - The bias (vdd - Vsg)/R falls about 2.5 times at ss with 1.08 V, which slows the comparator and leaves the sink in triode.
     - medium
     - Bias kept. vr is now about 0.53 V there, so the sink stays in saturation; the comparator's delay at ss with 1.08 V is the largest term of the spread and is accepted, because the stack is weakest there.
     - oneshot_margin at ss_cold and ss_hot; fault rows at ss_cold with 1.08 V
     - oneshot_margin 1.18 at ss_cold and 1.24 at ss_hot; clock_stuck_high_vd_range 2.55 V and clock_one_side_vd_range 2.49 V at ss_cold with 1.08 V; ontime_ready 27.0 ns at ss_cold, ready in time with the wider replica (CI run of commit 72bc312, extracted core)
   * - Y6
     - A stuck side's sink falls into triode after the trip and kicks the shared vbn, moving the running side's current while V1 keeps it sending.
     - medium
     - Not changed: the landed sink still follows its capacitor down after the trip. The running side's pulses stay normal in the one-side cases.
     - rows clock_one_side_vd, clock_other_side_vd and their range rows
     - clock_one_side_vd 2.96 V and clock_other_side_vd 2.93 V at ff_hot (CI run of commit 72bc312, extracted core)
   * - Y7
     - The memory keeps any phase: a long phase unseen by the monitor clips the capacitor, and the next limit becomes an absolute one.
     - medium
     - Accepted. The landed limit keeps the low phase, so after a gap with the clock low the first pulse has a limit of about 2 ns set by the swing's ceiling; that pulse is a normal one.
     - frestart rows clock_restart_vd and clock_restart_vd_range
     - clock_restart_vd 2.69 V at tt and clock_restart_vd_range 2.72 V at ss_cold with the top supplies (CI run of commit 72bc312, extracted core)
   * - Y8
     - Sleep leaks: vr rests at vdd across switches into nodes held low.
     - medium
     - vr rests at vdd through the resistor and the replica, both open at the bottom; the leak is measured.
     - pd bench, i_ont at ff_hot
     - 0.15 uA for the limit, 1.32 uA for the macro at ff_hot (scratch pd run of commit 0bba0e3, schematic)
   * - Y9
     - Power while sending is about 100 uA, at the budget.
     - medium
     - The landed limit holds about 80 transistors and draws 122 uA at tt (block alone); the RC one-shots it replaces drew their own switching current from vdrv.
     - pa bench at tt, overall efficiency against the RC limit
     - overall efficiency 60.98% at tt against 60.95% with the RC one-shots in the CI run of commit 8060285 made in the same session (CI run of commit 72bc312, extracted core)
   * - Y10
     - Edge hazards: lim rises for a few hundred ps when rx_en falls during a stuck pulse, and the source's dump closes a gate before its switch opens.
     - low
     - Both harmless, vdrv being down in the first; the landed limit has no toggle, and its reset and integration take in directly.
     - logic of the block, read
     - not simulated separately
   * - Y11
     - Leftovers of the first trial: the planted fault no longer applied, and the ready row and the notes described the old limit.
     - medium
     - The fault now swaps the widths of the source and the sink; the ready rows judge the bias and vr; the design notes describe the landed limit.
     - .ci/run fault stage; rows ontime_ready and ontime_ready_rerun
     - faults: the first run failed to apply the patch made before the ratio's last change, and the restart measure stopped the clock-monitor fault's run; both mended in commit f52d84c, whose CI run is in doc/ci-time.md
   * - Y12
     - No wire loads on the nodes that set the ratio.
     - low
     - 3 fF on each capacitor; the rest is open until the block is drawn.
     - none yet
     - open
   * - Z1
     - The currents' ratio is about 1.1, not the units' 1.3: the sink's copy and the sink run at 0.8 V and 0.5 to 0.9 V of drain voltage against their diodes' 0.67 V and 0.39 V, so the sink gains about 11%. The capacitor is back at vr 909 ps into a 1254 ps high phase at tt, 585 ps at ss_cold and 976 ps at ff_cold_top, and lim falls only because the comparator trips 80 to 125 mV below vr, which at ss_cold is more than half of the limit.
     - high
     - No circuit change. The comments and the design notes give the measured ratio; the margin rows judge the whole limit, trip included, at every corner. A real ratio needs the mirrors' drain voltages matched (a cascode) and a comparator that trips within about 10 mV, left for the next design of the limit.
     - oneshot_margin at four corners and make crossings; DC sweeps of the source and the sink on the block alone
     - Isrc/Isnk 1.14 to 0.96 at ss_cold, 1.14 to 1.06 at tt, over c from 0.5 to 0.9 V (block-alone decks of the landed netlist, schematic)
   * - Z2
     - Mismatch at the fast cold end: the drv bench at ff, -20 C with the top supplies gives 1.075 nominal, and the limit's spread under mismatch (30 ps on the p side, 45 to 50 ps on the n side) leaves about three sigma to a cut pulse; mismatch runs at tt only in CI.
     - high
     - Tried: the comparator and the replica four times wider, with the capacitor cut to keep the node's capacitance. The limit lost most of its comparator term and fell to 1.005 of the pulse at ss_cold, while at ff_hot it grew from 1.69 to 1.93 ns, so the trial was dropped (design notes, failures met on the landed limit). Open.
     - drv with 20 mismatch samples at ss_cold and at ff_cold_top, outside CI
     - 1.083 to 1.387 at ss_cold and 1.046 to 1.097 at ff_cold_top over 40 samples each, every one above 1 (`signoff sim signoff/yamtep.toml drv --corner ss_cold --samples 20` and `signoff sim benches/crossings.toml drv --corner ff_cold_top --samples 20` on the netlist of commit 4340830, extracted core)
   * - Z3
     - Mismatch with clk_n stopped high at ff_hot: the running side's drain reaches 3.15 V nominal, 0.15 V under the limit, about one sigma of this case's spread.
     - high
     - Mended by the stop on the other side's limit (design notes, on-time limit): once clk_n is stuck high and its limit has fired, clk_p's side no longer integrates, so its pulses end early and its drain stays low.
     - fclkone at ff_hot with side = -1 and 4 mismatch samples, outside CI; row clock_other_side_vd at ff_hot
     - 2.81 to 2.90 V over 4 samples against 2.87 V nominal (`signoff sim signoff/yamtep.toml fclkone --corner ff_hot --at side=-1 --samples 4` on commit 3b597a7, extracted core), before the source went from 3.9 to 4.1 units; clock_other_side_vd 2.93 V nominal at ff_hot (CI run of commit 72bc312, extracted core), mismatch not rerun
   * - Z4
     - A long low phase, then a stop high: clk_p low for 3.5 ns, under the clock monitor's trip, then high for good. The capacitor fills to the source's ceiling, and the limit is 2.76 ns at tt and 2.95 ns at ss, -20 C with the top supplies on the block alone, where W1 allows about 1.95 ns.
     - high
     - Each side stops integrating once the other side's limit has fired (commit 6e902a4). The clocks are complementary, so the long low phase is the other side's long high phase, whose limit bounds the stored phase. The stuck pulse then grows with about the square of the ratio, which sets the compromise in the source's units (design notes, on-time limit).
     - row clock_low_gap_stuck_vd (fclkhi with thold = 2.26 ns at ss_cold, top supplies); make crossings
     - 4.72 V before the fix (scratch copy of the fclkhi run of make crossings on commit 4340830); 3.15 V (CI run of commit 72bc312, extracted core)
   * - Z5
     - Stale documentation: the comments gave a bias of 6 uA and a ratio of 1.3, the design notes a replica of a third of the comparator's width and a block-alone table that a settled block does not reproduce.
     - low
     - Comments and notes give the measured bias (4.5 uA at tt) and ratio, and the withdrawn block-alone table is marked as an unsettled start.
     - none
     - mended in commits a8ecceb and 96fe29c
   * - Q1
     - The limit's worst stop under mismatch: clk_p held low for 3.5 ns, under the monitor's trip, then stopped high, at ss, -20 C with vdd 1.32 V and vpa 0.84 V, read 3.146 V nominal but 3.06 to 3.41 V over 6 samples, 3 of them over 3.3 V. The stuck pulse follows about the square of the currents' ratio, which rested on 1 x 2 um mirror units.
     - high
     - The nmos diode and its pmos feed shared by both sides at four times the area and current, in 2 um fingers; the bias doubled; the nmos mirror 4 um long at four times the area; the sink trimmed to 3.03 units. A block-alone bench splits the spread by device (the nmos diode 59%, the sinks 19%, the comparators 16%). A buffered output that also mended the cut pulses of Q2 missed the new row in one sample (3.416 V) and was taken back (design notes, the limit under mismatch).
     - row clock_low_gap_stuck_vd_mismatch (6 samples) beside clock_low_gap_stuck_vd; benches/ontime.spice with 40 samples and drv at ff_cold_top with 20 samples, outside CI
     - clock_low_gap_stuck_vd 3.058 V and clock_low_gap_stuck_vd_mismatch 2.981 to 3.116 V (CI run of commit e9c7e12, extracted core); the limit alone over 40 samples at ss, -20 C with the top supplies, stuck 1.637 ns with a sigma of 0.081 ns, so about 3.35 V at three sigma and 3.3 V at 2.5 sigma (1.2 sigma before); oneshot_margin at ff, -20 C with the top supplies 1.080 and 1.092 nominal, 1.056 to 1.089 and 1.062 to 1.106 over 20 samples (`signoff sim benches/crossings.toml drv --corner ff_cold_top --samples 20` on commit e7fecc5, extracted core). Closed by the skip of Q6: 2.565 V, and 2.53 to 2.58 V over 6 samples (CI run of commit 7ce0475).
   * - Q2
     - Clock duty: a common-mode second harmonic that takes the duty to 53% takes lim to 0.50 of vdd at tt and 0.42 at ss_cold, and the datasheet did not say what duty the macro needs.
     - medium
     - No circuit change. The datasheet's clock input states the duty and the radio's rule from make clock-range. The limit follows the receivers' duty, whose high phase is about 70 ps longer than its low phase, so at ff, -20 C with the top supplies it trims every pulse by about 30 ps even at 50% (make clock-range; the limit of commit fe0b063 did too, by about 20 ps). Open: a limit that does not follow the receivers' duty, or receivers with an even duty.
     - make clock-range, outside CI: duty 50, 52.5 and 55% at ss_cold and ff_cold_top
     - ss_cold: within at 50%, lim 0.471 of vdd at 52.5% and 0.252 at 55%, drain 2.07 V or less; ff_cold_top: lim 0.399 of vdd already at 50%, drain 2.82 V or less (make clock-range on commit 1d7127f, extracted core)
   * - Q3
     - Clock frequency: below the band the limit no longer shortens the longer pulses; at ff, -20 C with the top supplies the drain passed 3.3 V between 380 and 360 MHz.
     - medium
     - No circuit change. The datasheet gives the frequency range in which the drain holds and tells the radio to raise en only with the synthesiser locked in the band.
     - make clock-range, outside CI: 360 to 440 MHz at ff_cold_top
     - drain at or under 3.3 V from 370 MHz (3.226 V) up, 3.407 V at 360 MHz; lim above half of vdd only from 428 MHz up (make clock-range on commit 1d7127f, extracted core)
   * - Q4
     - A phase step of the clock while sending reached 3.54 V at ff_hot and 3.53 V at ff, -20 C with the top supplies.
     - medium
     - The 0.25 pF more shunt capacitance a side (U4) lowers every peak; the datasheet tells the radio to change the phase only with en low.
     - make clock-range, outside CI: steps of 90 and 180 degrees at ff_cold_top and ff_hot
     - 3.198 and 3.141 V at ff_cold_top, 2.911 and 3.016 V at ff_hot, for 90 and 180 degrees (make clock-range on commit 1d7127f, extracted core)
   * - Q5
     - CI cost: 30 min 26 s and 186.9 transient CPU-minutes for commit fe0b063 on an idle machine, 38% more on the pa bench than before the limit, and the CI-time notes quoted a figure from runs beside other jobs.
     - medium
     - The test-pin and drv benches run with reltol 2e-3 and a 20 ps step ceiling, and the clock-stop benches stop their clock 10 periods sooner, each within the tolerances of the CI-time notes; the limit keeps its device count. Both whole runs were measured on clean clones with nothing else running.
     - the CI-time notes, section on the limit under mismatch and cheaper benches
     - 123.6 against 141.9 transient CPU-minutes and 20 min 54 s against 22 min 44 s of wall time, commit e9c7e12 against fe0b063, clean clones on the same idle machine one after the other (the CI-time notes)
   * - Q6
     - clk_p held low past the other side's limit, then stopped high: 4.27 V at ff_hot.
     - high
     - A skip latch keeps that pulse's switch open.
     - make clock-stops; three fclkhi rows
     - at most 2.91 V (commit 27d0d6b)
   * - Q7
     - Datasheet: pa rows held at 85 mV, every 90 or 180 degree step under 3.2 V.
     - medium
     - Clock input narrowed to the runs made.
     - pa at 85 mV; rising-crossing step
     - 8.24 dBm; 3.17 V (commit 7ce0475, 27d0d6b)
   * - Q8
     - A clock dropout under the monitor's trip, then going on: 3.95 V at ff, -20 C.
     - high
     - The skip decides before the driver moves; a skip while sending stops the burst.
     - make clock-stops; three fdropout rows
     - at most 3.19 V (commit 01a3dab)
