`timescale 1ns / 1fs
// bias: the constant-gm bias as its current, in units of its settled value, and the regulator's
// reference vref. After en the current rises with one time constant, BIAS_START_S / 3 (95 % at
// BIAS_START_S); it falls the same way when en drops. The ring's fixed leg and the pump's DAC mirror
// it. vref is the PTAT and CTAT shares into their element, VREF_LEVEL x ibias, through its filter:
// VREF_TAU_S, or VREF_BYPASS_TAU_S while hold is high.
module rnm_bias
  import ocaclk7_params::*;
(
  input  logic en,
  input  logic hold,
  output real  ibias,     // the bias current over its settled value
  output real  vref       // V
);
  localparam real TAU_NS = BIAS_START_S / 3.0 * 1e9;
  localparam real STEP_NS = 1.0;  // sampled, well inside the time constants

  real vsum, tau_ref_ns;

  initial begin
    ibias = 0.0;
    vref = 0.0;
  end

  always begin
    #(STEP_NS);
    ibias = (en === 1'b1 ? 1.0 : 0.0) + (ibias - (en === 1'b1 ? 1.0 : 0.0)) * $exp(-STEP_NS / TAU_NS);
    vsum = VREF_LEVEL * ibias;
    tau_ref_ns = (hold === 1'b1 ? VREF_BYPASS_TAU_S : VREF_TAU_S) * 1e9;
    vref = vsum + (vref - vsum) * $exp(-STEP_NS / tau_ref_ns);
  end
endmodule
