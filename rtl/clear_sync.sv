// Two-flop synchroniser for the release of an asynchronous clear.
`timescale 1ns / 1ps

module clear_sync (
    input  logic clk,
    input  logic clear_n,
    output logic run_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) stages <= 2'b00;
    else stages <= {stages[0], 1'b1};

  assign run_n = stages[1];

endmodule
