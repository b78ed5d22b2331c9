module mash #(
  parameter logic [4:0] RESET_RATIO = 5'd24
) (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  int_code,
  input  logic [15:0] frac,
  input  logic        dither,
  output logic [4:0]  ratio,
  output logic [3:0]  ratio_p,
  output logic [1:0]  ratio_s
);

  logic [15:0] acc1, acc2;
  logic        carry2_last;
  logic [22:0] lfsr;

  logic [16:0] sum1, sum2;
  logic [4:0]  ratio_next;
  logic [3:0]  p_next;
  logic [1:0]  s_next;

  // first stage with optional lsb dither, second stage on its residue
  assign sum1 = {1'b0, acc1} + {1'b0, frac} + {16'b0, dither & lfsr[22]};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};

  // N = INT + c1 + c2 - c2 delayed, always within INT - 1 to INT + 2
  assign ratio_next = int_code + {4'b0, sum1[16]} + {4'b0, sum2[16]} - {4'b0, carry2_last};
  assign p_next = 4'(({1'b0, ratio_next} + 6'd3) >> 2);
  assign s_next = 2'(-ratio_next);

  // x^23 + x^18 + 1, period 2^23 - 1, never seeded with zero
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      lfsr <= 23'h5A5A5A;
    else
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      acc1 <= '0;
      acc2 <= '0;
      carry2_last <= 1'b0;
    end else begin
      acc1 <= sum1[15:0];
      acc2 <= sum2[15:0];
      carry2_last <= sum2[16];
    end
  end

  // registered ratio, N = 4P - S
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= RESET_RATIO;
      ratio_p <= 4'(({1'b0, RESET_RATIO} + 6'd3) >> 2);
      ratio_s <= 2'(-RESET_RATIO);
    end else begin
      ratio <= ratio_next;
      ratio_p <= p_next;
      ratio_s <= s_next;
    end
  end

endmodule
