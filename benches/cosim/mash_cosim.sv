`timescale 1ps / 1ps

module mash_cosim (
  input  logic clk,
  input  logic rst_n,
  output logic p0,
  output logic p1,
  output logic p2,
  output logic p3,
  output logic s0,
  output logic s1,
  output logic n0,
  output logic n1,
  output logic n2,
  output logic n3,
  output logic n4
);

  logic [4:0]  int_code;
  logic [15:0] frac;
  logic        dither = 1'b0;
  logic [4:0]  ratio;
  logic [3:0]  ratio_p;
  logic [1:0]  ratio_s;
  logic        start_n = 1'b1;

  // pulse the reset for 1 ps at the start, because d_cosim sets its inputs before the
  // time-zero processes wait and a rst_n held low from t = 0 makes no edge
  initial begin
    #1 start_n = 1'b0;
    #1 start_n = 1'b1;
  end

  mash modulator (
    .clk_div (clk),
    .rst_n   (rst_n & start_n),
    .int_code(int_code),
    .frac    (frac),
    .dither  (dither),
    .ratio   (ratio),
    .ratio_p (ratio_p),
    .ratio_s (ratio_s)
  );

  assign {p3, p2, p1, p0} = ratio_p;
  assign {s1, s0} = ratio_s;
  assign {n4, n3, n2, n1, n0} = ratio;

  // codes and the fraction step from the plusargs in the deck's sim_args
  initial begin
    int value;
    int frac_step;
    int step_ns;

    if (!$value$plusargs("int=%d", value))
      $fatal(1, "mash_cosim: +int=<INT> missing from sim_args");
    int_code = 5'(value);
    if (!$value$plusargs("frac=%d", value))
      $fatal(1, "mash_cosim: +frac=<FRAC> missing from sim_args");
    frac = 16'(value);
    if ($value$plusargs("dither=%d", value))
      dither = value[0];

    if ($value$plusargs("frac_step=%d", frac_step)) begin
      if (!$value$plusargs("step_ns=%d", step_ns))
        $fatal(1, "mash_cosim: +frac_step given without +step_ns");
      #(longint'(step_ns) * 1000);
      frac = 16'(frac_step);
    end
  end

endmodule
