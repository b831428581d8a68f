`timescale 1ns / 1ps

module ring_bridge (
    input  logic [1:0] in,
    output logic [3:0] out
);

  ring core (.clk(in[0]), .rst_n(in[1]), .sel(out));

endmodule
