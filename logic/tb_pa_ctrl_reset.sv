`timescale 1ns / 1ps

module tb_pa_ctrl_reset;

  localparam real HALF = 1.24;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       rx_ok;
  logic       lost_p;
  logic       lost_n;
  logic [1:0] tm;
  logic       sampling = 1'b0;

  wire [6:0] outputs;

  pa_ctrl dut (
      .clk, .rst_n, .en, .rx_ok, .lost_p, .lost_n, .tm,
      .drv_en_p(outputs[6]), .drv_en_n(outputs[5]), .drv_on(outputs[4]), .det_en(outputs[3]),
      .sel_det(outputs[2]), .sel_rep(outputs[1]), .ready(outputs[0])
  );

  always #(HALF) clk = ~clk;

  // SAMPLING
  // Every half period and at every output change, once reset has been asserted
  int samples = 0;
  int unknown = 0;

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %0.3f ns: output bit %0d is %b", $realtime, bit_index, outputs[bit_index]);
      end
  endtask

  always @(clk or outputs) if (sampling) #0.05 sample();

  // SEQUENCE
  initial begin
    // Power-up: every input and every flop unknown, clock running
    rst_n = 1'bx;
    en = 1'bx;
    rx_ok = 1'bx;
    lost_p = 1'bx;
    lost_n = 1'bx;
    tm = 2'bxx;
    repeat (4) @(posedge clk);

    // rst_n alone, with the other inputs still unknown
    #0.7;
    rst_n = 1'b0;
    #0.01;
    sampling = 1'b1;
    repeat (4) @(posedge clk);

    // Inputs settle; rx_ok alone holds the reset
    #0.3;
    en = 1'b0;
    lost_p = 1'b0;
    lost_n = 1'b0;
    tm = 2'b00;
    rx_ok = 1'b0;
    #0.5;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Burst with test modes and en gaps
    #0.9;
    en = 1'b1;
    #1.1;
    rx_ok = 1'b1;
    repeat (40) @(posedge clk);
    tm = 2'b01;
    repeat (8) @(posedge clk);
    #0.4;
    en = 1'b0;
    #3.0;
    en = 1'b1;
    tm = 2'b11;
    repeat (40) @(posedge clk);
    tm = 2'b10;
    #1.7;
    rx_ok = 1'b0;
    repeat (4) @(posedge clk);
    #0.6;
    rx_ok = 1'b1;
    repeat (20) @(posedge clk);
    #0.4;
    lost_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.8;
    lost_p = 1'b1;
    #1.1;
    lost_n = 1'b0;
    lost_p = 1'b0;
    repeat (60) @(posedge clk);
    #0.2;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #0.3;
    rst_n = 1'b1;
    repeat (40) @(posedge clk);

    sampling = 1'b0;
    if (samples < 100) begin
      $display("FAIL only %0d samples", samples);
      $display("RESULT samples %0d unknown -1", samples);
    end else begin
      $display("RESULT samples %0d unknown %0d", samples, unknown);
    end
    $finish;
  end

endmodule
