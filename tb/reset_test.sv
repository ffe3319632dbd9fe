// ocaclk7_ctrl reset test: every output known after reset, from an all-X start, in Icarus.
//   iverilog -g2012 -I rtl -o build/reset_test.vvp tb/reset_test.sv rtl/ocaclk7_ctrl.sv
//   vvp -n build/reset_test.vvp
// Prints `reset_unknowns = N` (outputs with an X or Z bit, summed over the checks) and ends with
// $fatal when N > 0. Three copies start with every flop at X: one with both clocks running,
// one whose fb_clk never runs, one whose ref_clk stops while reset is held.
`timescale 1ns / 1ps

module reset_test;
  localparam int NOUT = 11;  // output ports

  logic ref_clk = 1'b0, fb_run = 1'b0, rst_n = 1'bx, ref_on = 1'b1;
  logic wr_en = 1'b0;
  logic [2:0] wr_addr = 3'd0;
  logic [7:0] wr_data = 8'd0;
  int unknowns = 0;

  always #2.0 if (ref_on) ref_clk = ~ref_clk;  // 250 MHz
  always #1.7 fb_run = ~fb_run;  // a divided clock unrelated to ref

  // a: both clocks run; b: fb_clk held low throughout; c: ref_clk stops before reset is held.
  wire a_fb = fb_run, b_fb = 1'b0, c_ref = ref_clk & ref_on;
  wire [3:0] a_band, b_band, c_band, a_p, b_p, c_p;
  wire [5:0] a_icode, b_icode, c_icode;
  wire a_ext, a_cp_en, a_hold, a_bias_en, a_half_en, a_lock, a_lol, a_cal_fail;
  wire b_ext, b_cp_en, b_hold, b_bias_en, b_half_en, b_lock, b_lol, b_cal_fail;
  wire c_ext, c_cp_en, c_hold, c_bias_en, c_half_en, c_lock, c_lol, c_cal_fail;
  logic c_rst_n = 1'b1;

  ocaclk7_ctrl a (
      .ref_clk, .fb_clk(a_fb), .rst_n, .wr_en, .wr_addr, .wr_data,
      .band(a_band), .icode(a_icode), .p(a_p), .ext(a_ext), .cp_en(a_cp_en), .hold(a_hold),
      .bias_en(a_bias_en), .half_en(a_half_en), .lock(a_lock), .lol(a_lol), .cal_fail(a_cal_fail));
  ocaclk7_ctrl b (
      .ref_clk, .fb_clk(b_fb), .rst_n, .wr_en, .wr_addr, .wr_data,
      .band(b_band), .icode(b_icode), .p(b_p), .ext(b_ext), .cp_en(b_cp_en), .hold(b_hold),
      .bias_en(b_bias_en), .half_en(b_half_en), .lock(b_lock), .lol(b_lol), .cal_fail(b_cal_fail));
  ocaclk7_ctrl c (
      .ref_clk(c_ref), .fb_clk(fb_run), .rst_n(c_rst_n), .wr_en, .wr_addr, .wr_data,
      .band(c_band), .icode(c_icode), .p(c_p), .ext(c_ext), .cp_en(c_cp_en), .hold(c_hold),
      .bias_en(c_bias_en), .half_en(c_half_en), .lock(c_lock), .lol(c_lol), .cal_fail(c_cal_fail));

  // One flag an output: set when any of its bits is X or Z.
  string names[NOUT] = '{"band", "icode", "p", "ext", "cp_en", "hold", "bias_en", "half_en", "lock",
                         "lol", "cal_fail"};
  function automatic int count(input string tag, input logic [NOUT-1:0] bad);
    int n = 0;
    for (int i = 0; i < NOUT; i++)
      if (bad[i]) begin
        if (tag != "") $display("unknown: %s %s", tag, names[i]);
        n++;
      end
    return n;
  endfunction

  `define UNKNOWN(x) {^x``_cal_fail === 1'bx, ^x``_lol === 1'bx, ^x``_lock === 1'bx, \
      ^x``_half_en === 1'bx, ^x``_bias_en === 1'bx, ^x``_hold === 1'bx, ^x``_cp_en === 1'bx, \
      ^x``_ext === 1'bx, ^x``_p === 1'bx, ^x``_icode === 1'bx, ^x``_band === 1'bx}

  initial begin
    // The start is all X: every output of every copy unknown before reset.
    #0.5 if (count("", `UNKNOWN(a)) + count("", `UNKNOWN(b)) + count("", `UNKNOWN(c)) != 3 * NOUT)
      $fatal(1, "reset test: the outputs were not all unknown before reset");
    // Copy c: clocks run with reset high (all state X), then ref stops and reset is held.
    #0.5 rst_n = 1'b0;
    #30 ref_on = 1'b0;
    #5 c_rst_n = 1'b0;
    #20 unknowns += count("ref_clk stopped, reset held:", `UNKNOWN(c));
    // Copy b: reset held with fb_clk never run.
    unknowns += count("fb_clk stopped, reset held:", `UNKNOWN(b));
    ref_on = 1'b1;
    #20 rst_n = 1'b1;
    // Released for a few cycles: a with both clocks, b with fb_clk still stopped.
    repeat (8) @(posedge ref_clk);
    #1 unknowns += count("both clocks, reset released:", `UNKNOWN(a));
    unknowns += count("fb_clk stopped, reset released:", `UNKNOWN(b));
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "reset test: %0d outputs unknown", unknowns);
    $finish;
  end
endmodule
