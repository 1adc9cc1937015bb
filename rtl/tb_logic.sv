`timescale 1ns / 1ps

module tb_logic;

  import tia_model_pkg::*;

  localparam real PERIOD = 20.0;
  localparam real DONE_LIMIT_NS = 1500.0;
  localparam int SWEEPS = 48;
  localparam int COMPARATOR_SIGMA_UV = 2000;
  localparam int DECISIONS = 10;

  // the datasheet's counts, in rising clk edges after en rises: two to
  // synchronise en, 16 of settling wait, two a bit, msb first, three for the
  // range change, done one cycle after the tenth decision. the search leaves
  // its idle state on the edge after the wait ends, and a release of cal_req
  // with en high reaches the synchroniser two edges later than en would.
  localparam int SYNC_EDGES = 2;
  localparam int WAIT_EDGES = 16;
  localparam int BIT_EDGES = 2;
  localparam int RANGE_EDGES = 3;
  localparam int REQUEST_EDGES = 2;
  localparam int WAIT_END = SYNC_EDGES + WAIT_EDGES;
  localparam int FIRST_COMPARE = WAIT_END + 2;
  localparam int TRACE_EDGES = 64;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       cal_req = 1'b0;
  logic       gain = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       done;
  logic [3:0] pos;
  logic [3:0] neg;
  logic       negfix;
  logic       cmp_clk;
  logic       high;

  int offset_low_uv = 0;
  int offset_high_uv = 0;
  int step_low_uv = 4400;
  int step_high_uv = 4400;
  int comparator_offset_uv = 0;
  int noise_uv = 300;
  int seed = 1;

  longint unsigned draws = seeded(7);
  string           case_name = "power-up";
  int              cases = 0;
  int              failures = 0;
  int              misses = 0;
  int              decisions = 0;
  int              expected_decisions = DECISIONS;
  bit              high_decided = 1'b0;
  bit              wander = 1'b0;
  bit              codes_read = 1'b0;
  longint unsigned wander_draws = seeded(11);
  realtime         enable_time = 0.0;
  realtime         compare_time = 0.0;
  realtime         start_time = 0.0;
  realtime         latest_done = 0.0;
  int              steps[3] = '{3000, 4400, 7000};

  // cmp_clk, high and done just after each clk edge since the search's start
  int              clock_edges = 0;
  int              en_edge = 0;
  int              request_edge = 0;
  logic [2:0]      trace[TRACE_EDGES];

  // the codes that done left, read through gain after the search
  logic [4:0]      kept_low = 5'd16;
  logic [4:0]      kept_high = 5'd16;

  tia_cal dut (
      .clk,
      .en,
      .cal_req,
      .cmp,
      .gain,
      .trim,
      .done,
      .pos,
      .neg,
      .negfix,
      .cmp_clk,
      .high
  );

  tia_analog_model analog (
      .en,
      .cmp_clk,
      .high,
      .pos,
      .neg,
      .negfix,
      .offset_low_uv,
      .offset_high_uv,
      .step_low_uv,
      .step_high_uv,
      .comparator_offset_uv,
      .noise_uv,
      .seed,
      .cmp
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      misses++;
      $display("FAIL %s: %s at %0.1f ns (trim %0d, high %b, done %b)", case_name, what, $realtime, trim, high, done);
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
    if (high === 1'b1) high_decided = 1'b1;
    else check(!high_decided, "low-range decision after a high-range one");
  end

  // schedule trace
  function automatic int start_edge();
    return en_edge > request_edge + REQUEST_EDGES ? en_edge : request_edge + REQUEST_EDGES;
  endfunction

  task automatic clear_trace;
    foreach (trace[index]) trace[index] = 3'bxxx;
  endtask

  always @(posedge en) begin
    en_edge = clock_edges;
    clear_trace();
  end

  always @(negedge cal_req) begin
    request_edge = clock_edges;
    clear_trace();
  end

  always @(posedge clk) begin
    int index;
    clock_edges++;
    index = clock_edges - start_edge();
    #1;
    if (index == clock_edges - start_edge() && index >= 0 && index < TRACE_EDGES) trace[index] = {cmp_clk, high, done};
  end

  // a request resets the gate at once and may cut a pulse short, as the search restarts anyway
  always @(negedge cmp_clk)
    if (!cal_req)
      check($realtime - compare_time >= PERIOD / 2,
            $sformatf("comparator clock pulse of %0.2f ns", $realtime - compare_time));

  // outside a search the range and the code follow gain without the clock
  always @(gain) begin
    #1;
    if (done === 1'b1 && codes_read) begin
      check(high === gain, "range did not follow gain after done");
      check(trim === (gain ? kept_high : kept_low), "code in use did not follow gain after done");
    end else if (en === 1'b0 && cal_req === 1'b0) check(high === gain, "range did not follow gain while disabled");
  end

  always @(trim or high) #0.1
    if (done === 1'b1 && codes_read && high === gain)
      check(trim === (high ? kept_high : kept_low), "code moved while done was high");

  // gain wanders while a case sets wander, from draws of its own
  always begin
    wander_draws = xorshift(wander_draws);
    #(7.0 + 130.0 * unit_interval(wander_draws));
    if (wander) gain = ~gain;
  end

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
  // vo above vrep less the comparator's drawn offset, at a code. the noise is
  // bounded by E below a step, so a decision is wrong only where the residual
  // is within E of zero, and a correct search ends on a code whose residual
  // is above -E while the next one's is at most E.
  function automatic int residual_uv(input logic range, input int code);
    return (range ? offset_high_uv : offset_low_uv) + comparator_offset_uv -
        (code - 16) * (range ? step_high_uv : step_low_uv);
  endfunction

  function automatic int ideal_code(input logic range);
    ideal_code = 0;
    for (int code = 0; code < 32; code++) if (residual_uv(range, code) > 0) ideal_code = code;
  endfunction

  function automatic int noise_bound_uv();
    return int'(NOISE_BOUND * real'(noise_uv)) + 1;
  endfunction

  function automatic bit acceptable(input logic range, input int code);
    acceptable = 1'b1;
    if (code > 0 && residual_uv(range, code) <= -noise_bound_uv()) acceptable = 1'b0;
    if (code < 31 && residual_uv(range, code + 1) > noise_bound_uv()) acceptable = 1'b0;
  endfunction

  task automatic check_decode;
    if (trim >= 16) check({1'b0, pos} == trim - 5'd16 && neg == 0 && negfix == 1'b0, "decode above mid-code");
    else check(pos == 0 && {1'b0, neg} == 5'd15 - trim && negfix == 1'b1, "decode below mid-code");
  endtask

  task automatic read_code(input logic range, output logic [4:0] code);
    gain = range;
    #2;
    code = trim;
    check(high === range, "range did not follow gain");
    check_decode();
  endtask

  task automatic check_codes;
    logic saved;
    logic [4:0] low_code;
    logic [4:0] high_code;
    saved = gain;
    wander = 1'b0;
    codes_read = 1'b0;
    read_code(1'b0, low_code);
    read_code(1'b1, high_code);
    kept_low = low_code;
    kept_high = high_code;
    check(acceptable(1'b0, int'(low_code)), $sformatf("low-range code %0d against ideal %0d", low_code, ideal_code(1'b0)));
    check(acceptable(1'b1, int'(high_code)), $sformatf("high-range code %0d against ideal %0d", high_code,
                                                       ideal_code(1'b1)));
    gain = saved;
    #2 codes_read = 1'b1;
  endtask

  // Icarus gets $isunknown of a concatenation wrong, so the outputs are gathered first
  task automatic check_known(input string when);
    logic [16:0] outputs;
    outputs = {trim, done, pos, neg, negfix, cmp_clk, high};
    check(!$isunknown(outputs), $sformatf("an output is unknown %s (%b)", when, outputs));
  endtask

  // case framing
  task automatic begin_case(input string name, input int offset_low, input int offset_high, input int step);
    case_name = name;
    misses = 0;
    cases++;
    offset_low_uv = offset_low;
    offset_high_uv = offset_high;
    step_low_uv = step;
    step_high_uv = step + int'(0.3 * (draw() - 0.5) * real'(step));
    comparator_offset_uv = gaussian_uv(COMPARATOR_SIGMA_UV);
    expected_decisions = DECISIONS;
    seed = cases;
    wander = 1'b0;
    align();
  endtask

  task automatic end_case;
    $display("case %0d ends on codes %0d and %0d at %0.0f ns", cases, kept_low, kept_high, $realtime);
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
    high_decided = 1'b0;
    codes_read = 1'b0;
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

  // edge by edge from the start, both searches or the high range's alone
  function automatic bit compare_due(input int index, input int searches);
    int bit_index;
    int offset;
    offset = index - FIRST_COMPARE;
    if (searches == 2 && offset >= 5 * BIT_EDGES) begin
      offset = offset - RANGE_EDGES;
      if (offset < 5 * BIT_EDGES) return 1'b0;
    end
    if (offset < 0 || offset % BIT_EDGES != 0) return 1'b0;
    bit_index = offset / BIT_EDGES;
    return bit_index < 5 * searches;
  endfunction

  task automatic check_schedule(input int searches);
    int         range_edge;
    int         done_edge;
    logic [2:0] expected;
    range_edge = searches == 2 ? FIRST_COMPARE + 4 * BIT_EDGES + 1 : WAIT_END;
    done_edge = FIRST_COMPARE + (5 * searches - 1) * BIT_EDGES + (searches == 2 ? RANGE_EDGES : 0) + 2;
    for (int index = 1; index <= done_edge; index++) begin
      expected[2] = compare_due(index, searches);
      expected[0] = index == done_edge;
      if (index < WAIT_END || index == done_edge) expected[1] = trace[index][1];
      else expected[1] = index >= range_edge;
      if (trace[index] !== expected) begin
        check(1'b0, $sformatf("cmp_clk, high, done %b on clk edge %0d of the search, %b expected", trace[index], index,
                              expected));
        break;
      end
    end
  endtask

  task automatic wait_done(input bit timed);
    realtime latency;
    while (done !== 1'b1 && $realtime < start_time + DONE_LIMIT_NS + 1000.0) #1;
    latency = $realtime - start_time;
    check(done, "done never rose");
    if (done === 1'b1) begin
      #2 check_schedule(expected_decisions / 5);
    end
    if (done === 1'b1 && timed) begin
      check(latency <= DONE_LIMIT_NS, $sformatf("done %0.0f ns after the start", latency));
      check(decisions == expected_decisions, $sformatf("%0d comparator decisions, %0d expected", decisions,
                                                        expected_decisions));
      if (latency > latest_done && expected_decisions == DECISIONS) latest_done = latency;
    end
  endtask

  task automatic hold_code(input real length_ns, input string when);
    logic [4:0] kept;
    logic       range;
    kept = trim;
    range = high;
    decisions = 0;
    repeat (int'(length_ns / 10.0)) begin
      #10;
      if (trim !== kept || high !== range || done !== 1'b1) begin
        check(1'b0, {"code, range or done lost ", when});
        break;
      end
    end
    check(decisions == 0, {"comparator clocked ", when});
  endtask

  task automatic finish(input bit timed);
    wait_done(timed);
    check_codes();
    end_case();
  endtask

  task automatic resume_clock(input real stopped_ns);
    #(stopped_ns);
    check(decisions == 0 && !done, "search moved with the clock stopped");
    check_known("with the clock stopped");
    start_clock();
  endtask

  // cases
  task automatic search(input string name, input int offset_low, input int offset_high, input int step,
                        input bit request_first, input bit wandering);
    begin_case(name, offset_low, offset_high, step);
    en = 1'b0;
    wander = wandering;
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
  // after the comparator clock of the given decision. a drop after the low
  // range's code is kept leaves the high range's search alone to run.
  task automatic drop(input string name, input int decision, input int edges, input real lead_ns, input real low_ns,
                      input bit low_kept);
    logic [4:0] low_code;
    begin_case(name, 9000, -15000, 4400);
    wander = 1'b1;
    start_search();
    wait (decisions >= decision);
    repeat (edges) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 2 - lead_ns) en = 1'b0;
    #(lead_ns + 0.5) check(!done, "done rose after en fell");
    if (low_kept) begin
      wander = 1'b0;
      gain = 1'b0;
      #1 low_code = trim;
      check(acceptable(1'b0, int'(low_code)), "low-range code in power-down");
      wander = 1'b1;
    end
    #(low_ns - lead_ns - 1.5) enable();
    if (low_kept) expected_decisions = DECISIONS / 2;
    finish(1);
    if (low_kept) check(kept_low == low_code, "low-range code not kept through the abort");
  endtask

  task automatic drop_after_done(input string name, input real lag_ns, input real low_ns);
    begin_case(name, -21000, -40000, 4400);
    start_search();
    wait (decisions >= DECISIONS);
    repeat (2) @(posedge clk);
    #(lag_ns) check(done, "done did not rise on its edge");
    check_codes();
    en = 1'b0;
    wander = 1'b1;
    #(low_ns) en = 1'b1;
    wander = 1'b0;
    hold_code(1000.0, "after en fell behind done");
    check_codes();
    end_case();
  endtask

  // en falls offset_ns from the clk edge that sets done or keeps the low
  // range's code, 0 putting both in one time step. either outcome is allowed,
  // but done must come with both codes searched, and a withheld done with the
  // request still pending.
  task automatic drop_at_edge(input string name, input bit done_edge, input real offset_ns);
    logic [4:0] low_code;
    begin_case(name, -11000, 23000, 4400);
    start_search();
    wait (decisions >= (done_edge ? DECISIONS : DECISIONS / 2));
    @(posedge clk);
    @(negedge clk);
    #(PERIOD / 2 + offset_ns) en = 1'b0;
    #5;
    if (done === 1'b1) begin
      check(done_edge, "done rose at the edge that keeps the low code");
      check_codes();
      #300 en = 1'b1;
      hold_code(1000.0, "after en fell at the done edge");
      check_codes();
      end_case();
    end else begin
      gain = 1'b0;
      #1 low_code = trim;
      check_known("after the drop");
      #300 enable();
      wait (decisions >= 1 || done === 1'b1);
      expected_decisions = high === 1'b1 ? DECISIONS / 2 : DECISIONS;
      if (done_edge) check(high === 1'b1, "the low range searched again after its code was kept");
      finish(1);
      if (expected_decisions == DECISIONS / 2) begin
        check(acceptable(1'b0, int'(low_code)), "low-range code in power-down");
        check(kept_low == low_code, "low-range code not kept through the abort");
      end
    end
  endtask

  task automatic drop_while_settling(input string name, input real low_ns);
    begin_case(name, 27000, 31000, 4400);
    start_search();
    #150 en = 1'b0;
    #(low_ns) enable();
    finish(1);
  endtask

  task automatic request_while_disabled(input string name, input bit stopped);
    begin_case(name, -47000, 12000, 5200);
    en = 1'b0;
    wander = 1'b1;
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
    begin_case(name, 61000, 70000, 4400);
    en = 1'b0;
    #100 request();
    #500 request();
    #500 enable();
    finish(1);
  endtask

  task automatic request_during_search(input string name, input int decision);
    begin_case(name, -13000, 6000, 3400);
    wander = 1'b1;
    start_search();
    wait (decisions >= decision);
    #7 request();
    finish(1);
  endtask

  // the request falls in the cycles between the two searches, while the core
  // changes range
  task automatic request_in_range_change(input string name, input int edges);
    begin_case(name, 17000, -26000, 4100);
    start_search();
    wait (decisions >= DECISIONS / 2);
    repeat (edges) @(posedge clk);
    #3 request();
    finish(1);
  endtask

  // the request and a gain edge come together after done, so the range moves
  // as the codes are reset
  task automatic request_on_gain_edge(input string name, input logic level);
    begin_case(name, -5000, 22000, 4800);
    gain = ~level;
    start_search();
    wait_done(1);
    check_codes();
    align();
    gain = level;
    request();
    #1 check(trim == 16 && high === level, "request on a gain edge");
    finish(1);
  endtask

  task automatic clock_stop_in_search(input string name, input logic level, input int decision);
    logic range;
    begin_case(name, 33000, -9000, 6100);
    start_search();
    wait (decisions >= decision);
    stop_clock(level);
    decisions = 0;
    range = high;
    repeat (20) begin
      #50 gain = ~gain;
      #1 check(high === range, "range followed gain with the clock stopped in a search");
    end
    resume_clock(1000.0);
    start_time = $realtime;
    wait_done(0);
    check(decisions == DECISIONS - decision, $sformatf("%0d decisions after the clock resumed", decisions));
    check_codes();
    end_case();
  endtask

  task automatic clock_stop_while_settling(input string name, input logic level);
    begin_case(name, -7000, 4000, 3000);
    start_search();
    #120 stop_clock(level);
    resume_clock(1000.0);
    mark_start();
    finish(1);
  endtask

  task automatic enable_with_clock_stopped(input string name);
    begin_case(name, 52000, 38000, 3900);
    en = 1'b0;
    request();
    #100 stop_clock(1'b0);
    #100 en = 1'b1;
    resume_clock(1000.0);
    mark_start();
    finish(1);
  endtask

  task automatic held_through_power_down(input string name, input bit stopped, input logic level);
    begin_case(name, 19000, -31000, 4700);
    start_search();
    wait_done(1);
    check_codes();
    align();
    en = 1'b0;
    if (stopped) stop_clock(level);
    hold_code(2000.0, "in power-down");
    wander = 1'b1;
    #3000 wander = 1'b0;
    check_known("in power-down");
    if (stopped) start_clock();
    en = 1'b1;
    hold_code(2000.0, "after power-down");
    check_codes();
    end_case();
  endtask

  // after done the clock stops and gain alone moves the range and the code
  task automatic gain_with_clock_stopped(input string name, input logic level);
    begin_case(name, -28000, 14000, 3600);
    start_search();
    wait_done(1);
    check_codes();
    stop_clock(level);
    decisions = 0;
    wander = 1'b1;
    #4000 wander = 1'b0;
    check(decisions == 0 && done, "search moved with the clock stopped after done");
    check_codes();
    start_clock();
    end_case();
  endtask

  initial begin
    int step;
    int offset_low;
    int offset_high;

    // power-up request
    #3 request();

    // offsets across the trim span and beyond, each range its own
    for (int sweep = 0; sweep < SWEEPS; sweep++) begin
      step = 3000 + int'(4000.0 * draw());
      offset_low = int'((37.0 * draw() - 19.0) * real'(step));
      offset_high = int'((37.0 * draw() - 19.0) * real'(step));
      search($sformatf("sweep %0d (offsets %0.1f and %0.1f mV, step %0.1f mV)", sweep, offset_low / 1000.0,
                       offset_high / 1000.0, step / 1000.0), offset_low, offset_high, step, sweep[0], sweep[1]);
    end

    foreach (steps[index]) begin
      step = steps[index];
      search($sformatf("low end, step %0d uV", step), -16 * step - 400, 15 * step + 400, step, 1, 0);
      search($sformatf("high end, step %0d uV", step), 15 * step + 400, -16 * step - 400, step, 0, 1);
      search($sformatf("below the span, step %0d uV", step), -250000, -250000, step, 1, 1);
      search($sformatf("above the span, step %0d uV", step), 250000, 250000, step, 0, 0);
      search($sformatf("balanced, step %0d uV", step), 0, 0, step, 1, 1);
    end

    // en drops
    drop("en low 8 ns in the low search", 2, 0, 5.0, 8.0, 0);
    drop("en low 15 ns in the low search", 2, 0, 5.0, 15.0, 0);
    drop("en low 300 ns in the low search", 3, 0, 5.0, 300.0, 0);
    drop("en low 8 ns before the low search's last decision", 5, 0, 2.0, 8.0, 0);
    drop("en low 300 ns before the low search's last decision", 5, 0, 2.0, 300.0, 0);
    drop("en low 8 ns before the low code is kept", 5, 1, 2.0, 8.0, 0);
    drop("en low 8 ns from 0.5 ns before the low code is kept", 5, 1, 0.5, 8.0, 0);
    drop("en low 300 ns after the low code is kept", 5, 2, 2.0, 300.0, 1);
    drop("en low 8 ns in the high search", 7, 0, 5.0, 8.0, 1);
    drop("en low 300 ns in the high search", 8, 0, 5.0, 300.0, 1);
    drop("en low 8 ns before the last decision", 10, 0, 2.0, 8.0, 1);
    drop("en low 300 ns before the last decision", 10, 0, 2.0, 300.0, 1);
    drop("en low 8 ns before the done edge", 10, 1, 2.0, 8.0, 1);
    drop("en low 300 ns before the done edge", 10, 1, 2.0, 300.0, 1);
    drop("en low 8 ns from 0.5 ns before the done edge", 10, 1, 0.5, 8.0, 1);
    drop_after_done("en low 8 ns from 0.5 ns after the done edge", 0.5, 8.0);
    drop_after_done("en low 300 ns from 2 ns after the done edge", 2.0, 300.0);
    drop_at_edge("en falling 1 ps before the edge that keeps the low code", 1'b0, -0.001);
    drop_at_edge("en falling on the edge that keeps the low code", 1'b0, 0.0);
    drop_at_edge("en falling 1 ps after the edge that keeps the low code", 1'b0, 0.001);
    drop_at_edge("en falling 1 ps before the done edge", 1'b1, -0.001);
    drop_at_edge("en falling on the done edge", 1'b1, 0.0);
    drop_at_edge("en falling 1 ps after the done edge", 1'b1, 0.001);
    drop_while_settling("en low 8 ns in the settling wait", 8.0);
    drop_while_settling("en low 15 ns in the settling wait", 15.0);

    // requests
    request_while_disabled("request while disabled", 1'b0);
    request_while_disabled("request while disabled, clock stopped", 1'b1);
    request_twice_while_disabled("two requests while disabled");
    request_during_search("request during the low search", 2);
    request_during_search("request during the high search", 7);
    request_in_range_change("request as the range changes", 1);
    request_in_range_change("request in the range change's last cycle", 3);
    request_on_gain_edge("request on a rising gain edge", 1'b1);
    request_on_gain_edge("request on a falling gain edge", 1'b0);

    // clock stopped
    clock_stop_in_search("clock stopped high in the low search", 1'b1, 3);
    clock_stop_in_search("clock stopped low in the low search", 1'b0, 3);
    clock_stop_in_search("clock stopped high in the high search", 1'b1, 8);
    clock_stop_in_search("clock stopped low between the searches", 1'b0, 5);
    clock_stop_while_settling("clock stopped low in the settling wait", 1'b0);
    clock_stop_while_settling("clock stopped high in the settling wait", 1'b1);
    enable_with_clock_stopped("enable with the clock stopped");

    // code held
    held_through_power_down("codes held through power-down", 1'b0, 1'b0);
    held_through_power_down("codes held through power-down, clock stopped low", 1'b1, 1'b0);
    held_through_power_down("codes held through power-down, clock stopped high", 1'b1, 1'b1);
    gain_with_clock_stopped("gain moved with the clock stopped low", 1'b0);
    gain_with_clock_stopped("gain moved with the clock stopped high", 1'b1);

    $display("done_ns = %0.0f", latest_done);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #4000000;
    $display("FAIL %s: bench timed out", case_name);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
