// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (signoff sim signoff/ocaclk7.toml model --corner tt on the cells of commit 60f36c1 with the pump table that make tables wrote on them, 2026-12-25; run folder build/v2/model-tt).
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
  localparam real ICP_LSB = 1.033063306e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.992911296e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.479700000e-11;     // s
  localparam real BIAS_TAU_S = 4.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 6.137935276e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.146533000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 4.021417444e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 6.872935605e+09; 1: return 7.120269252e+09; 2: return 5.136759271e+08; default: return -1.243556778e+10; endcase
       1: case (k) 0: return 6.339050636e+09; 1: return 6.567171572e+09; 2: return 4.737739300e+08; default: return -1.146958132e+10; endcase
       2: case (k) 0: return 5.839310215e+09; 1: return 6.049447189e+09; 2: return 4.364238603e+08; default: return -1.056537441e+10; endcase
       3: case (k) 0: return 5.374723123e+09; 1: return 5.568141182e+09; 2: return 4.017011131e+08; default: return -9.724772283e+09; endcase
       4: case (k) 0: return 4.941354722e+09; 1: return 5.119177323e+09; 2: return 3.693116179e+08; default: return -8.940655797e+09; endcase
       5: case (k) 0: return 4.537892324e+09; 1: return 4.701195681e+09; 2: return 3.391572656e+08; default: return -8.210649830e+09; endcase
       6: case (k) 0: return 4.163435029e+09; 1: return 4.313262938e+09; 2: return 3.111707241e+08; default: return -7.533124340e+09; endcase
       7: case (k) 0: return 3.816971027e+09; 1: return 3.954330871e+09; 2: return 2.852763715e+08; default: return -6.906248601e+09; endcase
       8: case (k) 0: return 3.497604015e+09; 1: return 3.623470923e+09; 2: return 2.614072193e+08; default: return -6.328400887e+09; endcase
       9: case (k) 0: return 3.202776959e+09; 1: return 3.318034041e+09; 2: return 2.393721574e+08; default: return -5.794954621e+09; endcase
      10: case (k) 0: return 2.931388632e+09; 1: return 3.036879369e+09; 2: return 2.190888814e+08; default: return -5.303917294e+09; endcase
      11: case (k) 0: return 2.681478286e+09; 1: return 2.777975597e+09; 2: return 2.004108468e+08; default: return -4.851741219e+09; endcase
      12: case (k) 0: return 2.451809745e+09; 1: return 2.540042063e+09; 2: return 1.832456633e+08; default: return -4.436189717e+09; endcase
      13: case (k) 0: return 2.240961022e+09; 1: return 2.321605610e+09; 2: return 1.674870531e+08; default: return -4.054689913e+09; endcase
      14: case (k) 0: return 2.047433369e+09; 1: return 2.121113553e+09; 2: return 1.530230013e+08; default: return -3.704530043e+09; endcase
      15: case (k) 0: return 1.870115698e+09; 1: return 1.937414821e+09; 2: return 1.397704664e+08; default: return -3.383699754e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
