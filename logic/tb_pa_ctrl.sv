`timescale 1ns / 1ps

module tb_pa_ctrl;

  localparam real HALF = 1.24;
  localparam int RING_CYCLES = 24;
  localparam int WAKE_EDGES = 6;  // two synchroniser flops and four wake counts
  localparam int GAP_EDGES = 2 + RING_CYCLES;
  localparam int SETTLE_CYCLES = 24;
  localparam int HOLD_CYCLES = 8;
  localparam int RESTART_EDGES = 2 + SETTLE_CYCLES + 4;  // synchroniser, settle, then the wake counts

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n;
  logic       en;
  logic       rx_ok;
  logic       lost_p = 1'b0;
  logic       lost_n = 1'b0;
  logic [1:0] tm;

  wire drv_en_p, drv_en_n, drv_on, det_en, sel_det, sel_rep, ready;

  pa_ctrl #(.RING_CYCLES(RING_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)) dut (
      .clk, .rst_n, .en, .rx_ok, .lost_p, .lost_n, .tm,
      .drv_en_p, .drv_en_n, .drv_on, .det_en, .sel_det, .sel_rep, .ready
  );

  always #(HALF) if (clk_run) clk = ~clk;

  // BOOKKEEPING
  int      failures = 0;
  int      checks = 0;
  int      rises = 0;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime enn_rise = -1.0;
  int      on_rises = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  always @(posedge clk) begin
    rises++;
    last_rise = $realtime;
  end

  always @(negedge clk) last_fall = $realtime;

  // EDGE MONITORS
  always @(posedge drv_en_p) begin
    check($realtime == last_fall, "drv_en_p rises away from a falling clock edge");
    check(rst_n && rx_ok, "drv_en_p rises in reset");
  end

  always @(posedge drv_en_n) begin
    check($realtime == last_rise, "drv_en_n rises away from a rising clock edge");
    check(drv_en_p, "drv_en_n rises before drv_en_p");
    enn_rise = $realtime;
  end

  always @(posedge drv_on) begin
    check(drv_en_p && drv_en_n, "drv_on rises before both drv_en");
    check($realtime - enn_rise > HALF - 0.01 && $realtime - enn_rise < HALF + 0.01,
          "drv_on not one edge after drv_en_n");
    on_rises = rises;
  end

  always @(posedge ready) begin
    check(en && rst_n && rx_ok, "ready rises with en low or in reset");
    check(drv_on, "ready rises before drv_on");
  end

  // HELPERS
  task automatic expect_idle(input string where);
    check({drv_en_p, drv_en_n, drv_on, det_en, sel_det, sel_rep, ready} == 7'b0,
          {"outputs not all low: ", where});
  endtask

  task automatic expect_drive(input string where);
    check(drv_en_p && drv_en_n && drv_on, {"drivers not all on: ", where});
  endtask

  // Rising clock edges from now until an output rises, or -1 after limit edges
  typedef enum {P, N, ON, READY} output_t;

  function automatic logic level(input output_t which);
    case (which)
      P:       return drv_en_p;
      N:       return drv_en_n;
      ON:      return drv_on;
      default: return ready;
    endcase
  endfunction

  task automatic edges_until(input output_t which, input int limit, output int edges);
    int start;
    start = rises;
    edges = -1;
    while (!level(which) && rises - start <= limit)
      @(posedge clk or posedge drv_en_p or posedge drv_en_n or posedge drv_on or posedge ready);
    if (level(which)) edges = rises - start;
  endtask

  task automatic wake(input realtime phase, input string where);
    int edges;
    @(posedge clk);
    #(phase);
    rx_ok = 1'b1;
    edges_until(P, 20, edges);
    check(edges == WAKE_EDGES, $sformatf("%s: drv_en_p after %0d rising edges, not %0d", where, edges, WAKE_EDGES));
    edges_until(N, 4, edges);
    check(edges == 1, $sformatf("%s: drv_en_n %0d edges after drv_en_p", where, edges));
    edges_until(ON, 4, edges);
    check(edges == 0, $sformatf("%s: drv_on not in the same period as drv_en_n", where));
    edges_until(READY, 40, edges);
    check(edges == RING_CYCLES, $sformatf("%s: ready after %0d edges, not %0d", where, edges, RING_CYCLES));
  endtask

  // Drop en for gap ns at some phase, then count edges from its return to ready
  task automatic en_gap(input realtime phase, input realtime gap);
    int edges;
    @(posedge clk);
    #(phase);
    check(ready, "ready low before an en gap");
    en = 1'b0;
    #0.1;
    check(!ready, $sformatf("ready still high 0.1 ns after en fell (gap %0.2f ns)", gap));
    #(gap - 0.1);
    expect_drive($sformatf("during an en gap of %0.2f ns", gap));
    check(!ready, "ready high during an en gap");
    en = 1'b1;
    edges_until(READY, 40, edges);
    check(edges == GAP_EDGES, $sformatf("ready %0d edges after a %0.2f ns gap, not %0d", edges, gap, GAP_EDGES));
    expect_drive("after an en gap");
  endtask

  task automatic stop(input realtime phase);
    @(posedge clk);
    #(phase);
    rx_ok = 1'b0;
    #0.1;
    expect_idle("0.1 ns after rx_ok fell");
    repeat (3) @(posedge clk);
    expect_idle("three edges after rx_ok fell");
  endtask

  // The clock stops at some phase, the monitor raises both sides' lost, and the clock comes back
  // after gap periods: drv_on, ready and both enables must fall with no clock, and the wake must
  // rerun only after the settling count.
  task automatic clock_loss(input realtime phase, input int gap);
    int edges;
    @(posedge clk);
    #(phase);
    check(ready, "ready low before a clock loss");
    clk_run = 1'b0;
    #4.5;
    lost_p = 1'b1;
    lost_n = 1'b1;
    #0.1;
    expect_idle("0.1 ns after both sides were lost");
    #(gap * 2 * HALF);
    lost_p = 1'b0;
    lost_n = 1'b0;
    clk_run = 1'b1;
    repeat (2) @(posedge clk);
    #0.1;
    expect_idle("two edges after the clock came back");
    edges_until(P, RESTART_EDGES + 10, edges);
    check(edges == RESTART_EDGES - 2, $sformatf("restart: drv_en_p %0d edges after the clock came back, not %0d",
                                             edges + 2, RESTART_EDGES));
    edges_until(N, 4, edges);
    check(edges == 1, $sformatf("restart: drv_en_n %0d edges after drv_en_p", edges));
    edges_until(READY, 40, edges);
    check(edges == RING_CYCLES, $sformatf("restart: ready after %0d edges, not %0d", edges, RING_CYCLES));
  endtask

  task automatic set_mode(input logic [1:0] mode, input logic det, input logic sdet, input logic srep);
    tm = mode;
    repeat (4) @(posedge clk);
    #0.1;
    check({det_en, sel_det, sel_rep} == {det, sdet, srep},
          $sformatf("tm %b decodes to %b%b%b", mode, det_en, sel_det, sel_rep));
  endtask

  // Force an unused code, then see the drivers drop and the wake rerun
  task unused_state(input logic [2:0] code);
    int edges;
    @(negedge clk);
    #0.3;
    force dut.state = code;
    #0.1;
    release dut.state;
    repeat (2) @(posedge clk);
    #0.1;
    check(!drv_en_p && !drv_en_n && !drv_on && !ready, $sformatf("state %0d not decoded to idle", code));
    edges_until(P, 20, edges);
    check(edges > 0 && edges <= WAKE_EDGES, $sformatf("state %0d: drivers back after %0d edges", code, edges));
    edges_until(READY, 40, edges);
    check(edges > 0 && edges <= RING_CYCLES + 2, $sformatf("state %0d: ready back after %0d edges", code, edges));
  endtask

  task unused_count(input logic [4:0] count);
    int edges;
    @(negedge clk);
    force dut.ring_count = count;
    #0.1;
    release dut.ring_count;
    @(posedge clk);
    #0.1;
    check(dut.ring_count == 0 && !ready, $sformatf("ring count %0d not cleared", count));
    edges_until(READY, 40, edges);
    check(edges == RING_CYCLES, $sformatf("ring count %0d: ready after %0d edges", count, edges));
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    rx_ok = 1'b0;
    tm = 2'b00;
    #0.5;
    expect_idle("in reset at start");

    // Wake at several clock phases
    rst_n = 1'b1;
    en = 1'b1;
    #7;
    expect_idle("rx_ok low");
    wake(0.2, "wake near the rising edge");
    expect_drive("after wake");
    stop(0.7);
    wake(1.5, "wake in the low phase");
    stop(2.3);
    wake(2.4, "wake just before a rising edge");

    // En gaps: shorter than a clock, a few clocks, and long
    en_gap(0.2, 0.3);
    en_gap(1.7, 5.0);
    en_gap(0.9, 40.0);

    // En low through a wake: the drivers come up, ready waits for en
    stop(1.0);
    en = 1'b0;
    rx_ok = 1'b1;
    repeat (WAKE_EDGES + 4) @(posedge clk);
    #0.1;
    expect_drive("wake with en low");
    check(!ready, "ready with en low after a wake");
    en = 1'b1;
    begin
      int edges;
      edges_until(READY, 40, edges);
      check(edges == GAP_EDGES, $sformatf("ready %0d edges after en rose, not %0d", edges, GAP_EDGES));
    end

    // Power-on reset pin while running
    @(posedge clk);
    #0.4;
    rst_n = 1'b0;
    #0.1;
    expect_idle("0.1 ns after rst_n fell");
    repeat (5) @(posedge clk);
    expect_idle("rst_n held low");
    #0.3;
    rst_n = 1'b1;
    begin
      int edges;
      edges_until(P, 20, edges);
      check(edges == WAKE_EDGES, $sformatf("after rst_n: drv_en_p after %0d edges", edges));
      edges_until(READY, 40, edges);
      check(edges > 0, "after rst_n: no ready");
    end

    // Test modes
    set_mode(2'b01, 1'b1, 1'b1, 1'b0);
    set_mode(2'b10, 1'b1, 1'b0, 1'b1);
    set_mode(2'b11, 1'b1, 1'b0, 1'b0);
    set_mode(2'b00, 1'b0, 1'b0, 1'b0);
    set_mode(2'b10, 1'b1, 1'b0, 1'b1);
    rst_n = 1'b0;
    #0.1;
    expect_idle("test mode in reset");
    repeat (3) @(posedge clk);
    #0.3;
    rst_n = 1'b1;
    repeat (WAKE_EDGES + 2) @(posedge clk);
    check(sel_rep && det_en && !sel_det, "test mode after reset");
    set_mode(2'b00, 1'b0, 1'b0, 1'b0);
    begin
      int edges;
      edges_until(READY, 40, edges);
    end

    // Clock lost while sending and back after short and long gaps
    clock_loss(0.3, 5);
    clock_loss(1.5, 40);

    // One side lost while the other runs: that side's enable falls at once, the other's is held
    // through the soft stop and falls HOLD_CYCLES edges after the monitor lets go
    @(posedge clk);
    #0.6;
    lost_n = 1'b1;
    #0.1;
    check(!drv_en_n && !drv_on && !ready, "drv_en_n, drv_on or ready high 0.1 ns after side n was lost");
    repeat (12) @(posedge clk);
    #0.1;
    check(drv_en_p, "drv_en_p fell while side n was lost");
    lost_n = 1'b0;
    begin
      int held;
      held = 0;
      while (drv_en_p && held < 40) begin
        @(posedge clk);
        held++;
      end
      check(held >= 2 + HOLD_CYCLES, $sformatf("drv_en_p fell %0d edges after side n came back", held));
      check(!drv_en_n, "drv_en_n back before the wake reran");
    end
    begin
      int edges;
      edges_until(READY, SETTLE_CYCLES + RING_CYCLES + 20, edges);
      check(edges > 0, "no ready after side n came back");
    end

    // A loss shorter than the synchroniser: lost pulses while the clock runs
    @(posedge clk);
    #0.6;
    lost_p = 1'b1;
    #0.3;
    lost_p = 1'b0;
    #0.1;
    check(!drv_on && !ready, "drv_on or ready high after a short lost pulse");
    begin
      int edges;
      edges_until(READY, RESTART_EDGES + RING_CYCLES + 10, edges);
      check(edges > 0, "no ready after a short lost pulse");
    end

    // Reset during a stop: the clock comes back into a fresh wake with no settling count
    @(posedge clk);
    #0.5;
    clk_run = 1'b0;
    #4.5;
    lost_p = 1'b1;
    lost_n = 1'b1;
    #3;
    rst_n = 1'b0;
    #0.1;
    expect_idle("rst_n fell during a clock loss");
    #10;
    lost_p = 1'b0;
    lost_n = 1'b0;
    clk_run = 1'b1;
    #0.3;
    rst_n = 1'b1;
    begin
      int edges;
      edges_until(P, 20, edges);
      check(edges == WAKE_EDGES, $sformatf("after rst_n in a stop: drv_en_p after %0d edges, not %0d", edges, WAKE_EDGES));
      edges_until(READY, 40, edges);
      check(edges > 0, "after rst_n in a stop: no ready");
    end

    // Unused states
    unused_state(3'd6);
    unused_state(3'd7);
    unused_count(5'd24);
    unused_count(5'd31);

    // Clock stopped with rx_ok falling: the stop needs no clock
    @(negedge clk);
    clk_run = 1'b0;
    #3;
    rx_ok = 1'b0;
    #0.1;
    expect_idle("rx_ok fell with the clock stopped");
    clk_run = 1'b1;
    #10;

    if (checks < 50) begin
      failures++;
      $display("FAIL only %0d checks ran", checks);
    end
    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL time-out");
    $display("RESULT checks %0d failures %0d", checks, failures + 1);
    $finish;
  end

endmodule
