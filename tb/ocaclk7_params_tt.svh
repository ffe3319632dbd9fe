// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, run by make tables on 2026-12-22 on the cells with the ring's 14/12 fF fixed capacitors, run folder build/tables/model-tt).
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
  localparam real V_HOLD = 3.217212719e-01;          // V, hold's level of vctrl
  localparam real ICP_LSB = 1.030603716e-06;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.993427282e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 5.662600000e-11;     // s
  localparam real BIAS_TAU_S = 1.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 2.073741645e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 1.146533000e-08;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = 5.728659097e-01;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 7.024708614e+09; 1: return 7.070396601e+09; 2: return 4.924779902e+08; default: return -1.305139374e+10; endcase
       1: case (k) 0: return 6.462420400e+09; 1: return 6.504451322e+09; 2: return 4.530579110e+08; default: return -1.200670345e+10; endcase
       2: case (k) 0: return 5.938678303e+09; 1: return 5.977302860e+09; 2: return 4.163401667e+08; default: return -1.103362902e+10; endcase
       3: case (k) 0: return 5.452306614e+09; 1: return 5.487767858e+09; 2: return 3.822423321e+08; default: return -1.012998607e+10; endcase
       4: case (k) 0: return 5.002076015e+09; 1: return 5.034609006e+09; 2: return 3.506782242e+08; default: return -9.293490619e+09; endcase
       5: case (k) 0: return 4.585348078e+09; 1: return 4.615170713e+09; 2: return 3.214628719e+08; default: return -8.519240655e+09; endcase
       6: case (k) 0: return 4.199644792e+09; 1: return 4.226958852e+09; 2: return 2.944225504e+08; default: return -7.802632219e+09; endcase
       7: case (k) 0: return 3.844463665e+09; 1: return 3.869467664e+09; 2: return 2.695220319e+08; default: return -7.142731718e+09; endcase
       8: case (k) 0: return 3.518487758e+09; 1: return 3.541371643e+09; 2: return 2.466689901e+08; default: return -6.537092374e+09; endcase
       9: case (k) 0: return 3.218491961e+09; 1: return 3.239424703e+09; 2: return 2.256373238e+08; default: return -5.979722171e+09; endcase
      10: case (k) 0: return 2.943127862e+09; 1: return 2.962269665e+09; 2: return 2.063325006e+08; default: return -5.468115858e+09; endcase
      11: case (k) 0: return 2.690234977e+09; 1: return 2.707731991e+09; 2: return 1.886030564e+08; default: return -4.998259413e+09; endcase
      12: case (k) 0: return 2.458383266e+09; 1: return 2.474372339e+09; 2: return 1.723487359e+08; default: return -4.567495926e+09; endcase
      13: case (k) 0: return 2.245853447e+09; 1: return 2.260460248e+09; 2: return 1.574490064e+08; default: return -4.172631099e+09; endcase
      14: case (k) 0: return 2.051073743e+09; 1: return 2.064413717e+09; 2: return 1.437936760e+08; default: return -3.810744685e+09; endcase
      15: case (k) 0: return 1.872825383e+09; 1: return 1.885006047e+09; 2: return 1.312973009e+08; default: return -3.479572296e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
