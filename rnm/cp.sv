`timescale 1ns / 1fs
// cp: the charge pump as a current into vctrl. Icp = code x ICP_LSB, scaled by the bias (its DAC
// mirrors the bias); the up and down currents keep their measured ratio about that mean. Each
// source stops when vctrl comes within its headroom of its rail. While hold is high the pump is
// off and hold's amplifier parks vctrl at V_HOLD; with en low the pump is off and vctrl floats.
module rnm_cp
  import ocaclk7_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic [5:0] i,       // the DAC code
  input  logic       en,
  input  logic       hold,
  input  real        vctrl,
  input  real        ibias,
  output real        icp,     // A into vctrl
  output logic       park,    // hold's amplifier drives vctrl
  output real        vpark    // to this level
);
  localparam real HEADROOM = 0.05;  // V a current source needs across it
  real i_up, i_dn;

  always @* begin
    i_up = ICP_LSB * $itor(i) * ibias * 2.0 * ICP_UPDN_RATIO / (1.0 + ICP_UPDN_RATIO);
    i_dn = ICP_LSB * $itor(i) * ibias * 2.0 / (1.0 + ICP_UPDN_RATIO);
    if (en !== 1'b1 || hold !== 1'b0) icp = 0.0;
    else icp = ((up === 1'b1 && vctrl < VDD - HEADROOM) ? i_up : 0.0)
             - ((dn === 1'b1 && vctrl > HEADROOM) ? i_dn : 0.0);
    park = (hold === 1'b1);
    vpark = V_HOLD;
  end
endmodule
