`timescale 1ns / 1ps

module ring (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] sel
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sel <= 4'b0001;
    else        sel <= {sel[2:0], sel[3]};

endmodule
