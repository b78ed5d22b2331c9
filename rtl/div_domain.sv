module div_domain #(
  parameter logic [20:0] RESET_CODE = 21'(24 * 65536),
  parameter int RAMP_EDGES = 40
) (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        load_req,
  input  logic [20:0] load_code,
  input  logic [15:0] load_step,
  output logic        load_ack,
  input  logic        load_clear,
  input  logic        dither,
  input  logic        ref_toggle,
  input  logic        watch_arm,
  output logic        watchdog,
  output logic [9:0]  edge_gray,
  output logic [3:0]  ratio_p,
  output logic [1:0]  ratio_s
);

  logic        req_seen, take;
  logic        dither_seen, ref_seen, ref_last, arm_seen;
  logic [20:0] code, target;
  logic [20:0] step;
  logic [5:0]  ramp_left;
  logic [9:0]  edges, edges_next;
  logic [2:0]  edges_alone;
  logic [4:0]  ratio_unused;
  logic        mash_rst_n, fresh, clear_q;
  logic [3:0]  mash_p, first_p;
  logic [1:0]  mash_s, first_s;

  sync_bit req_sync    (.clk(clk_div), .rst_n(rst_n), .d(load_req),   .q(req_seen));
  sync_bit dither_sync (.clk(clk_div), .rst_n(rst_n), .d(dither),     .q(dither_seen));
  sync_bit ref_sync    (.clk(clk_div), .rst_n(rst_n), .d(ref_toggle), .q(ref_seen));
  sync_bit arm_sync    (.clk(clk_div), .rst_n(rst_n), .d(watch_arm),  .q(arm_seen));

  // request and acknowledge, the code is held by the sender until the acknowledge returns
  assign take = req_seen ^ load_ack;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      load_ack <= 1'b0;
    else
      load_ack <= req_seen;
  end

  // ratio ramp, upward hops only, about 1 us at the reference rate
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      code <= RESET_CODE;
      target <= RESET_CODE;
      step <= '0;
      ramp_left <= '0;
    end else if (take) begin
      target <= load_code;
      if (load_step != '0 && load_code > code) begin
        step <= 21'(load_step);
        ramp_left <= 6'(RAMP_EDGES);
      end else begin
        code <= load_code;
        ramp_left <= '0;
      end
    end else if (ramp_left > 6'd1) begin
      code <= code + step;
      ramp_left <= ramp_left - 6'd1;
    end else if (ramp_left == 6'd1) begin
      code <= target;
      ramp_left <= '0;
    end
  end

  // While the logic holds the divider for a count, clk_div is stopped and the modulator is
  // cleared. The hold comes from a ref_clk flop and falls with no clk_div edge near it, since the
  // divider is released by the same level, so it serves as an asynchronous clear. Until the first
  // edge after the release the divider loads INT, the ratio a cleared modulator gives first.
  // A code sent with load_clear (the calibration's ratio 12) also clears the modulator for the one
  // clk_div cycle after it is taken, so that a residue left by an earlier fractional or dithered code
  // cannot carry the ratio to 11. The clear comes from a flop on clk_div and is released on its next
  // edge, as the divider's reset is.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      clear_q <= 1'b0;
    else
      clear_q <= take & load_clear;
  end

  assign mash_rst_n = rst_n & ~hold & ~clear_q;

  always_ff @(posedge clk_div or negedge mash_rst_n) begin
    if (!mash_rst_n)
      fresh <= 1'b1;
    else
      fresh <= 1'b0;
  end

  mash modulator (
    .clk_div (clk_div),
    .rst_n   (mash_rst_n),
    .int_code(code[20:16]),
    .frac    (code[15:0]),
    .dither  (dither_seen),
    .ratio   (ratio_unused),
    .ratio_p (mash_p),
    .ratio_s (mash_s)
  );

  assign first_p = 4'(({1'b0, code[20:16]} + 6'd3) >> 2);
  assign first_s = 2'(-code[20:16]);
  assign ratio_p = fresh ? first_p : mash_p;
  assign ratio_s = fresh ? first_s : mash_s;

  // edge count for the lock detector, crossing as gray code
  assign edges_next = edges + 10'd1;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      edges <= '0;
      edge_gray <= '0;
    end else begin
      edges <= edges_next;
      edge_gray <= edges_next ^ (edges_next >> 1);
    end
  end

  // reference watchdog, trips on the fifth divider edge with no reference edge
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      ref_last <= 1'b0;
      edges_alone <= '0;
      watchdog <= 1'b0;
    end else begin
      ref_last <= ref_seen;
      if (!arm_seen) begin
        edges_alone <= '0;
        watchdog <= 1'b0;
      end else if (ref_seen != ref_last) begin
        edges_alone <= '0;
      end else begin
        if (edges_alone != 3'd7)
          edges_alone <= edges_alone + 3'd1;
        if (edges_alone >= 3'd4)
          watchdog <= 1'b1;
      end
    end
  end

endmodule
