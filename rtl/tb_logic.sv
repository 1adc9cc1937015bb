`timescale 1ns / 1ps

module tb_logic;

  import tia_model_pkg::*;

  localparam real PERIOD = 20.0;
  localparam real DONE_LIMIT_NS = 1500.0;
  localparam int SWEEPS = 48;
  localparam int COMPARATOR_SIGMA_UV = 2000;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       cal_req = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       done;
  logic [3:0] pos;
  logic [3:0] neg;
  logic       negfix;
  logic       cmp_clk;

  int offset_uv = 0;
  int step_uv = 4400;
  int comparator_offset_uv = 0;
  int noise_uv = 300;
  int seed = 1;

  longint unsigned draws = seeded(7);
  string           case_name = "power-up";
  int              cases = 0;
  int              failures = 0;
  int              misses = 0;
  int              decisions = 0;
  realtime         enable_time = 0.0;
  realtime         compare_time = 0.0;
  realtime         start_time = 0.0;
  realtime         latest_done = 0.0;
  int              steps[3] = '{3000, 4400, 7000};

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

  tia_analog_model analog (
      .en,
      .cmp_clk,
      .trim,
      .offset_uv,
      .step_uv,
      .comparator_offset_uv,
      .noise_uv,
      .seed,
      .cmp
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      misses++;
      $display("FAIL %s: %s at %0.1f ns (trim %0d, done %b)", case_name, what, $realtime, trim, done);
    end
  endtask

  // monitors
  always @(posedge en) enable_time = $realtime;

  always @(posedge cmp_clk) begin
    decisions++;
    compare_time = $realtime;
    check(clk, "comparator clock rose without the clock");
    check(en, "comparator clocked while disabled");
    check($realtime - enable_time >= SETTLING_NS, "comparator clocked inside the settling window");
  end

  // a request resets the gate at once and may cut a pulse short, as the search restarts anyway
  always @(negedge cmp_clk)
    if (!cal_req)
      check($realtime - compare_time >= PERIOD / 2,
            $sformatf("comparator clock pulse of %0.2f ns", $realtime - compare_time));

  always @(trim) if (done === 1'b1 && cal_req === 1'b0) check(1'b0, "trim moved while done was high");

  // fixed-seed draws
  function automatic real draw();
    draws = xorshift(draws);
    return unit_interval(draws);
  endfunction

  function automatic int gaussian_uv(input int sigma_uv);
    real sum;
    sum = 0.0;
    repeat (4) sum = sum + 2.0 * draw() - 1.0;
    return int'(sum * NOISE_SCALE * real'(sigma_uv));
  endfunction

  // expected code
  // an ideal comparator ends on the largest code that leaves vo above vrep. With
  // the comparator's offset and noise bounded by E, every decision is right
  // wherever the residual is beyond E, so a correct search lands within
  // 1 + floor(E / step) codes of it.
  function automatic int ideal_code();
    ideal_code = 0;
    for (int code = 0; code < 32; code++) if (offset_uv - (code - 16) * step_uv > 0) ideal_code = code;
  endfunction

  function automatic int allowed_codes();
    int bound_uv;
    bound_uv = (comparator_offset_uv < 0 ? -comparator_offset_uv : comparator_offset_uv);
    bound_uv = bound_uv + int'(NOISE_BOUND * real'(noise_uv)) + 1;
    return 1 + bound_uv / step_uv;
  endfunction

  task automatic check_code;
    int ideal;
    int slack;
    int error;
    ideal = ideal_code();
    slack = allowed_codes();
    error = int'(trim) - ideal;
    check(error <= slack && error >= -slack, $sformatf("code %0d against ideal %0d, %0d allowed either side", trim,
                                                        ideal, slack));
    if (trim >= 16) check({1'b0, pos} == trim - 5'd16 && neg == 0 && negfix == 1'b0, "decode above mid-code");
    else check(pos == 0 && {1'b0, neg} == 5'd15 - trim && negfix == 1'b1, "decode below mid-code");
  endtask

  // Icarus gets $isunknown of a concatenation wrong, so the outputs are gathered first
  task automatic check_known(input string when);
    logic [15:0] outputs;
    outputs = {trim, done, pos, neg, negfix, cmp_clk};
    check(!$isunknown(outputs), $sformatf("an output is unknown %s (%b)", when, outputs));
  endtask

  // case framing
  task automatic begin_case(input string name, input int offset, input int step);
    case_name = name;
    misses = 0;
    cases++;
    offset_uv = offset;
    step_uv = step;
    comparator_offset_uv = gaussian_uv(COMPARATOR_SIGMA_UV);
    seed = cases;
    align();
  endtask

  task automatic end_case;
    $display("case %0d ends on code %0d at %0.0f ns", cases, trim, $realtime);
    check_known("at the end of the case");
    if (misses > 0) failures++;
  endtask

  // stimulus
  task automatic align;
    if (clock_running) @(posedge clk);
    #3;
  endtask

  task automatic mark_start;
    start_time = $realtime;
    decisions = 0;
  endtask

  task automatic enable;
    en = 1'b1;
    mark_start();
  endtask

  task automatic request;
    cal_req = 1'b1;
    #(PERIOD / 2) cal_req = 1'b0;
    mark_start();
  endtask

  task automatic stop_clock(input logic level);
    if (clk !== level) @(clk);
    clock_running = 1'b0;
  endtask

  task automatic start_clock;
    clock_running = 1'b1;
  endtask

  task automatic start_search;
    request();
    enable();
  endtask

  task automatic wait_done(input bit timed);
    realtime latency;
    while (done !== 1'b1 && $realtime < start_time + DONE_LIMIT_NS + 1000.0) #1;
    latency = $realtime - start_time;
    check(done, "done never rose");
    if (done === 1'b1 && timed) begin
      check(latency <= DONE_LIMIT_NS, $sformatf("done %0.0f ns after the start", latency));
      check(decisions == 5, $sformatf("%0d comparator decisions in the search", decisions));
      if (latency > latest_done) latest_done = latency;
    end
  endtask

  task automatic hold_code(input real length_ns, input string when);
    logic [4:0] kept;
    kept = trim;
    decisions = 0;
    repeat (int'(length_ns / 10.0)) begin
      #10;
      if (trim !== kept || done !== 1'b1) begin
        check(1'b0, {"code or done lost ", when});
        break;
      end
    end
    check(decisions == 0, {"comparator clocked ", when});
  endtask

  task automatic finish(input bit timed);
    wait_done(timed);
    check_code();
    end_case();
  endtask

  task automatic resume_clock(input real stopped_ns);
    #(stopped_ns);
    check(decisions == 0 && !done, "search moved with the clock stopped");
    check_known("with the clock stopped");
    start_clock();
  endtask

  // cases
  task automatic search(input string name, input int offset, input int step, input bit request_first);
    begin_case(name, offset, step);
    en = 1'b0;
    #100;
    if (request_first) begin
      request();
      #200 enable();
    end else begin
      enable();
      #400 request();
    end
    finish(1);
  endtask

  // en falls lead_ns ahead of the clock edge that comes a given number of edges
  // after the comparator clock of the given decision
  task automatic drop(input string name, input int decision, input int edges, input real lead_ns, input real low_ns);
    begin_case(name, 9000, 4400);
    start_search();
    wait (decisions >= decision);
    repeat (edges) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 2 - lead_ns) en = 1'b0;
    #(lead_ns + 0.5) check(!done, "done rose after en fell");
    #(low_ns - lead_ns - 0.5) enable();
    finish(1);
  endtask

  task automatic drop_after_done(input string name, input real lag_ns, input real low_ns);
    begin_case(name, -21000, 4400);
    start_search();
    wait (decisions >= 5);
    repeat (2) @(posedge clk);
    #(lag_ns) check(done, "done did not rise on its edge");
    en = 1'b0;
    #(low_ns) en = 1'b1;
    hold_code(1000.0, "after en fell behind done");
    check_code();
    end_case();
  endtask

  task automatic drop_while_settling(input string name, input real low_ns);
    begin_case(name, 27000, 4400);
    start_search();
    #150 en = 1'b0;
    #(low_ns) enable();
    finish(1);
  endtask

  task automatic request_while_disabled(input string name, input bit stopped);
    begin_case(name, -47000, 5200);
    en = 1'b0;
    #100;
    if (stopped) stop_clock(1'b1);
    request();
    #5 check(trim == 16 && !done, "request while disabled does not reset the code");
    #1000;
    check(trim == 16 && !done && decisions == 0, "search ran while disabled");
    if (stopped) begin
      start_clock();
      #100;
    end
    enable();
    finish(1);
  endtask

  task automatic request_twice_while_disabled(input string name);
    begin_case(name, 61000, 4400);
    en = 1'b0;
    #100 request();
    #500 request();
    #500 enable();
    finish(1);
  endtask

  task automatic request_during_search(input string name);
    begin_case(name, -13000, 3400);
    start_search();
    wait (decisions >= 2);
    #7 request();
    finish(1);
  endtask

  task automatic clock_stop_in_search(input string name, input logic level, input int decision);
    begin_case(name, 33000, 6100);
    start_search();
    wait (decisions >= decision);
    stop_clock(level);
    decisions = 0;
    resume_clock(2000.0);
    start_time = $realtime;
    wait_done(0);
    check(decisions == 5 - decision, $sformatf("%0d decisions after the clock resumed", decisions));
    check_code();
    end_case();
  endtask

  task automatic clock_stop_while_settling(input string name, input logic level);
    begin_case(name, -7000, 3000);
    start_search();
    #120 stop_clock(level);
    resume_clock(1000.0);
    mark_start();
    finish(1);
  endtask

  task automatic enable_with_clock_stopped(input string name);
    begin_case(name, 52000, 3900);
    en = 1'b0;
    request();
    #100 stop_clock(1'b0);
    #100 en = 1'b1;
    resume_clock(1000.0);
    mark_start();
    finish(1);
  endtask

  task automatic held_through_power_down(input string name, input bit stopped, input logic level);
    begin_case(name, 19000, 4700);
    start_search();
    wait_done(1);
    align();
    en = 1'b0;
    if (stopped) stop_clock(level);
    hold_code(5000.0, "in power-down");
    check_known("in power-down");
    if (stopped) start_clock();
    en = 1'b1;
    hold_code(2000.0, "after power-down");
    check_code();
    end_case();
  endtask

  initial begin
    int step;
    int offset;

    // power-up request
    #3 request();

    // offsets across the trim span and beyond
    for (int sweep = 0; sweep < SWEEPS; sweep++) begin
      step = 3000 + int'(4000.0 * draw());
      offset = int'((37.0 * draw() - 19.0) * real'(step));
      search($sformatf("sweep %0d (offset %0.1f mV, step %0.1f mV)", sweep, offset / 1000.0, step / 1000.0), offset,
             step, sweep[0]);
    end

    foreach (steps[index]) begin
      step = steps[index];
      search($sformatf("low end, step %0d uV", step), -16 * step - 400, step, 1);
      search($sformatf("high end, step %0d uV", step), 15 * step + 400, step, 0);
      search($sformatf("below the span, step %0d uV", step), -250000, step, 1);
      search($sformatf("above the span, step %0d uV", step), 250000, step, 0);
      search($sformatf("balanced, step %0d uV", step), 0, step, 1);
    end

    // en drops
    drop("en low 8 ns in the search", 2, 0, 5.0, 8.0);
    drop("en low 15 ns in the search", 2, 0, 5.0, 15.0);
    drop("en low 300 ns in the search", 3, 0, 5.0, 300.0);
    drop("en low 8 ns before the last decision", 5, 0, 2.0, 8.0);
    drop("en low 300 ns before the last decision", 5, 0, 2.0, 300.0);
    drop("en low 8 ns before the done edge", 5, 1, 2.0, 8.0);
    drop("en low 300 ns before the done edge", 5, 1, 2.0, 300.0);
    drop("en low 8 ns from 0.5 ns before the done edge", 5, 1, 0.5, 8.0);
    drop_after_done("en low 8 ns from 0.5 ns after the done edge", 0.5, 8.0);
    drop_after_done("en low 300 ns from 2 ns after the done edge", 2.0, 300.0);
    drop_while_settling("en low 8 ns in the settling wait", 8.0);
    drop_while_settling("en low 15 ns in the settling wait", 15.0);

    // requests
    request_while_disabled("request while disabled", 1'b0);
    request_while_disabled("request while disabled, clock stopped", 1'b1);
    request_twice_while_disabled("two requests while disabled");
    request_during_search("request during a search");

    // clock stopped
    clock_stop_in_search("clock stopped high in a decision", 1'b1, 3);
    clock_stop_in_search("clock stopped low in a decision", 1'b0, 3);
    clock_stop_while_settling("clock stopped low in the settling wait", 1'b0);
    clock_stop_while_settling("clock stopped high in the settling wait", 1'b1);
    enable_with_clock_stopped("enable with the clock stopped");

    // code held
    held_through_power_down("code held through power-down", 1'b0, 1'b0);
    held_through_power_down("code held through power-down, clock stopped low", 1'b1, 1'b0);
    held_through_power_down("code held through power-down, clock stopped high", 1'b1, 1'b1);

    $display("done_ns = %0.0f", latest_done);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #3000000;
    $display("FAIL %s: bench timed out", case_name);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
