// GENERATED FILE, do not edit: written by model/icp_table.py (committed with it); rerun it to change this file.
// Source: make tables' commands on the ring runs of commit afe7b90 (vring started at its running level, DR-40; build/tables: the vco bench at tt, ss and ff, the model bench at tt, ss and ff, 2026-12-23).
// Pump table of N and found band (DR-10, DR-18): each code sets Icp = code x 1.033 uA (tt) so that the
// loop's -3 dB bandwidth by model/loop.py, at the ring's Kv/f at N's lock point in that band (for a band
// tt does not keep for N, the gain a code unit of the corner that keeps it, as an equivalent Kv/f), comes nearest
// 8 MHz with at least 60 degrees of margin. End stops (DR-7) on the 128-cycle count at hold's
// level (0.3217 V at tt): below REACH_FAST_MIN at code 0, or above REACH_SLOW_MAX at code 15, N is out of reach.

// End stops from make tables' commands on the ring runs of commit afe7b90 (vring started at its running level, DR-40; build/tables: the vco bench at tt, ss and ff, the model bench at tt, ss and ff, 2026-12-23).
// End stops at tt: code 0 reaches N at a count of 113.48, code 15 at 146.01 (hold's level 0.3217 V); N is flagged 0.4 % above and 2.7 % below the reach
// End stops at ss: code 0 reaches N at a count of 113.72, code 15 at 142.27 (hold's level 0.3066 V); N is flagged 0.6 % above and 5.2 % below the reach
// End stops at ff: code 0 reaches N at a count of 114.58, code 15 at 149.64 (hold's level 0.3378 V); N is flagged 1.4 % above and 0.2 % below the reach
localparam int unsigned REACH_FAST_MIN = 113;
localparam int unsigned REACH_SLOW_MAX = 150;

function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);
  logic [5:0] code;
  case ({n, band})
    {5'd12, 4'd0}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd1}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd2}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd3}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd4}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd5}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd6}: code = 6'd23;  // Kv/f 0.738 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd7}: code = 6'd20;  // Kv/f 0.852 /V at 0.200 V: 7.84 MHz, 69.9 deg
    {5'd12, 4'd8}: code = 6'd18;  // Kv/f 0.965 /V at 0.200 V: 8.02 MHz, 69.9 deg
    {5'd12, 4'd9}: code = 6'd16;  // Kv/f 1.079 /V at 0.264 V: 7.96 MHz, 69.9 deg
    {5'd12, 4'd10}: code = 6'd17;  // Kv/f 1.021 /V at 0.348 V: 8.01 MHz, 69.9 deg
    {5'd12, 4'd11}: code = 6'd15;  // Kv/f 1.125 /V at 0.440 V: 7.77 MHz, 69.9 deg
    {5'd12, 4'd12}: code = 6'd14;  // Kv/f 1.229 /V at 0.450 V: 7.93 MHz, 69.9 deg
    {5'd12, 4'd13}: code = 6'd13;  // Kv/f 1.334 /V at 0.450 V: 8.00 MHz, 69.9 deg
    {5'd12, 4'd14}: code = 6'd12;  // Kv/f 1.438 /V at 0.450 V: 7.96 MHz, 69.9 deg
    {5'd12, 4'd15}: code = 6'd12;  // Kv/f 1.438 /V at 0.450 V: 7.96 MHz, 69.9 deg
    {5'd13, 4'd0}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd1}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd2}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd3}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd4}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd5}: code = 6'd23;  // Kv/f 0.749 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd6}: code = 6'd20;  // Kv/f 0.859 /V at 0.200 V: 7.92 MHz, 69.9 deg
    {5'd13, 4'd7}: code = 6'd18;  // Kv/f 0.969 /V at 0.200 V: 8.05 MHz, 69.9 deg
    {5'd13, 4'd8}: code = 6'd16;  // Kv/f 1.078 /V at 0.256 V: 7.96 MHz, 69.9 deg
    {5'd13, 4'd9}: code = 6'd17;  // Kv/f 1.027 /V at 0.339 V: 8.06 MHz, 69.9 deg
    {5'd13, 4'd10}: code = 6'd16;  // Kv/f 1.094 /V at 0.430 V: 8.08 MHz, 69.8 deg
    {5'd13, 4'd11}: code = 6'd15;  // Kv/f 1.160 /V at 0.450 V: 8.03 MHz, 69.9 deg
    {5'd13, 4'd12}: code = 6'd14;  // Kv/f 1.227 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd13, 4'd13}: code = 6'd13;  // Kv/f 1.293 /V at 0.450 V: 7.73 MHz, 69.9 deg
    {5'd13, 4'd14}: code = 6'd13;  // Kv/f 1.359 /V at 0.450 V: 8.17 MHz, 69.8 deg
    {5'd13, 4'd15}: code = 6'd13;  // Kv/f 1.359 /V at 0.450 V: 8.17 MHz, 69.8 deg
    {5'd14, 4'd0}: code = 6'd23;  // Kv/f 0.763 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd1}: code = 6'd23;  // Kv/f 0.763 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd2}: code = 6'd23;  // Kv/f 0.763 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd3}: code = 6'd23;  // Kv/f 0.763 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd4}: code = 6'd23;  // Kv/f 0.763 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd5}: code = 6'd20;  // Kv/f 0.868 /V at 0.200 V: 8.01 MHz, 69.9 deg
    {5'd14, 4'd6}: code = 6'd18;  // Kv/f 0.973 /V at 0.200 V: 8.09 MHz, 69.8 deg
    {5'd14, 4'd7}: code = 6'd16;  // Kv/f 1.078 /V at 0.244 V: 7.95 MHz, 69.9 deg
    {5'd14, 4'd8}: code = 6'd17;  // Kv/f 1.038 /V at 0.326 V: 8.16 MHz, 69.8 deg
    {5'd14, 4'd9}: code = 6'd16;  // Kv/f 1.105 /V at 0.415 V: 8.18 MHz, 69.8 deg
    {5'd14, 4'd10}: code = 6'd15;  // Kv/f 1.173 /V at 0.450 V: 8.13 MHz, 69.8 deg
    {5'd14, 4'd11}: code = 6'd14;  // Kv/f 1.240 /V at 0.450 V: 8.01 MHz, 69.9 deg
    {5'd14, 4'd12}: code = 6'd13;  // Kv/f 1.307 /V at 0.450 V: 7.83 MHz, 69.9 deg
    {5'd14, 4'd13}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd14, 4'd14}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd14, 4'd15}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd15, 4'd0}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd15, 4'd1}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd15, 4'd2}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd15, 4'd3}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd15, 4'd4}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd15, 4'd5}: code = 6'd20;  // Kv/f 0.887 /V at 0.200 V: 8.20 MHz, 69.8 deg
    {5'd15, 4'd6}: code = 6'd16;  // Kv/f 1.075 /V at 0.227 V: 7.93 MHz, 69.9 deg
    {5'd15, 4'd7}: code = 6'd17;  // Kv/f 1.050 /V at 0.308 V: 8.26 MHz, 69.8 deg
    {5'd15, 4'd8}: code = 6'd16;  // Kv/f 1.119 /V at 0.395 V: 8.29 MHz, 69.8 deg
    {5'd15, 4'd9}: code = 6'd15;  // Kv/f 1.188 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd15, 4'd10}: code = 6'd14;  // Kv/f 1.257 /V at 0.450 V: 8.13 MHz, 69.8 deg
    {5'd15, 4'd11}: code = 6'd13;  // Kv/f 1.325 /V at 0.450 V: 7.94 MHz, 69.9 deg
    {5'd15, 4'd12}: code = 6'd12;  // Kv/f 1.394 /V at 0.450 V: 7.69 MHz, 69.9 deg
    {5'd15, 4'd13}: code = 6'd12;  // Kv/f 1.394 /V at 0.450 V: 7.69 MHz, 69.9 deg
    {5'd15, 4'd14}: code = 6'd12;  // Kv/f 1.394 /V at 0.450 V: 7.69 MHz, 69.9 deg
    {5'd15, 4'd15}: code = 6'd12;  // Kv/f 1.394 /V at 0.450 V: 7.69 MHz, 69.9 deg
    {5'd16, 4'd0}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd16, 4'd1}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd16, 4'd2}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd16, 4'd3}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd16, 4'd4}: code = 6'd21;  // Kv/f 0.839 /V at 0.200 V: 8.14 MHz, 69.8 deg
    {5'd16, 4'd5}: code = 6'd18;  // Kv/f 0.950 /V at 0.206 V: 7.88 MHz, 69.9 deg
    {5'd16, 4'd6}: code = 6'd16;  // Kv/f 1.061 /V at 0.287 V: 7.82 MHz, 69.9 deg
    {5'd16, 4'd7}: code = 6'd18;  // Kv/f 0.987 /V at 0.371 V: 8.22 MHz, 69.8 deg
    {5'd16, 4'd8}: code = 6'd16;  // Kv/f 1.093 /V at 0.450 V: 8.08 MHz, 69.8 deg
    {5'd16, 4'd9}: code = 6'd14;  // Kv/f 1.200 /V at 0.450 V: 7.73 MHz, 69.9 deg
    {5'd16, 4'd10}: code = 6'd13;  // Kv/f 1.307 /V at 0.450 V: 7.82 MHz, 69.9 deg
    {5'd16, 4'd11}: code = 6'd12;  // Kv/f 1.414 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd16, 4'd12}: code = 6'd12;  // Kv/f 1.414 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd16, 4'd13}: code = 6'd12;  // Kv/f 1.414 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd16, 4'd14}: code = 6'd12;  // Kv/f 1.414 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd16, 4'd15}: code = 6'd12;  // Kv/f 1.414 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd17, 4'd0}: code = 6'd23;  // Kv/f 0.754 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd1}: code = 6'd23;  // Kv/f 0.754 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd2}: code = 6'd23;  // Kv/f 0.754 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd3}: code = 6'd20;  // Kv/f 0.859 /V at 0.200 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd4}: code = 6'd18;  // Kv/f 0.964 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd5}: code = 6'd16;  // Kv/f 1.069 /V at 0.263 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd6}: code = 6'd17;  // Kv/f 1.014 /V at 0.345 V: 7.95 MHz, 69.9 deg
    {5'd17, 4'd7}: code = 6'd16;  // Kv/f 1.118 /V at 0.436 V: 8.28 MHz, 69.8 deg
    {5'd17, 4'd8}: code = 6'd14;  // Kv/f 1.223 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd17, 4'd9}: code = 6'd13;  // Kv/f 1.327 /V at 0.450 V: 7.95 MHz, 69.9 deg
    {5'd17, 4'd10}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd11}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd12}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd13}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd14}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd17, 4'd15}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd18, 4'd0}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.8 deg
    {5'd18, 4'd1}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.8 deg
    {5'd18, 4'd2}: code = 6'd25;  // Kv/f 0.699 /V at 0.200 V: 8.07 MHz, 69.8 deg
    {5'd18, 4'd3}: code = 6'd20;  // Kv/f 0.884 /V at 0.200 V: 8.17 MHz, 69.8 deg
    {5'd18, 4'd4}: code = 6'd16;  // Kv/f 1.069 /V at 0.237 V: 7.88 MHz, 69.9 deg
    {5'd18, 4'd5}: code = 6'd17;  // Kv/f 1.038 /V at 0.317 V: 8.15 MHz, 69.8 deg
    {5'd18, 4'd6}: code = 6'd16;  // Kv/f 1.105 /V at 0.404 V: 8.18 MHz, 69.8 deg
    {5'd18, 4'd7}: code = 6'd15;  // Kv/f 1.173 /V at 0.450 V: 8.13 MHz, 69.8 deg
    {5'd18, 4'd8}: code = 6'd14;  // Kv/f 1.240 /V at 0.450 V: 8.01 MHz, 69.9 deg
    {5'd18, 4'd9}: code = 6'd13;  // Kv/f 1.307 /V at 0.450 V: 7.83 MHz, 69.9 deg
    {5'd18, 4'd10}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd18, 4'd11}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd18, 4'd12}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd18, 4'd13}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd18, 4'd14}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd18, 4'd15}: code = 6'd13;  // Kv/f 1.375 /V at 0.450 V: 8.27 MHz, 69.8 deg
    {5'd19, 4'd0}: code = 6'd24;  // Kv/f 0.737 /V at 0.200 V: 8.18 MHz, 69.8 deg
    {5'd19, 4'd1}: code = 6'd24;  // Kv/f 0.737 /V at 0.200 V: 8.18 MHz, 69.8 deg
    {5'd19, 4'd2}: code = 6'd21;  // Kv/f 0.843 /V at 0.200 V: 8.19 MHz, 69.8 deg
    {5'd19, 4'd3}: code = 6'd18;  // Kv/f 0.949 /V at 0.208 V: 7.87 MHz, 69.9 deg
    {5'd19, 4'd4}: code = 6'd16;  // Kv/f 1.055 /V at 0.287 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd5}: code = 6'd18;  // Kv/f 0.983 /V at 0.370 V: 8.18 MHz, 69.8 deg
    {5'd19, 4'd6}: code = 6'd16;  // Kv/f 1.089 /V at 0.450 V: 8.04 MHz, 69.9 deg
    {5'd19, 4'd7}: code = 6'd15;  // Kv/f 1.195 /V at 0.450 V: 8.30 MHz, 69.8 deg
    {5'd19, 4'd8}: code = 6'd13;  // Kv/f 1.301 /V at 0.450 V: 7.78 MHz, 69.9 deg
    {5'd19, 4'd9}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd10}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd11}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd12}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd13}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd14}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd15}: code = 6'd12;  // Kv/f 1.407 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd20, 4'd0}: code = 6'd23;  // Kv/f 0.767 /V at 0.200 V: 8.15 MHz, 69.8 deg
    {5'd20, 4'd1}: code = 6'd20;  // Kv/f 0.866 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd20, 4'd2}: code = 6'd18;  // Kv/f 0.964 /V at 0.200 V: 8.01 MHz, 69.9 deg
    {5'd20, 4'd3}: code = 6'd16;  // Kv/f 1.063 /V at 0.256 V: 7.83 MHz, 69.9 deg
    {5'd20, 4'd4}: code = 6'd17;  // Kv/f 1.017 /V at 0.337 V: 7.97 MHz, 69.9 deg
    {5'd20, 4'd5}: code = 6'd15;  // Kv/f 1.120 /V at 0.425 V: 7.73 MHz, 69.9 deg
    {5'd20, 4'd6}: code = 6'd14;  // Kv/f 1.224 /V at 0.450 V: 7.90 MHz, 69.9 deg
    {5'd20, 4'd7}: code = 6'd13;  // Kv/f 1.328 /V at 0.450 V: 7.96 MHz, 69.9 deg
    {5'd20, 4'd8}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd9}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd10}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd11}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd12}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd13}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd14}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd15}: code = 6'd12;  // Kv/f 1.431 /V at 0.450 V: 7.92 MHz, 69.9 deg
    default: code = 6'd16;  // N outside 12..20 is refused by the register block
  endcase
  return code;
endfunction
