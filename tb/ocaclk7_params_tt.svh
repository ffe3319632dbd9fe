// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the vco bench's band table (vco bench at tt by hand, python3 model/measure.py vco --corner tt, on the cells of commit af01651, 2026-12-22) and, for the rest, the design values of rnmparams.DESIGN (cells' nominal parts, cp's hold level 0.4643 vdd, the architecture's budgets).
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
  localparam real V_HOLD = 3.250100000e-01;          // V, hold's level of vctrl
  localparam real ICP_LSB = 1.000000000e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 1.000000000e+00;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 6.000000000e-11;     // s
  localparam real BIAS_TAU_S = 1.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 5.000000000e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.000000000e-07;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 1.500000000e+00;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 7.459244842e+09; 1: return 6.770443639e+09; 2: return 5.041008605e+07; default: return -1.279792890e+10; endcase
       1: case (k) 0: return 6.957051874e+09; 1: return 6.319886890e+09; 2: return 4.032806884e+07; default: return -9.547192965e+09; endcase
       2: case (k) 0: return 6.479534311e+09; 1: return 5.939737161e+09; 2: return 1.004601001e+08; default: return -1.128148229e+10; endcase
       3: case (k) 0: return 6.028236338e+09; 1: return 5.517262949e+09; 2: return 9.181837102e+07; default: return -8.203708736e+09; endcase
       4: case (k) 0: return 5.601850762e+09; 1: return 5.170474785e+09; 2: return 1.160152123e+08; default: return -9.850802258e+09; endcase
       5: case (k) 0: return 5.200121642e+09; 1: return 4.789173468e+09; 2: return 9.451891134e+07; default: return -7.082077932e+09; endcase
       6: case (k) 0: return 4.822052193e+09; 1: return 4.474899585e+09; 2: return 5.825965659e+07; default: return -7.885797416e+09; endcase
       7: case (k) 0: return 4.467247025e+09; 1: return 4.157383316e+09; 2: return 1.520944311e+08; default: return -7.452372222e+09; endcase
       8: case (k) 0: return 4.136334179e+09; 1: return 3.843365716e+09; 2: return 1.025485179e+08; default: return -5.914221821e+09; endcase
       9: case (k) 0: return 3.827015880e+09; 1: return 3.575869669e+09; 2: return 9.840768941e+07; default: return -6.064746787e+09; endcase
      10: case (k) 0: return 3.538058719e+09; 1: return 3.311957678e+09; 2: return 1.298419788e+08; default: return -5.849195401e+09; endcase
      11: case (k) 0: return 3.269453659e+09; 1: return 3.056723956e+09; 2: return 8.904581629e+07; default: return -4.797693160e+09; endcase
      12: case (k) 0: return 3.019290731e+09; 1: return 2.835188836e+09; 2: return 8.612923274e+07; default: return -4.797493523e+09; endcase
      13: case (k) 0: return 2.786857057e+09; 1: return 2.620887534e+09; 2: return 8.162833220e+07; default: return -4.440802185e+09; endcase
      14: case (k) 0: return 2.570987085e+09; 1: return 2.421327593e+09; 2: return 9.282657274e+07; default: return -4.218085969e+09; endcase
      15: case (k) 0: return 2.371099461e+09; 1: return 2.232775161e+09; 2: return 7.248250230e+07; default: return -3.657674331e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
