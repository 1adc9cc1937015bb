`timescale 1ns / 1ps

module tia_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_req,
    input  logic       cmp,
    input  logic       gain,
    output logic [4:0] trim,
    output logic       done,
    output logic [3:0] pos,
    output logic [3:0] neg,
    output logic       negfix,
    output logic       cmp_clk,
    output logic       high
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    DECIDE,
    RANGE,
    FINISH
  } state_t;

  localparam logic [1:0] RANGE_CYCLES = 2'd3;

  logic [1:0] request_sync;
  logic       reset;
  logic       sar_enable;
  logic       sar_clk;
  logic       clear;
  logic [1:0] en_sync;
  logic [3:0] wait_count;
  logic       valid;
  state_t     state;
  logic [2:0] index;
  logic [1:0] range_count;
  logic       search_high;
  logic       low_done;
  logic [4:0] code_low;
  logic [4:0] code_high;
  logic       searching;
  logic [4:0] code;
  logic       compare_enable;
  logic       compare_clk;
  logic       compare_hold;

  // request reset, asserted with cal_req, released on the clock
  always_ff @(posedge clk or posedge cal_req)
    if (cal_req) request_sync <= 2'b00;
    else request_sync <= {request_sync[0], 1'b1};

  assign reset = ~request_sync[1];

  // register clock gate, open while a request is pending
  assign sar_enable = ~done;

  tia_clock_gate sar_gate (
      .clk      (clk),
      .enable   (sar_enable),
      .gated_clk(sar_clk)
  );

  // enable synchroniser and settling wait
  // en low clears both at once, so a drop shorter than a clock period
  // still restarts the full wait.
  assign clear = ~en | reset;

  always_ff @(posedge sar_clk or posedge clear)
    if (clear) begin
      en_sync    <= 2'b00;
      wait_count <= 4'd0;
      valid      <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      if (en_sync[1] && !valid) wait_count <= wait_count + 4'd1;
      if (wait_count == 4'd15) valid <= 1'b1;
    end

  // trial bit decided, next bit set
  function automatic logic [4:0] decided(input logic [4:0] trial, input logic [2:0] bit_index, input logic result);
    decided = trial;
    decided[bit_index] = result;
    if (bit_index != 3'd0) decided[bit_index-3'd1] = 1'b1;
  endfunction

  // searches, low range then high range, two cycles a bit, msb first
  // an abort clears only the search in progress. the low code is kept once en
  // has stayed high for a cycle after its last bit, the margin that done has
  // after the high range's last bit, and the next enable runs the high range
  // alone.
  // the codes are reset as a search starts and never while valid is low.
  // valid is cleared without the clock, so an en drop at the edge that sets
  // done or low_done could otherwise reach the code registers and not done.
  always_ff @(posedge sar_clk or posedge reset)
    if (reset) begin
      state       <= IDLE;
      index       <= 3'd4;
      range_count <= 2'd0;
      search_high <= 1'b0;
      low_done    <= 1'b0;
      code_low    <= 5'd16;
      code_high   <= 5'd16;
    end else if (!valid) begin
      state       <= IDLE;
      index       <= 3'd4;
      range_count <= 2'd0;
      search_high <= low_done;
    end else begin
      case (state)
        IDLE:
          if (!done) begin
            state     <= SETTLE;
            code_high <= 5'd16;
            if (!search_high) code_low <= 5'd16;
          end
        SETTLE: state <= DECIDE;
        DECIDE: begin
          if (search_high) code_high <= decided(code_high, index, cmp);
          else code_low <= decided(code_low, index, cmp);
          if (index != 3'd0) begin
            index <= index - 3'd1;
            state <= SETTLE;
          end else if (search_high) state <= FINISH;
          else begin
            index       <= 3'd4;
            search_high <= 1'b1;
            state       <= RANGE;
          end
        end

        // the core's range switch and the dac's halving settle before the
        // first trial of the high range is judged
        RANGE: begin
          low_done    <= 1'b1;
          range_count <= range_count + 2'd1;
          if (range_count == RANGE_CYCLES - 2'd1) state <= SETTLE;
        end
        default: state <= IDLE;
      endcase
    end

  // completion
  // the last bit is taken a cycle earlier, so a late en drop can only
  // withhold done, and the request stays pending.
  always_ff @(posedge sar_clk or posedge reset)
    if (reset) done <= 1'b0;
    else if (valid && state == FINISH) done <= 1'b1;

  // comparator clock gate, evaluate in the first half of a decision cycle
  assign compare_enable = valid && state == SETTLE;

  tia_clock_gate compare_gate (
      .clk      (clk),
      .enable   (compare_enable),
      .gated_clk(compare_clk)
  );

  // the gating cell keeps an unknown state while the clock is stopped high,
  // so cmp_clk is held low through reset. the hold is released on a falling
  // edge, while the gated clock is low, to avoid a glitch.
  always_ff @(negedge clk or posedge reset)
    if (reset) compare_hold <= 1'b1;
    else compare_hold <= 1'b0;

  assign cmp_clk = compare_clk & ~compare_hold;

  // range and code in use
  // in a search the logic drives its range. otherwise gain selects the range
  // and the code without the clock, which may be stopped, so the range switch
  // and the dac move together on a gain edge, and either range's untrimmed
  // offset can be seen during the settling wait.
  // en itself is in the term because a clear held since power-up has had no
  // edge, so a stopped clock would leave valid unknown in simulation.
  assign searching = en & valid & ~done;
  assign high      = searching ? search_high : gain;
  assign code      = high ? code_high : code_low;

  // sign-magnitude decode
  assign trim   = code;
  assign negfix = ~code[4];
  assign pos    = code[4] ? code[3:0] : 4'd0;
  assign neg    = code[4] ? 4'd0 : ~code[3:0];

endmodule
