`timescale 1ps / 1ps

// counts ring cycles for the development loop; stands in for prescaler, counters and retime
// together, because ngspice hosts one Icarus instance a run and the modulator needs it too
module divider_mash (
  input  logic clk_pre,
  input  logic rst_n,
  output logic clk_div,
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
  logic [4:0]  count = 5'd0;
  logic [4:0]  length = 5'd24;
  logic        start_n = 1'b1;

  initial begin
    #1 start_n = 1'b0;
    #1 start_n = 1'b1;
  end

  mash modulator (
    .clk_div (clk_div),
    .rst_n   (rst_n & start_n),
    .int_code(int_code),
    .frac    (frac),
    .dither  (dither),
    .ratio   (ratio),
    .ratio_p (ratio_p),
    .ratio_s (ratio_s)
  );

  assign {n4, n3, n2, n1, n0} = ratio;

  // high for the first half of each count, the ratio taken at reload
  initial clk_div = 1'b0;
  always @(posedge clk_pre) begin
    if (count == 5'd0) begin
      length = ratio;
      count <= ratio - 5'd1;
      clk_div <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count == length - (length >> 1))
        clk_div <= 1'b0;
    end
  end

  initial begin
    int value;
    int frac_step;
    int step_ns;

    if (!$value$plusargs("int=%d", value))
      $fatal(1, "divider_mash: +int=<INT> missing from sim_args");
    int_code = 5'(value);
    if (!$value$plusargs("frac=%d", value))
      $fatal(1, "divider_mash: +frac=<FRAC> missing from sim_args");
    frac = 16'(value);
    if ($value$plusargs("frac_step=%d", frac_step)) begin
      if (!$value$plusargs("step_ns=%d", step_ns))
        $fatal(1, "divider_mash: +frac_step given without +step_ns");
      #(longint'(step_ns) * 1000);
      frac = 16'(frac_step);
    end
  end

endmodule
