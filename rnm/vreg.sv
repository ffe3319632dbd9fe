`timescale 1ns / 1fs
// vreg: the ring's supply regulator as its output. While en is high vreg follows VREG_GAIN x vref
// with one time constant, VREG_START_S / ln 100 (within 1 % at VREG_START_S); while en is low the
// pull-down and the legs empty the decoupling capacitor with VREG_OFF_TAU_S.
module rnm_vreg
  import ocaclk7_params::*;
(
  input  logic en,
  input  real  vref,
  output real  vreg
);
  localparam real STEP_NS = 0.1;  // sampled, well inside the start's time constant

  real tau_on_ns, tau_off_ns, target;

  initial begin
    vreg = 0.0;
    tau_on_ns = VREG_START_S / $ln(100.0) * 1e9;
    tau_off_ns = VREG_OFF_TAU_S * 1e9;
  end

  always begin
    #(STEP_NS);
    if (en === 1'b1) begin
      target = VREG_GAIN * vref;
      vreg = target + (vreg - target) * $exp(-STEP_NS / tau_on_ns);
    end else vreg = vreg * $exp(-STEP_NS / tau_off_ns);
  end
endmodule
