// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, commit 7ce2c58, 2026-12-22, run folder build/model2/model-tt), its folder's ocaclk7_params.svh read back by rnmparams.read.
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
  localparam real V_HOLD = 3.217212410e-01;          // V, hold's level of vctrl
  localparam real ICP_LSB = 1.023821784e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.993827599e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.662600000e-11;     // s
  localparam real BIAS_TAU_S = 1.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 2.074118645e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.145946000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 6.644391592e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 6.591933877e+09; 1: return 6.667115990e+09; 2: return 4.087343901e+08; default: return -1.242398225e+10; endcase
       1: case (k) 0: return 6.093616504e+09; 1: return 6.163115224e+09; 2: return 3.778361057e+08; default: return -1.148479107e+10; endcase
       2: case (k) 0: return 5.625308170e+09; 1: return 5.689465754e+09; 2: return 3.487985388e+08; default: return -1.060215867e+10; endcase
       3: case (k) 0: return 5.187363957e+09; 1: return 5.246526713e+09; 2: return 3.216437062e+08; default: return -9.776754280e+09; endcase
       4: case (k) 0: return 4.778025422e+09; 1: return 4.832519604e+09; 2: return 2.962625753e+08; default: return -9.005263730e+09; endcase
       5: case (k) 0: return 4.395852197e+09; 1: return 4.445987630e+09; 2: return 2.725658358e+08; default: return -8.284972318e+09; endcase
       6: case (k) 0: return 4.040401131e+09; 1: return 4.086482585e+09; 2: return 2.505260100e+08; default: return -7.615044825e+09; endcase
       7: case (k) 0: return 3.710663352e+09; 1: return 3.752984091e+09; 2: return 2.300805424e+08; default: return -6.993579806e+09; endcase
       8: case (k) 0: return 3.405913275e+09; 1: return 3.444758288e+09; 2: return 2.111844432e+08; default: return -6.419209731e+09; endcase
       9: case (k) 0: return 3.123875862e+09; 1: return 3.159504191e+09; 2: return 1.936966479e+08; default: return -5.887646782e+09; endcase
      10: case (k) 0: return 2.863771158e+09; 1: return 2.896432949e+09; 2: return 1.775687954e+08; default: return -5.397420957e+09; endcase
      11: case (k) 0: return 2.623712063e+09; 1: return 2.653635940e+09; 2: return 1.626838755e+08; default: return -4.944975591e+09; endcase
      12: case (k) 0: return 2.402634158e+09; 1: return 2.430036604e+09; 2: return 1.489758886e+08; default: return -4.528304546e+09; endcase
      13: case (k) 0: return 2.199138789e+09; 1: return 2.224220336e+09; 2: return 1.363581110e+08; default: return -4.144771746e+09; endcase
      14: case (k) 0: return 2.011950364e+09; 1: return 2.034896996e+09; 2: return 1.247514493e+08; default: return -3.791973052e+09; endcase
      15: case (k) 0: return 1.840062222e+09; 1: return 1.861048440e+09; 2: return 1.140934851e+08; default: return -3.468011181e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
