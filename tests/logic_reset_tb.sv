`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int OUTPUT_BITS = 43;

  logic        ref_clk, clk_div, rst_n;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic        vctrl_high, vctrl_low;
  logic [15:0] reg_rdata;
  logic        locked, busy, cal_fail, lol;
  logic        pll_en, div_en, cp_en, force_mid, force_low, force_high, clk_en;
  logic [2:0]  band;
  logic [6:0]  icp;
  logic [3:0]  ratio_p;
  logic [1:0]  ratio_s;

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  poptile_logic dut (.*);

  // an input bit is 0, 1, x or z at random
  function automatic logic any_level(input int pick);
    case (pick & 3)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic scramble_inputs(input bit clocks_too);
    if (clocks_too) begin
      ref_clk = any_level($urandom);
      clk_div = any_level($urandom);
    end
    for (int i = 0; i < 3; i++)
      reg_addr[i] = any_level($urandom);
    for (int i = 0; i < 16; i++)
      reg_wdata[i] = any_level($urandom);
    reg_we = any_level($urandom);
    vctrl_high = any_level($urandom);
    vctrl_low = any_level($urandom);
  endtask

  // each output bit alone, because icarus 13 reports some concatenations as unknown
  task automatic check_outputs();
    int k;
    k = 0;
    for (int i = 0; i < 16; i++) ever_unknown[k++] |= $isunknown(reg_rdata[i]);
    ever_unknown[k++] |= $isunknown(locked);
    ever_unknown[k++] |= $isunknown(busy);
    ever_unknown[k++] |= $isunknown(cal_fail);
    ever_unknown[k++] |= $isunknown(lol);
    ever_unknown[k++] |= $isunknown(pll_en);
    ever_unknown[k++] |= $isunknown(div_en);
    ever_unknown[k++] |= $isunknown(cp_en);
    ever_unknown[k++] |= $isunknown(force_mid);
    ever_unknown[k++] |= $isunknown(force_low);
    ever_unknown[k++] |= $isunknown(force_high);
    ever_unknown[k++] |= $isunknown(clk_en);
    for (int i = 0; i < 3; i++) ever_unknown[k++] |= $isunknown(band[i]);
    for (int i = 0; i < 7; i++) ever_unknown[k++] |= $isunknown(icp[i]);
    for (int i = 0; i < 4; i++) ever_unknown[k++] |= $isunknown(ratio_p[i]);
    for (int i = 0; i < 2; i++) ever_unknown[k++] |= $isunknown(ratio_s[i]);
    checks++;
  endtask

  initial begin
    int unknown;
    int seed;
    seed = 20261222;
    void'($urandom(seed));

    // reset held, every input and both clocks random or unknown
    rst_n = 1'b0;
    scramble_inputs(1'b1);
    #1;
    for (int step = 0; step < 2000; step++) begin
      scramble_inputs(1'b1);
      #3;
      check_outputs();
    end

    // reset held, clocks running, data inputs random or unknown
    ref_clk = 1'b0;
    clk_div = 1'b0;
    for (int step = 0; step < 400; step++) begin
      if (step % 2 == 0) ref_clk = ~ref_clk;
      if (step % 3 == 0) clk_div = ~clk_div;
      scramble_inputs(1'b0);
      #3;
      check_outputs();
    end

    // released with no write, address and data still random or unknown
    reg_we = 1'b0;
    #2 rst_n = 1'b1;
    for (int step = 0; step < 400; step++) begin
      if (step % 2 == 0) ref_clk = ~ref_clk;
      if (step % 3 == 0) clk_div = ~clk_div;
      for (int i = 0; i < 3; i++) reg_addr[i] = any_level($urandom);
      for (int i = 0; i < 16; i++) reg_wdata[i] = any_level($urandom);
      #3;
      check_outputs();
    end

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown += int'(ever_unknown[i]);
    if (checks < 2800)
      $fatal(1, "reset test ran only %0d checks", checks);
    $display("reset_unknown_outputs %0d", unknown);
    $display("reset_checks %0d", checks);
    $finish;
  end

endmodule
