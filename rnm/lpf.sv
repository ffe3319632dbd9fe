`timescale 1ns / 1fs
// lpf: the loop filter, series R + C1 from vctrl to ground with the ripple capacitor C2 across,
// solved exactly between events. With a constant current I into vctrl the charge grows as I t and
// the difference d = v(C2) - v(C1) relaxes to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2).
// While the pump parks vctrl, C2 sits at the park level and C1 follows it through R (tau R C1).
// Sampled every STEP_NS besides the pump's events, so the ring reads a fresh vctrl.
module rnm_lpf
  import ocaclk7_params::*;
(
  input  real  icp,     // A into vctrl
  input  logic park,
  input  real  vpark,
  output real  vctrl
);
  localparam real CT = C1 + C2;
  localparam real TAU_RIPPLE = R * C1 * C2 / CT;
  localparam real TAU_PARK = R * C1;
  localparam real STEP_NS = 0.05;  // a quarter of the ring's shortest half period, 1.5 % of the ripple tau

  real v1, v2;         // C1's and C2's voltages
  real i_now;          // the current since t_last
  logic parked;
  real v_park_now;
  real t_last;         // ns

  task automatic advance();
    real dt, q, d_inf, d;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    if (dt <= 0.0) return;
    if (parked) begin
      v1 = v_park_now + (v1 - v_park_now) * $exp(-dt / TAU_PARK);
      v2 = v_park_now;
    end else begin
      q = C1 * v1 + C2 * v2 + i_now * dt;
      d_inf = i_now * R * C1 / CT;
      d = d_inf + (v2 - v1 - d_inf) * $exp(-dt / TAU_RIPPLE);
      v2 = (q + C1 * d) / CT;
      v1 = (q - C2 * d) / CT;
    end
    vctrl = v2;
  endtask

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    vctrl = 0.0;
    i_now = 0.0;
    parked = 1'b0;
    v_park_now = 0.0;
    t_last = 0.0;
  end

  always @(icp, park, vpark) begin
    advance();
    i_now = icp;
    parked = park;
    v_park_now = vpark;
    if (parked) begin
      v2 = v_park_now;
      vctrl = v2;
    end
  end

  always begin
    #(STEP_NS);
    advance();
  end
endmodule
