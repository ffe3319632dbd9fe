// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, run by make tables' commands on 2026-12-22 on the cells of commit 47fba4e: bias filter Cpb 3 pF, hold's amplifier A3 biased from nbias; run folder build/tables/model-tt).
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
  localparam real ICP_LSB = 1.030807168e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.993385177e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.479700000e-11;     // s
  localparam real BIAS_TAU_S = 4.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 6.137935276e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.146533000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 5.830332717e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 7.022918663e+09; 1: return 7.080133454e+09; 2: return 4.978441300e+08; default: return -1.314829702e+10; endcase
       1: case (k) 0: return 6.460891567e+09; 1: return 6.513527598e+09; 2: return 4.580028754e+08; default: return -1.209607080e+10; endcase
       2: case (k) 0: return 5.936656203e+09; 1: return 5.985021358e+09; 2: return 4.208406198e+08; default: return -1.111459819e+10; endcase
       3: case (k) 0: return 5.451135054e+09; 1: return 5.495544732e+09; 2: return 3.864227566e+08; default: return -1.020560628e+10; endcase
       4: case (k) 0: return 5.000610203e+09; 1: return 5.041349514e+09; 2: return 3.544857282e+08; default: return -9.362134376e+09; endcase
       5: case (k) 0: return 4.583815010e+09; 1: return 4.621158746e+09; 2: return 3.249397445e+08; default: return -8.581811087e+09; endcase
       6: case (k) 0: return 4.198187100e+09; 1: return 4.232389177e+09; 2: return 2.976031626e+08; default: return -7.859839135e+09; endcase
       7: case (k) 0: return 3.843219934e+09; 1: return 3.874530140e+09; 2: return 2.724400746e+08; default: return -7.195270177e+09; endcase
       8: case (k) 0: return 3.517276926e+09; 1: return 3.545931717e+09; 2: return 2.493344655e+08; default: return -6.585040201e+09; endcase
       9: case (k) 0: return 3.217332702e+09; 1: return 3.243543886e+09; 2: return 2.280718711e+08; default: return -6.023485107e+09; endcase
      10: case (k) 0: return 2.942089409e+09; 1: return 2.966058223e+09; 2: return 2.085602885e+08; default: return -5.508175058e+09; endcase
      11: case (k) 0: return 2.689285538e+09; 1: return 2.711194793e+09; 2: return 1.906394027e+08; default: return -5.034876058e+09; endcase
      12: case (k) 0: return 2.457508989e+09; 1: return 2.477529991e+09; 2: return 1.742091121e+08; default: return -4.600944376e+09; endcase
      13: case (k) 0: return 2.245038370e+09; 1: return 2.263328401e+09; 2: return 1.591473898e+08; default: return -4.203157224e+09; endcase
      14: case (k) 0: return 2.050326352e+09; 1: return 2.067030090e+09; 2: return 1.453445480e+08; default: return -3.838617697e+09; endcase
      15: case (k) 0: return 1.872129370e+09; 1: return 1.887381361e+09; 2: return 1.327124323e+08; default: return -3.504997595e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
