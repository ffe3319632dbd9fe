// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, run by make tables' commands on 2026-12-23 on the working tree of 3f9f2b8 with the ring runs timing the fifth period; run folder build/tables/model-tt).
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
  localparam real ICP_LSB = 1.032734921e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.993234339e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.479700000e-11;     // s
  localparam real BIAS_TAU_S = 4.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 6.137935276e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.146533000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 4.217798924e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 6.896139198e+09; 1: return 7.134971683e+09; 2: return 5.650308657e+08; default: return -1.256716542e+10; endcase
       1: case (k) 0: return 6.353939987e+09; 1: return 6.573994605e+09; 2: return 5.206061114e+08; default: return -1.157908978e+10; endcase
       2: case (k) 0: return 5.849463368e+09; 1: return 6.052046557e+09; 2: return 4.792721342e+08; default: return -1.065975782e+10; endcase
       3: case (k) 0: return 5.379906569e+09; 1: return 5.566227700e+09; 2: return 4.407992906e+08; default: return -9.804061934e+09; endcase
       4: case (k) 0: return 4.945220128e+09; 1: return 5.116486858e+09; 2: return 4.051835280e+08; default: return -9.011911971e+09; endcase
       5: case (k) 0: return 4.540161540e+09; 1: return 4.697399965e+09; 2: return 3.719953052e+08; default: return -8.273754267e+09; endcase
       6: case (k) 0: return 4.164583319e+09; 1: return 4.308814425e+09; 2: return 3.412225378e+08; default: return -7.589320050e+09; endcase
       7: case (k) 0: return 3.817880938e+09; 1: return 3.950104776e+09; 2: return 3.128156943e+08; default: return -6.957507662e+09; endcase
       8: case (k) 0: return 3.498111481e+09; 1: return 3.619260813e+09; 2: return 2.866155833e+08; default: return -6.374776435e+09; endcase
       9: case (k) 0: return 3.203264132e+09; 1: return 3.314202080e+09; 2: return 2.624574495e+08; default: return -5.837461959e+09; endcase
      10: case (k) 0: return 2.931737142e+09; 1: return 3.033271355e+09; 2: return 2.402100549e+08; default: return -5.342645294e+09; endcase
      11: case (k) 0: return 2.681870821e+09; 1: return 2.774751469e+09; 2: return 2.197374137e+08; default: return -4.887301907e+09; endcase
      12: case (k) 0: return 2.452166770e+09; 1: return 2.537092127e+09; 2: return 2.009167555e+08; default: return -4.468701191e+09; endcase
      13: case (k) 0: return 2.241306084e+09; 1: return 2.318928749e+09; 2: return 1.836400166e+08; default: return -4.084439642e+09; endcase
      14: case (k) 0: return 2.047765207e+09; 1: return 2.118685013e+09; 2: return 1.677823656e+08; default: return -3.731740814e+09; endcase
      15: case (k) 0: return 1.870400348e+09; 1: return 1.935177516e+09; 2: return 1.532500864e+08; default: return -3.408520319e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
