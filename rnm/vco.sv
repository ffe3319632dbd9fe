`timescale 1ns / 1fs
// vco: the banded ring. Its frequency is the band's cubic in vctrl (BAND_FIT, measured with the
// fixed leg settled) times the share of the ring's current that is there: the fixed leg carries
// FIX_SHARE of it and follows the bias through the filter Rpb Cpb (BIAS_TAU_S), or through hold's
// switch across Rpb (BYPASS_TAU_S) while hold is high; it starts off, as pbf starts at vdd.
// Outside the window the curve goes on along its edge slope. The legs sit on vreg: below the rail's
// level the rate falls as 1 - RAIL_PUSH_PER_V d - RAIL_BEND_PER_V2 d^2 (d the deficit), and where
// that reaches zero the ring stands still. band_scale (1 in the product) lets a bench move the whole
// band table; dtemp is the die's drift from calibration in C.
module rnm_vco
  import ocaclk7_params::*;
(
  input  real        vctrl,
  input  logic [3:0] b,
  input  logic       hold,
  input  real        ibias,       // the bias current over its settled value
  input  real        vreg,        // V, the legs' rail
  input  real        band_scale,
  input  real        dtemp,
  output real        outp,
  output real        outn
);
  localparam real FIX_SHARE = 0.95;  // the fixed leg's share of the ring's current (DR-8)
  localparam real F_FLOOR = 0.02;    // least frequency, of the band's f0: where the edge slope runs out
  localparam real STILL_NS = 0.1;    // how often a stopped ring looks at its rail again
  localparam real RAIL_LEVEL = VREG_GAIN * VREF_LEVEL;

  real leg;      // the fixed leg's current over its settled value
  real t_last;   // ns
  real f;

  function automatic real poly(input int code, input real x);
    return band_fit(code, 0) + band_fit(code, 1) * x + band_fit(code, 2) * x * x + band_fit(code, 3) * x * x * x;
  endfunction

  function automatic real slope(input int code, input real x);
    return band_fit(code, 1) + 2.0 * band_fit(code, 2) * x + 3.0 * band_fit(code, 3) * x * x;
  endfunction

  function automatic real curve(input int code, input real v);
    real x, lo, hi;
    lo = WINDOW_LO - V_MID;
    hi = WINDOW_HI - V_MID;
    x = v - V_MID;
    if (x < lo) return poly(code, lo) + slope(code, lo) * (x - lo);
    if (x > hi) return poly(code, hi) + slope(code, hi) * (x - hi);
    return poly(code, x);
  endfunction

  function automatic real rail_share(input real v);
    real d, share;
    d = RAIL_LEVEL - v;
    if (d < 0.0) return 1.0 - RAIL_PUSH_PER_V * d;
    share = 1.0 - RAIL_PUSH_PER_V * d - RAIL_BEND_PER_V2 * d * d;
    return share > 0.0 ? share : 0.0;
  endfunction

  initial begin
    leg = 0.0;
    t_last = 0.0;
    outp = 0.0;
    outn = VDD;
  end

  always begin
    real dt, tau, f_min, share;
    int code;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    tau = (hold === 1'b1) ? BYPASS_TAU_S : BIAS_TAU_S;
    leg = ibias + (leg - ibias) * $exp(-dt / tau);
    code = $isunknown(b) ? 0 : int'(b);
    f_min = F_FLOOR * band_fit(code, 0);
    share = rail_share(vreg);
    if (share <= 0.0) #(STILL_NS);
    else begin
      f = band_scale * curve(code, vctrl) * (1.0 + FINE_DRIFT_PCT_PER_20C / 100.0 * dtemp / 20.0)
          * (FIX_SHARE * leg + 1.0 - FIX_SHARE) * share;
      if (f < f_min) f = f_min;
      #(0.5e9 / f);
      outp = VDD - outp;
      outn = VDD - outp;
    end
  end
endmodule
