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

  logic [4:0] ratio;
  logic [4:0] count = 5'd0;
  logic [4:0] length = 5'd24;
  logic       p0, p1, p2, p3, s0, s1;

  mash_cosim modulator (
    .clk  (clk_div),
    .rst_n(rst_n),
    .p0   (p0),
    .p1   (p1),
    .p2   (p2),
    .p3   (p3),
    .s0   (s0),
    .s1   (s1),
    .n0   (n0),
    .n1   (n1),
    .n2   (n2),
    .n3   (n3),
    .n4   (n4)
  );

  assign ratio = {n4, n3, n2, n1, n0};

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

endmodule
