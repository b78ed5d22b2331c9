module lock_detect (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [9:0] edge_gray,
  input  logic       restart,
  output logic [9:0] div_edges,
  output logic       slip,
  output logic [7:0] quiet
);

  logic [9:0] gray_meta, gray_held;
  logic [9:0] ref_edges, difference, difference_start, move;

  // in lock the divider edges land on the rising reference edge, so sample on the falling one
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_held <= '0;
    end else begin
      gray_meta <= edge_gray;
      gray_held <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < 10; i++)
      div_edges[i] = ^(gray_held >> i);
  end

  // a move of the edge-count difference by two or more is a slip
  assign difference = div_edges - ref_edges;
  assign move = difference - difference_start;
  assign slip = move != 10'd0 && move != 10'd1 && move != 10'h3ff;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_edges <= '0;
      difference_start <= '0;
      quiet <= '0;
    end else begin
      ref_edges <= ref_edges + 10'd1;
      if (restart || slip) begin
        difference_start <= difference;
        quiet <= '0;
      end else if (quiet != 8'hff) begin
        quiet <= quiet + 8'd1;
      end
    end
  end

endmodule
