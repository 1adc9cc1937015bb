`timescale 1ns / 1ps

module tb_tia_cal;

  localparam real PERIOD = 20.0;
  localparam real STEP_MV = 4.4;

  logic       clk = 1'b1;
  logic       clock_running = 1'b0;
  logic       en = 1'b0;
  logic       cal_req = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] trim;
  logic       done;
  logic [3:0] pos;
  logic [3:0] neg;
  logic       negfix;
  logic       cmp_clk;

  real        offset_mv = 0.0;
  integer     failures = 0;
  integer     sar_edges = 0;
  realtime    enable_time;

  tia_cal dut (
      .clk,
      .en,
      .cal_req,
      .cmp,
      .trim,
      .done,
      .pos,
      .neg,
      .negfix,
      .cmp_clk
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  always @(posedge dut.sar_clk) sar_edges = sar_edges + 1;

  // comparator model: vo above vrep by the offset less the trim, held low in power-down
  function automatic real residual_mv(input logic [4:0] code);
    return offset_mv - (real'(code) - 16.0) * STEP_MV;
  endfunction

  always @(posedge cmp_clk) cmp <= #3 (residual_mv(trim) > 0.0);

  always @(negedge en) cmp <= #1 1'b0;

  function automatic logic [4:0] expected_code(input real offset);
    integer c;
    expected_code = 5'd0;
    for (c = 0; c < 32; c = c + 1) if (offset - (real'(c) - 16.0) * STEP_MV > 0.0) expected_code = c[4:0];
  endfunction

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL at %0.1f ns: %s (trim %b done %b pos %b neg %b negfix %b cmp_clk %b)", $realtime, what, trim, done, pos, neg, negfix, cmp_clk);
    end
  endtask

  task automatic check_known(input string what);
    check((^{trim, done, pos, neg, negfix, cmp_clk}) !== 1'bx, {what, ": an output is unknown"});
  endtask

  task automatic check_decode;
    if (trim >= 16) check(pos == trim - 16 && neg == 0 && negfix == 0, "decode above mid-code");
    else check(pos == 0 && neg == 15 - trim && negfix == 1, "decode below mid-code");
  endtask

  task automatic request;
    #(PERIOD * 0.3) cal_req = 1'b1;
    #(PERIOD * 0.5) cal_req = 1'b0;
  endtask

  task automatic wait_done(input integer cycles, output logic finished);
    integer n;
    finished = 1'b0;
    for (n = 0; n < cycles && !finished; n = n + 1) begin
      @(posedge clk);
      if (done) finished = 1'b1;
    end
  endtask

  task automatic search_to(input real offset);
    logic finished;
    offset_mv = offset;
    request();
    wait_done(60, finished);
    check(finished, $sformatf("search with offset %0.1f mV finishes", offset));
    check(trim == expected_code(offset), $sformatf("offset %0.1f mV gives code %0d, expected %0d", offset, trim,
                                                    expected_code(offset)));
    check_decode();
    check_known("after a search");
  endtask

  // en drop just before the edge that ends the given state
  task automatic late_drop(input logic [1:0] state, input real low_ns);
    logic    finished;
    realtime rise;
    offset_mv = 9.0;
    request();
    wait (dut.state == state && dut.index == 3'd0);
    @(negedge clk);
    #(PERIOD / 2 - 2.0) en = 1'b0;
    @(posedge clk);
    #1 check(!done, $sformatf("en drop before the edge ending state %0d withholds done", state));
    #(low_ns - 3.0) en = 1'b1;
    rise = $realtime;
    wait_done(60, finished);
    check(finished, "aborted search restarts and finishes");
    check($realtime - rise >= 26 * PERIOD, "restarted search waits the full settling time");
    check(trim == expected_code(offset_mv), "restarted search reaches the expected code");
  endtask

  initial begin
    logic   finished;
    integer edges;

    // reset with the clock stopped
    #7 cal_req = 1'b1;
    #5 check_known("reset with the clock stopped");
    check(trim == 16 && !done && !cmp_clk, "reset sets mid-code and clears done");
    check_decode();
    #5 cal_req = 1'b0;
    #20 check_known("after reset with the clock stopped");

    // request while disabled
    clock_running = 1'b1;
    offset_mv = -23.0;
    repeat (5) @(posedge clk);
    request();
    repeat (40) @(posedge clk);
    check(!done && trim == 16, "no search while disabled");
    #(PERIOD * 0.4) en = 1'b1;
    enable_time = $realtime;
    wait_done(60, finished);
    check(finished, "request made while disabled finishes after enable");
    check(trim == expected_code(offset_mv), "request made while disabled reaches the expected code");
    $display("done %0.0f ns after enable", $realtime - enable_time);

    // normal searches
    search_to(40.0);
    search_to(-40.0);
    search_to(80.0);
    search_to(-80.0);
    search_to(1.0);
    search_to(-1.0);
    search_to(13.0);

    // code held through power-down, registers not clocked
    repeat (3) @(posedge clk);
    edges = sar_edges;
    en = 1'b0;
    repeat (30) @(posedge clk);
    en = 1'b1;
    repeat (30) @(posedge clk);
    check(trim == expected_code(13.0) && done, "code and done held through power-down");
    check(sar_edges == edges, "registers unclocked with no request pending");

    // en falling in the last two cycles of a search
    late_drop(2'd2, 30.0);
    late_drop(2'd3, 30.0);

    // en low for less than a clock period
    late_drop(2'd2, 10.0);
    late_drop(2'd3, 10.0);
    offset_mv = -31.0;
    request();
    repeat (24) @(posedge clk);
    #3 en = 1'b0;
    #10 en = 1'b1;
    enable_time = $realtime;
    wait_done(60, finished);
    check(finished && $realtime - enable_time >= 26 * PERIOD, "short drop mid-search restarts the full wait");
    check(trim == expected_code(offset_mv), "short drop mid-search reaches the expected code");

    // request during a search
    offset_mv = 50.0;
    request();
    repeat (25) @(posedge clk);
    offset_mv = -50.0;
    request();
    wait_done(60, finished);
    check(finished && trim == expected_code(offset_mv), "second request restarts the search");

    check_known("at the end");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000 $display("failures = %0d", failures + 1);
    $display("smoke run timed out");
    $finish;
  end

endmodule
