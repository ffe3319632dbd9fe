`timescale 1ns / 1fs
// mmd: the divider by N, from p and ext as the logic programs it: ext = 1 gives 16 + p (four
// cells), ext = 0 gives 8 + p[2:0] (three cells). fb rises on the clock edge that starts each
// divided period and is two clock periods wide; the modulus is taken at the start of each period.
module rnm_mmd (
  input  logic       clk,
  input  logic [3:0] p,
  input  logic       ext,
  output logic       fb
);
  int n, k;

  function automatic int modulus(input logic [3:0] p_in, input logic ext_in);
    if ($isunknown({p_in, ext_in})) return 16;
    return ext_in ? 16 + int'(p_in) : 8 + int'(p_in[2:0]);
  endfunction

  initial begin
    n = 16;
    k = 0;
    fb = 1'b0;
  end

  always @(posedge clk) begin
    k = k + 1;
    if (k >= n) begin
      k = 0;
      n = modulus(p, ext);
    end
    fb = (k < 2);
  end
endmodule
