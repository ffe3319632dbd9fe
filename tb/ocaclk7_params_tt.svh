// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, run by make tables on 2026-12-22 on the cells of commit 35b6699: bias filter Cpb 2 pF, hold's amplifier A3 biased from nbias; run folder build/tables/model-tt).
`ifndef OCACLK7_PARAMS_SVH
`define OCACLK7_PARAMS_SVH
`timescale 1ns / 1fs
package ocaclk7_params;
  localparam CORNER = "tt";
  localparam real VDD = 7.000000000e-01;             // V
  localparam real FREF = 2.500000000e+08;            // Hz
  localparam real WINDOW_LO = 2.000000000e-01;       // V, the fine control's window
  localparam real WINDOW_HI = 4.500000000e-01;       // V
  localparam real V_MID = 3.250000000e-01;           // V, centre of the band cubics
  localparam real V_HOLD = 3.217055087e-01;          // V, hold's level of vctrl
  localparam real ICP_LSB = 1.030793372e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.993388058e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.662600000e-11;     // s
  localparam real BIAS_TAU_S = 3.000000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 4.106340547e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.146533000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 5.691549323e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 7.024119199e+09; 1: return 7.083507800e+09; 2: return 5.081950278e+08; default: return -1.339423416e+10; endcase
       1: case (k) 0: return 6.460423779e+09; 1: return 6.515046362e+09; 2: return 4.674116638e+08; default: return -1.231932808e+10; endcase
       2: case (k) 0: return 5.937339295e+09; 1: return 5.987539223e+09; 2: return 4.295665011e+08; default: return -1.132186265e+10; endcase
       3: case (k) 0: return 5.451609970e+09; 1: return 5.497703079e+09; 2: return 3.944239842e+08; default: return -1.039562946e+10; endcase
       4: case (k) 0: return 5.000974751e+09; 1: return 5.043257760e+09; 2: return 3.618205259e+08; default: return -9.536316930e+09; endcase
       5: case (k) 0: return 4.584215430e+09; 1: return 4.622974759e+09; 2: return 3.316679888e+08; default: return -8.741602067e+09; endcase
       6: case (k) 0: return 4.198598441e+09; 1: return 4.234097396e+09; 2: return 3.037685995e+08; default: return -8.006272256e+09; endcase
       7: case (k) 0: return 3.843573077e+09; 1: return 3.876070308e+09; 2: return 2.780825141e+08; default: return -7.329277357e+09; endcase
       8: case (k) 0: return 3.517555432e+09; 1: return 3.547296199e+09; 2: return 2.544951373e+08; default: return -6.707597036e+09; endcase
       9: case (k) 0: return 3.217614244e+09; 1: return 3.244819023e+09; 2: return 2.327943923e+08; default: return -6.135641694e+09; endcase
      10: case (k) 0: return 2.942365430e+09; 1: return 2.967242993e+09; 2: return 2.128801404e+08; default: return -5.610772031e+09; endcase
      11: case (k) 0: return 2.689519275e+09; 1: return 2.712259035e+09; 2: return 1.945867210e+08; default: return -5.128621814e+09; endcase
      12: case (k) 0: return 2.457735689e+09; 1: return 2.478515730e+09; 2: return 1.778171784e+08; default: return -4.686635633e+09; endcase
      13: case (k) 0: return 2.245249488e+09; 1: return 2.264232968e+09; 2: return 1.624438016e+08; default: return -4.281447472e+09; endcase
      14: case (k) 0: return 2.050524091e+09; 1: return 2.067861177e+09; 2: return 1.483554190e+08; default: return -3.910127241e+09; endcase
      15: case (k) 0: return 1.872310552e+09; 1: return 1.888140851e+09; 2: return 1.354616694e+08; default: return -3.570293334e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
