// Reset test of the trim search

`timescale 1ns / 1ps

module reset_tb;

  localparam int CountWidth = 26;

  logic ref_clk = 1'b0;
  logic xtal_clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [CountWidth-1:0] target = 26'd8382518;

  logic [1:0] sel;
  logic [6:0] trim;
  logic busy;
  logic done;
  logic [CountWidth-1:0] count;
  logic count_valid;

  xo_trim dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .xtal_clk(xtal_clk),
    .start(start),
    .target(target),
    .sel(sel),
    .trim(trim),
    .busy(busy),
    .done(done),
    .count(count),
    .count_valid(count_valid)
  );

  // Run both clocks, 50 MHz and 25.018 MHz
  always #10 ref_clk = !ref_clk;
  always #19.985 xtal_clk = !xtal_clk;

  int unknown_outputs = 0;

  // Count the output bits that are x or z
  task automatic check_outputs(input string when);
    logic [CountWidth+12-1:0] outputs;
    int unknown;
    outputs = {sel, trim, busy, done, count, count_valid};
    unknown = 0;
    foreach (outputs[index]) begin
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
    end
    $display("%s: %0d of %0d output bits unknown (sel %b, trim %b, busy %b, done %b, count_valid %b)",
             when, unknown, $bits(outputs), sel, trim, busy, done, count_valid);
    unknown_outputs += unknown;
  endtask

  // Hold reset, release it and start a search, checking each time
  initial begin
    repeat (20) @(posedge ref_clk);
    #3 check_outputs("in reset");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #3 check_outputs("8 reference cycles after release");
    start = 1'b1;
    repeat (8) @(posedge ref_clk);
    #3 check_outputs("8 reference cycles after a start");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
