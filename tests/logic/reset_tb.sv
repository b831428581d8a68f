`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] sel;
  int         unknowns = 0;
  int         checked = 0;

  ring dut (.clk(clk), .rst_n(rst_n), .sel(sel));

  always #2.5 clk = ~clk;

  task automatic count_unknowns();
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      checked++;
      if (sel[bit_index] !== 1'b0 && sel[bit_index] !== 1'b1) begin
        unknowns++;
        $display("sel[%0d] is %b at %0t", bit_index, sel[bit_index], $time);
      end
    end
  endtask

  initial begin
    // unknown state, whatever the flops start from, kept through three clocked edges
    force dut.sel = 4'bxxxx;
    #1;
    release dut.sel;
    repeat (3) @(posedge clk);
    #1;

    // asynchronous assertion away from any clock edge
    rst_n = 1'b0;
    #0.5;
    count_unknowns();
    repeat (2) begin
      @(posedge clk);
      #1;
      count_unknowns();
    end

    // release between edges, then every sample for eight periods
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1;
      count_unknowns();
      @(negedge clk);
      count_unknowns();
    end

    $display("checked_bits = %0d", checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
