`timescale 1ns / 1ps

// d_cosim maps its node lists onto one input and one output vector, the
// first node on the most significant bit.
module tia_cal_cosim (
    input  logic [ 3:0] inputs,
    output logic [15:0] outputs
);

  logic [4:0] trim;
  logic       done;
  logic [3:0] pos;
  logic [3:0] neg;
  logic       negfix;
  logic       cmp_clk;

  tia_cal logic_core (
      .clk    (inputs[3]),
      .en     (inputs[2]),
      .cal_req(inputs[1]),
      .cmp    (inputs[0]),
      .trim   (trim),
      .done   (done),
      .pos    (pos),
      .neg    (neg),
      .negfix (negfix),
      .cmp_clk(cmp_clk)
  );

  assign outputs = {pos, neg, negfix, cmp_clk, trim, done};

endmodule
