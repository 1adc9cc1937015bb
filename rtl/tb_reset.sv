`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 20.0;

  // running, stopped high, stopped low
  logic [2:0]       clocks = 3'b010;
  logic             stopped = 1'b1;
  logic             en = 1'b0;
  logic             cal_req = 1'b0;
  logic             cmp = 1'b0;
  int               stopped_edges = 0;
  int               unknown = 0;

  // trim, done, pos, neg, negfix, cmp_clk of each instance
  wire  [2:0][15:0] outputs;

  for (genvar index = 0; index < 3; index++) begin : instances
    tia_cal dut (
        .clk(clocks[index]),
        .en,
        .cal_req,
        .cmp,
        .trim(outputs[index][15:11]),
        .done(outputs[index][10]),
        .pos(outputs[index][9:6]),
        .neg(outputs[index][5:2]),
        .negfix(outputs[index][1]),
        .cmp_clk(outputs[index][0])
    );
  end

  always #(PERIOD / 2) clocks = stopped ? clocks ^ 3'b100 : ~clocks;

  always @(clocks[1:0]) if (stopped) stopped_edges++;

  function automatic int unknown_bits(input logic [15:0] outputs);
    unknown_bits = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
    if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits++;
  endfunction

  task automatic tally(input string name, input logic [15:0] outputs, input string when);
    int count;
    count = unknown_bits(outputs);
    unknown += count;
    if (count > 0) $display("UNKNOWN %s, %s: %0d bits (%b)", name, when, count, outputs);
  endtask

  task automatic tally_all(input string when);
    tally("clock stopped low", outputs[0], when);
    tally("clock stopped high", outputs[1], when);
    tally("clock running", outputs[2], when);
  endtask

  initial begin
    #5;
    $display("before the request, undefined by the protocol: %0d, %0d and %0d bits unknown", unknown_bits(outputs[0]),
             unknown_bits(outputs[1]), unknown_bits(outputs[2]));

    #2 cal_req = 1'b1;
    #5 tally_all("during the request");
    #5 cal_req = 1'b0;
    #5 tally_all("after the request");
    #480 tally_all("500 ns from power-up");

    // the test is void if a stopped clock moved before here
    if (stopped_edges != 0) begin
      $display("a stopped clock moved %0d times, so the reset test is void", stopped_edges);
      $finish;
    end

    stopped = 1'b0;
    #500 tally_all("with the clocks started");

    en = 1'b1;
    #1500 tally_all("after a search");
    if (outputs[0][10] !== 1'b1 || outputs[1][10] !== 1'b1 || outputs[2][10] !== 1'b1)
      $display("a search did not finish, so the reset test is void");
    else $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
