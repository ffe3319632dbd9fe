`timescale 1ns / 1fs
// bias: the constant-gm bias as its current, in units of its settled value.
// After en the current rises with one time constant, BIAS_START_S / 3 (95 % at BIAS_START_S); it
// falls the same way when en drops. The ring's fixed leg and the pump's DAC mirror it. vref follows
// the current, as it does with hold high, when its filter is precharged.
module rnm_bias
  import ocaclk7_params::*;
(
  input  logic en,
  output real  ibias,     // the bias current over its settled value
  output real  vref       // vref over its settled value
);
  localparam real TAU_NS = BIAS_START_S / 3.0 * 1e9;
  localparam real STEP_NS = 1.0;  // sampled, well inside the time constant

  initial ibias = 0.0;

  assign vref = ibias;

  always begin
    #(STEP_NS);
    ibias = (en === 1'b1 ? 1.0 : 0.0) + (ibias - (en === 1'b1 ? 1.0 : 0.0)) * $exp(-STEP_NS / TAU_NS);
  end
endmodule
