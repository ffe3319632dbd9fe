`timescale 1ns / 1fs
// clkbuf: both ring phases into one rail-to-rail clock. Its delay sits inside the loop (DR-9),
// where a constant delay moves no edge that the PFD sees in lock, so it is left out.
module rnm_clkbuf (
  input  real  inp,
  input  real  inn,
  output logic out
);
  initial out = 1'b0;
  always @(inp, inn) out = (inp > inn);
endmodule
