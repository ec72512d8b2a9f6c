// Burst sequencing and test-mode decode of the YAMTEP power amplifier.
`timescale 1ns / 1ps

module pa_ctrl #(
    parameter int RING_CYCLES = 24,   // vdrv ramp and ring-up, about 60 ns
    parameter int SETTLE_CYCLES = 24, // receivers' self-bias after a lost clock, about 60 ns
    parameter int HOLD_CYCLES = 8     // a running side's enable outlasts vdrv's soft stop
) (
    input  logic       clk,         // receiver p, 403 MHz
    input  logic       rst_n,
    input  logic       en,
    input  logic       rx_ok,
    input  logic       lost_p,      // clock monitor, asynchronous
    input  logic       lost_n,
    input  logic [1:0] tm,
    output logic       drv_en_p,
    output logic       drv_en_n,
    output logic       drv_on,
    output logic       det_en,
    output logic       sel_det,
    output logic       sel_rep,
    output logic       ready
);

  localparam int RING_BITS = $clog2(RING_CYCLES);
  localparam logic [RING_BITS-1:0] RING_LAST = RING_BITS'(RING_CYCLES - 1);
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES);
  localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_CYCLES - 1);

  // Wake states; codes 6 and 7 are unused and decode to IDLE
  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] WAKE1 = 3'd1;
  localparam logic [2:0] WAKE2 = 3'd2;
  localparam logic [2:0] WAKE3 = 3'd3;
  localparam logic [2:0] ARM   = 3'd4;
  localparam logic [2:0] DRIVE = 3'd5;

  // RESET SYNCHRONISER
  logic async_rst_n;
  logic run_n;

  assign async_rst_n = rst_n & rx_ok;

  clear_sync rst_sync (.clk, .clear_n(async_rst_n), .run_n);

  // LOST-CLOCK SYNCHRONISERS
  // A lost clock clears the wake state and drv_on at once, so vdrv soft-stops with no clock.
  // It also clears its own side's enable: that switch is already open through its on-time
  // limit or its low level, and must stay open when the clock comes back. A side whose clock
  // still runs keeps its enable until the soft stop is over.
  logic async_live_n;
  logic live_n;
  logic side_p_n;
  logic side_n_n;

  assign async_live_n = async_rst_n & ~lost_p & ~lost_n;

  clear_sync live_sync (.clk, .clear_n(async_live_n), .run_n(live_n));
  clear_sync side_p_sync (.clk, .clear_n(async_rst_n & ~lost_p), .run_n(side_p_n));
  clear_sync side_n_sync (.clk, .clear_n(async_rst_n & ~lost_n), .run_n(side_n_n));

  // EN SYNCHRONISER
  // en low clears it at once, so that ready drops within a gate delay and a
  // gap shorter than a clock still restarts the ring-up count.
  logic async_en_n;
  logic ring_run_n;

  assign async_en_n = en & async_live_n;

  clear_sync en_sync (.clk, .clear_n(async_en_n), .run_n(ring_run_n));

  // WAKE SEQUENCE
  // Kept in this encoding so that synthesis does not recode the unused states.
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0] state_next;

  logic restarting;

  always_comb
    case (state)
      IDLE:    state_next = restarting ? IDLE : WAKE1;
      WAKE1:   state_next = WAKE2;
      WAKE2:   state_next = WAKE3;
      WAKE3:   state_next = ARM;
      ARM:     state_next = drv_en_p ? DRIVE : ARM;
      DRIVE:   state_next = DRIVE;
      default: state_next = IDLE;
    endcase

  always_ff @(posedge clk or negedge live_n)
    if (!live_n) state <= IDLE;
    else state <= state_next;

  // RESTART AFTER A LOST CLOCK
  // The receivers' inputs relaxed while the clock was away, so their duty is skewed for
  // about Rf Cc after it returns: the wake waits SETTLE_CYCLES before it reruns.
  logic [SETTLE_BITS-1:0] settle_count;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      restarting   <= 1'b0;
      settle_count <= '0;
    end else if (!live_n) begin
      restarting   <= 1'b1;
      settle_count <= '0;
    end else if (restarting) begin
      if (settle_count == SETTLE_LAST) restarting <= 1'b0;
      else settle_count <= settle_count + 1'b1;
    end

  logic stopping;

  assign stopping = !live_n || (restarting && settle_count < SETTLE_BITS'(HOLD_CYCLES));

  // Side p is enabled in its own low phase, after a falling edge
  always_ff @(negedge clk or negedge side_p_n)
    if (!side_p_n) drv_en_p <= 1'b0;
    else drv_en_p <= (state == ARM) || (state == DRIVE) || (drv_en_p && stopping);

  // Side n in its low phase, after the next rising edge
  always_ff @(posedge clk or negedge side_n_n)
    if (!side_n_n) drv_en_n <= 1'b0;
    else drv_en_n <= (state_next == DRIVE) || (drv_en_n && stopping);

  always_ff @(negedge clk or negedge live_n)
    if (!live_n) drv_on <= 1'b0;
    else drv_on <= (state == DRIVE) && drv_en_p && drv_en_n;

  // RING-UP COUNT
  logic [RING_BITS-1:0] ring_count;

  always_ff @(posedge clk or negedge ring_run_n)
    if (!ring_run_n) begin
      ring_count <= '0;
      ready      <= 1'b0;
    end else if (!drv_on || ring_count > RING_LAST) begin
      ring_count <= '0;
      ready      <= 1'b0;
    end else begin
      ready <= (ring_count == RING_LAST);
      if (ring_count != RING_LAST) ring_count <= ring_count + 1'b1;
    end

  // TEST MODES
  logic [1:0] tm_meta;
  logic [1:0] tm_sync;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      det_en  <= 1'b0;
      sel_det <= 1'b0;
      sel_rep <= 1'b0;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
      det_en  <= (tm_sync != 2'b00);
      sel_det <= (tm_sync == 2'b01);
      sel_rep <= (tm_sync == 2'b10);
    end

endmodule
