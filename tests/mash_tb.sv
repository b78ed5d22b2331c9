`timescale 1ns / 1ps

module mash_tb;

  localparam int PERIOD = 65536;

  logic        clk_div = 1'b0;
  logic        rst_n;
  logic [4:0]  int_code;
  logic [15:0] frac;
  logic        dither;
  logic [4:0]  ratio;
  logic [3:0]  ratio_p;
  logic [1:0]  ratio_s;

  int passed = 0;
  int failed = 0;

  mash dut (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .int_code(int_code),
    .frac    (frac),
    .dither  (dither),
    .ratio   (ratio),
    .ratio_p (ratio_p),
    .ratio_s (ratio_s)
  );

  // test each output alone, because icarus 13 reports some concatenations as unknown
  function automatic bit outputs_unknown();
    return $isunknown(ratio) || $isunknown(ratio_p) || $isunknown(ratio_s);
  endfunction

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // one accumulator period from reset, sampled on the falling edge
  task automatic run_case(input int int_value, input int frac_value, input bit dither_value);
    longint sum;
    int     outside;
    int     wrong_decode;
    string  name;

    name = $sformatf("INT %0d FRAC %0d dither %0d", int_value, frac_value, dither_value);
    int_code = 5'(int_value);
    frac = 16'(frac_value);
    dither = dither_value;
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    #7.5;

    sum = 0;
    outside = 0;
    wrong_decode = 0;
    repeat (PERIOD) begin
      clk_div = 1'b1;
      #12.5 clk_div = 1'b0;
      sum += ratio;
      if (outputs_unknown() || ratio < int_value - 1 || ratio > int_value + 2)
        outside++;
      if (4 * ratio_p - ratio_s != ratio)
        wrong_decode++;
      #12.5;
    end

    if (!dither_value)
      check(sum == longint'(PERIOD) * int_value + frac_value, {name, ": mean ratio"});
    check(outside == 0, {name, ": range"});
    check(wrong_decode == 0, {name, ": P and S decode"});
  endtask

  // summary stays the last line, after any fatal message
  final
    $display("%0d passed, %0d failed", passed, failed);

  initial begin
    static int int_values[3] = '{24, 13, 25};
    static int frac_values[4] = '{0, 1, 40960, 65535};

    // reset test with every other input unknown
    int_code = 'x;
    frac = 'x;
    dither = 1'bx;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(!outputs_unknown(), "outputs known in reset");

    foreach (int_values[i])
      foreach (frac_values[j]) begin
        run_case(int_values[i], frac_values[j], 1'b0);
        run_case(int_values[i], frac_values[j], 1'b1);
      end

    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

endmodule
