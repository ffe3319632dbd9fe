`timescale 1ns / 1fs
// pfd: the tri-state phase-frequency detector. Two flip-flops set by the rising edges of ref and
// fb; when both are set, the AND resets them after the reset delay, so up and dn overlap for
// PFD_RESET_S on every cycle (no dead zone). An edge that comes while the reset is still high
// is lost, as in the circuit.
module rnm_pfd
  import ocaclk7_params::*;
(
  input  logic ref_clk,
  input  logic fb_clk,
  output logic up,
  output logic dn
);
  localparam real T_RESET_NS = PFD_RESET_S * 1e9;
  logic rst;

  initial begin  // the flip-flops start reset, as the benches' .ic
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk or posedge rst) up <= !rst;
  always @(posedge fb_clk or posedge rst) dn <= !rst;
  assign #(T_RESET_NS) rst = up & dn;
endmodule
