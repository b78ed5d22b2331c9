`timescale 1ps / 1ps

module mash_phase (
  input  logic clk,
  input  logic rst_n,
  output logic c0,
  output logic c1,
  output logic c2,
  output logic c3,
  output logic c4,
  output logic c5,
  output logic c6,
  output logic c7,
  output logic c8,
  output logic c9,
  output logic c10,
  output logic c11,
  output logic c12,
  output logic c13,
  output logic c14,
  output logic n0,
  output logic n1,
  output logic n2,
  output logic n3,
  output logic n4
);

  localparam logic [4:0] RESET_RATIO = 5'd24;

  logic [4:0]  int_code;
  logic [15:0] frac;
  logic        dither = 1'b0;
  logic [4:0]  ratio;
  logic [3:0]  ratio_p;
  logic [1:0]  ratio_s;
  logic        start_n = 1'b1;
  logic [14:0] count_end;

  // pulse the reset for 1 ps at the start, because d_cosim sets its inputs before the
  // time-zero processes wait and a rst_n held low from t = 0 makes no edge. d_cosim passes on
  // changes only, so the count end leaves its unknown state with the reset as well.
  initial begin
    #1 start_n = 1'b0;
    count_end = 15'(RESET_RATIO);
    #1 start_n = 1'b1;
  end

  mash #(.RESET_RATIO(RESET_RATIO)) modulator (
    .clk_div (clk),
    .rst_n   (rst_n & start_n),
    .int_code(int_code),
    .frac    (frac),
    .dither  (dither),
    .ratio   (ratio),
    .ratio_p (ratio_p),
    .ratio_s (ratio_s)
  );

  // The ratio read here is the one presented after the previous edge, because the modulator's
  // registers take their new value later in the same time step. The counters load a ratio one
  // period after it is presented, so it is the length of the period that starts at this edge.
  always @(posedge clk)
    count_end <= count_end + 15'(ratio);

  assign {c14, c13, c12, c11, c10, c9, c8, c7, c6, c5, c4, c3, c2, c1, c0} = count_end;
  assign {n4, n3, n2, n1, n0} = ratio;

  // codes and the fraction step from the plusargs in the deck's sim_args
  initial begin
    int value;
    int frac_step;
    int step_ns;

    if (!$value$plusargs("int=%d", value))
      $fatal(1, "mash_phase: +int=<INT> missing from sim_args");
    int_code = 5'(value);
    if (!$value$plusargs("frac=%d", value))
      $fatal(1, "mash_phase: +frac=<FRAC> missing from sim_args");
    frac = 16'(value);
    if ($value$plusargs("dither=%d", value))
      dither = value[0];

    if ($value$plusargs("frac_step=%d", frac_step)) begin
      if (!$value$plusargs("step_ns=%d", step_ns))
        $fatal(1, "mash_phase: +frac_step given without +step_ns");
      #(longint'(step_ns) * 1000);
      frac = 16'(frac_step);
    end
  end

endmodule
