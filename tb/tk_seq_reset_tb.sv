// ------------------------------------------------------------------------------
// tk_seq_reset_tb.sv   Unknown outputs of the sequencer under reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module tk_seq_reset_tb;

  logic         clk     = 1'b0;
  logic         rst_n   = 1'b1;
  logic         start   = 1'b0;
  logic [1:0]   mode    = 2'd0;
  logic         lock    = 1'b0;
  logic [3:0]   raw_row = 4'd0;
  logic [255:0] mask_i  = '0;
  logic [3:0]   q       = 4'd0;
  logic         rdy     = 1'b0;
  logic [255:0] key_o, mask_o;
  logic         ready, busy, err;
  logic [3:0]   row;
  logic         p1, pre_n, wle, sae;
  logic [1:0]   col;
  logic         col_en;

  tk_seq dut (.*);

  // every output bit, 526 in all
  wire [525:0] outputs = {key_o, mask_o, ready, busy, err, row, p1, pre_n, wle, col, col_en, sae};

  function automatic int unknowns(input logic [525:0] value);
    int n;
    n = 0;
    for (int i = 0; i < 526; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        n++;
    return n;
  endfunction

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // rst_n falls with no clock edge yet, so only the asynchronous reset can
  // clear the flops; the count is taken again after clock edges under reset.
  initial begin
    int after_fall, after_clocks;

    #5 rst_n = 1'b0;
    #1 after_fall = unknowns(outputs);

    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    after_clocks = unknowns(outputs);

    $display("unknown after rst_n fell %0d", after_fall);
    $display("unknown after clocks %0d", after_clocks);
    $display("output bits %0d", $bits(outputs));
    $display("unknown_outputs = %0d", after_fall + after_clocks);
    $display("reset test complete");
    $finish;
  end

endmodule
