// ocaclk7_params: the real-number models' parameters at corner tt.
// GENERATED FILE, do not edit: written by model/rnmparams.py from the model bench at tt (python3 model/measure.py model --corner tt, commit be05838, 2026-12-22, its folder's ocaclk7_params.svh read back by rnmparams.read).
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
  localparam real V_HOLD = 3.217598975e-01;          // V, hold's level of vctrl
  localparam real ICP_LSB = 9.928114770e-07;         // A a code unit, mean of up and down
  localparam real ICP_UPDN_RATIO = 9.994388175e-01;  // i_up / i_dn
  localparam real R = 8.000000000e+03;               // Ohm
  localparam real C1 = 2.200000000e-11;              // F
  localparam real C2 = 4.400000000e-13;              // F
  localparam real PFD_RESET_S = 6.156700000e-11;     // s
  localparam real BIAS_TAU_S = 1.500000000e-06;      // s, Rpb Cpb
  localparam real BYPASS_TAU_S = 2.096989548e-09;    // s, hold's switch across Rpb
  localparam real BIAS_START_S = 6.679070000e-09;    // s, en to 95 % of the bias current
  localparam real FINE_DRIFT_PCT_PER_20C = -4.188752867e+00;  // %

  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.
  function automatic real band_fit(input int code, input int k);
    case (code)
       0: case (k) 0: return 7.449218474e+09; 1: return 6.871615749e+09; 2: return 1.262912605e+08; default: return -1.083911983e+10; endcase
       1: case (k) 0: return 6.942179572e+09; 1: return 6.403891985e+09; 2: return 1.176951128e+08; default: return -1.010134372e+10; endcase
       2: case (k) 0: return 6.461576722e+09; 1: return 5.960554455e+09; 2: return 1.095471520e+08; default: return -9.402033867e+09; endcase
       3: case (k) 0: return 6.009317463e+09; 1: return 5.543362791e+09; 2: return 1.018797179e+08; default: return -8.743965867e+09; endcase
       4: case (k) 0: return 5.582114819e+09; 1: return 5.149284886e+09; 2: return 9.463708428e+07; default: return -8.122356948e+09; endcase
       5: case (k) 0: return 5.178882812e+09; 1: return 4.777318965e+09; 2: return 8.780083983e+07; default: return -7.535626936e+09; endcase
       6: case (k) 0: return 4.800777318e+09; 1: return 4.428531280e+09; 2: return 8.139058088e+07; default: return -6.985457711e+09; endcase
       7: case (k) 0: return 4.446992544e+09; 1: return 4.102178518e+09; 2: return 7.539264631e+07; default: return -6.470676788e+09; endcase
       8: case (k) 0: return 4.116227694e+09; 1: return 3.797060745e+09; 2: return 6.978498290e+07; default: return -5.989391421e+09; endcase
       9: case (k) 0: return 3.807486495e+09; 1: return 3.512258937e+09; 2: return 6.455070022e+07; default: return -5.540151965e+09; endcase
      10: case (k) 0: return 3.520078756e+09; 1: return 3.247136421e+09; 2: return 5.967809705e+07; default: return -5.121954146e+09; endcase
      11: case (k) 0: return 3.252250135e+09; 1: return 3.000074884e+09; 2: return 5.513743090e+07; default: return -4.732245276e+09; endcase
      12: case (k) 0: return 3.003133613e+09; 1: return 2.770274533e+09; 2: return 5.091400267e+07; default: return -4.369763782e+09; endcase
      13: case (k) 0: return 2.772037510e+09; 1: return 2.557097322e+09; 2: return 4.699608589e+07; default: return -4.033503226e+09; endcase
      14: case (k) 0: return 2.557463970e+09; 1: return 2.359161535e+09; 2: return 4.335828644e+07; default: return -3.721284122e+09; endcase
      15: case (k) 0: return 2.358610405e+09; 1: return 2.175726817e+09; 2: return 3.998699756e+07; default: return -3.431938652e+09; endcase
      default: return 0.0;
    endcase
  endfunction
endpackage
`endif
