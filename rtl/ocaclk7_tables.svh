// GENERATED FILE, do not edit: written by model/icp_table.py (committed with it); rerun it to change this file.
// Source: make tables on the working tree of 3f9f2b8 with the ring runs timing the fifth period (2026-12-23, build/tables: the vco and model benches at tt, ss and ff).
// Pump table of N and found band (DR-10, DR-18): each code sets Icp = code x 1.033 uA (tt) so that the
// loop's -3 dB bandwidth by model/loop.py, at the ring's Kv/f at N's lock point in that band (for a band
// tt does not keep for N, the gain a code unit of the corner that keeps it, as an equivalent Kv/f), comes nearest
// 8 MHz with at least 60 degrees of margin. End stops (DR-7) on the 128-cycle count at hold's
// level (0.3217 V at tt): below REACH_FAST_MIN at code 0, or above REACH_SLOW_MAX at code 15, N is out of reach.

// End stops from make tables on the working tree of 3f9f2b8 with the ring runs timing the fifth period (2026-12-23, build/tables: the vco and model benches at tt, ss and ff).
// End stops at tt: code 0 reaches N at a count of 113.62, code 15 at 145.99 (hold's level 0.3217 V); N is flagged 0.5 % above and 2.7 % below the reach
// End stops at ss: code 0 reaches N at a count of 114.06, code 15 at 142.26 (hold's level 0.3066 V); N is flagged 0.9 % above and 5.2 % below the reach
// End stops at ff: code 0 reaches N at a count of 114.59, code 15 at 149.59 (hold's level 0.3378 V); N is flagged 1.4 % above and 0.3 % below the reach
localparam int unsigned REACH_FAST_MIN = 113;
localparam int unsigned REACH_SLOW_MAX = 150;

function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);
  logic [5:0] code;
  case ({n, band})
    {5'd12, 4'd0}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd1}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd2}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd3}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd4}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd5}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd6}: code = 6'd24;  // Kv/f 0.728 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd12, 4'd7}: code = 6'd21;  // Kv/f 0.844 /V at 0.200 V: 8.20 MHz, 69.8 deg
    {5'd12, 4'd8}: code = 6'd18;  // Kv/f 0.961 /V at 0.200 V: 7.98 MHz, 69.9 deg
    {5'd12, 4'd9}: code = 6'd16;  // Kv/f 1.077 /V at 0.263 V: 7.95 MHz, 69.9 deg
    {5'd12, 4'd10}: code = 6'd17;  // Kv/f 1.020 /V at 0.347 V: 8.00 MHz, 69.9 deg
    {5'd12, 4'd11}: code = 6'd15;  // Kv/f 1.124 /V at 0.440 V: 7.76 MHz, 69.9 deg
    {5'd12, 4'd12}: code = 6'd14;  // Kv/f 1.228 /V at 0.450 V: 7.92 MHz, 69.9 deg
    {5'd12, 4'd13}: code = 6'd13;  // Kv/f 1.332 /V at 0.450 V: 7.99 MHz, 69.9 deg
    {5'd12, 4'd14}: code = 6'd12;  // Kv/f 1.436 /V at 0.450 V: 7.95 MHz, 69.9 deg
    {5'd12, 4'd15}: code = 6'd12;  // Kv/f 1.436 /V at 0.450 V: 7.95 MHz, 69.9 deg
    {5'd13, 4'd0}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd1}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd2}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd3}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd4}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd5}: code = 6'd23;  // Kv/f 0.739 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd13, 4'd6}: code = 6'd20;  // Kv/f 0.852 /V at 0.200 V: 7.84 MHz, 69.9 deg
    {5'd13, 4'd7}: code = 6'd18;  // Kv/f 0.964 /V at 0.200 V: 8.01 MHz, 69.9 deg
    {5'd13, 4'd8}: code = 6'd16;  // Kv/f 1.077 /V at 0.256 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd9}: code = 6'd17;  // Kv/f 1.027 /V at 0.339 V: 8.06 MHz, 69.9 deg
    {5'd13, 4'd10}: code = 6'd16;  // Kv/f 1.092 /V at 0.430 V: 8.07 MHz, 69.8 deg
    {5'd13, 4'd11}: code = 6'd15;  // Kv/f 1.158 /V at 0.450 V: 8.02 MHz, 69.9 deg
    {5'd13, 4'd12}: code = 6'd14;  // Kv/f 1.224 /V at 0.450 V: 7.90 MHz, 69.9 deg
    {5'd13, 4'd13}: code = 6'd13;  // Kv/f 1.290 /V at 0.450 V: 7.71 MHz, 69.9 deg
    {5'd13, 4'd14}: code = 6'd13;  // Kv/f 1.356 /V at 0.450 V: 8.15 MHz, 69.8 deg
    {5'd13, 4'd15}: code = 6'd13;  // Kv/f 1.356 /V at 0.450 V: 8.15 MHz, 69.8 deg
    {5'd14, 4'd0}: code = 6'd23;  // Kv/f 0.753 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd14, 4'd1}: code = 6'd23;  // Kv/f 0.753 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd14, 4'd2}: code = 6'd23;  // Kv/f 0.753 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd14, 4'd3}: code = 6'd23;  // Kv/f 0.753 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd14, 4'd4}: code = 6'd23;  // Kv/f 0.753 /V at 0.200 V: 7.99 MHz, 69.9 deg
    {5'd14, 4'd5}: code = 6'd20;  // Kv/f 0.861 /V at 0.200 V: 7.94 MHz, 69.9 deg
    {5'd14, 4'd6}: code = 6'd18;  // Kv/f 0.969 /V at 0.200 V: 8.05 MHz, 69.9 deg
    {5'd14, 4'd7}: code = 6'd16;  // Kv/f 1.077 /V at 0.243 V: 7.94 MHz, 69.9 deg
    {5'd14, 4'd8}: code = 6'd17;  // Kv/f 1.038 /V at 0.326 V: 8.15 MHz, 69.8 deg
    {5'd14, 4'd9}: code = 6'd16;  // Kv/f 1.105 /V at 0.415 V: 8.17 MHz, 69.8 deg
    {5'd14, 4'd10}: code = 6'd15;  // Kv/f 1.172 /V at 0.450 V: 8.12 MHz, 69.8 deg
    {5'd14, 4'd11}: code = 6'd14;  // Kv/f 1.238 /V at 0.450 V: 8.00 MHz, 69.9 deg
    {5'd14, 4'd12}: code = 6'd13;  // Kv/f 1.305 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd14, 4'd13}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.25 MHz, 69.8 deg
    {5'd14, 4'd14}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.25 MHz, 69.8 deg
    {5'd14, 4'd15}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.25 MHz, 69.8 deg
    {5'd15, 4'd0}: code = 6'd25;  // Kv/f 0.690 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd15, 4'd1}: code = 6'd25;  // Kv/f 0.690 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd15, 4'd2}: code = 6'd25;  // Kv/f 0.690 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd15, 4'd3}: code = 6'd25;  // Kv/f 0.690 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd15, 4'd4}: code = 6'd25;  // Kv/f 0.690 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd15, 4'd5}: code = 6'd20;  // Kv/f 0.881 /V at 0.200 V: 8.15 MHz, 69.8 deg
    {5'd15, 4'd6}: code = 6'd16;  // Kv/f 1.073 /V at 0.226 V: 7.91 MHz, 69.9 deg
    {5'd15, 4'd7}: code = 6'd17;  // Kv/f 1.050 /V at 0.308 V: 8.26 MHz, 69.8 deg
    {5'd15, 4'd8}: code = 6'd16;  // Kv/f 1.118 /V at 0.395 V: 8.28 MHz, 69.8 deg
    {5'd15, 4'd9}: code = 6'd15;  // Kv/f 1.187 /V at 0.450 V: 8.23 MHz, 69.8 deg
    {5'd15, 4'd10}: code = 6'd14;  // Kv/f 1.255 /V at 0.450 V: 8.12 MHz, 69.8 deg
    {5'd15, 4'd11}: code = 6'd13;  // Kv/f 1.324 /V at 0.450 V: 7.93 MHz, 69.9 deg
    {5'd15, 4'd12}: code = 6'd12;  // Kv/f 1.392 /V at 0.450 V: 7.68 MHz, 69.9 deg
    {5'd15, 4'd13}: code = 6'd12;  // Kv/f 1.392 /V at 0.450 V: 7.68 MHz, 69.9 deg
    {5'd15, 4'd14}: code = 6'd12;  // Kv/f 1.392 /V at 0.450 V: 7.68 MHz, 69.9 deg
    {5'd15, 4'd15}: code = 6'd12;  // Kv/f 1.392 /V at 0.450 V: 7.68 MHz, 69.9 deg
    {5'd16, 4'd0}: code = 6'd24;  // Kv/f 0.719 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd16, 4'd1}: code = 6'd24;  // Kv/f 0.719 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd16, 4'd2}: code = 6'd24;  // Kv/f 0.719 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd16, 4'd3}: code = 6'd24;  // Kv/f 0.719 /V at 0.200 V: 7.95 MHz, 69.9 deg
    {5'd16, 4'd4}: code = 6'd21;  // Kv/f 0.832 /V at 0.200 V: 8.07 MHz, 69.9 deg
    {5'd16, 4'd5}: code = 6'd18;  // Kv/f 0.946 /V at 0.205 V: 7.84 MHz, 69.9 deg
    {5'd16, 4'd6}: code = 6'd16;  // Kv/f 1.060 /V at 0.287 V: 7.80 MHz, 69.9 deg
    {5'd16, 4'd7}: code = 6'd18;  // Kv/f 0.986 /V at 0.371 V: 8.21 MHz, 69.8 deg
    {5'd16, 4'd8}: code = 6'd16;  // Kv/f 1.092 /V at 0.450 V: 8.07 MHz, 69.9 deg
    {5'd16, 4'd9}: code = 6'd14;  // Kv/f 1.199 /V at 0.450 V: 7.72 MHz, 69.9 deg
    {5'd16, 4'd10}: code = 6'd13;  // Kv/f 1.306 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd16, 4'd11}: code = 6'd12;  // Kv/f 1.412 /V at 0.450 V: 7.80 MHz, 69.9 deg
    {5'd16, 4'd12}: code = 6'd12;  // Kv/f 1.412 /V at 0.450 V: 7.80 MHz, 69.9 deg
    {5'd16, 4'd13}: code = 6'd12;  // Kv/f 1.412 /V at 0.450 V: 7.80 MHz, 69.9 deg
    {5'd16, 4'd14}: code = 6'd12;  // Kv/f 1.412 /V at 0.450 V: 7.80 MHz, 69.9 deg
    {5'd16, 4'd15}: code = 6'd12;  // Kv/f 1.412 /V at 0.450 V: 7.80 MHz, 69.9 deg
    {5'd17, 4'd0}: code = 6'd23;  // Kv/f 0.746 /V at 0.200 V: 7.90 MHz, 69.9 deg
    {5'd17, 4'd1}: code = 6'd23;  // Kv/f 0.746 /V at 0.200 V: 7.90 MHz, 69.9 deg
    {5'd17, 4'd2}: code = 6'd23;  // Kv/f 0.746 /V at 0.200 V: 7.90 MHz, 69.9 deg
    {5'd17, 4'd3}: code = 6'd20;  // Kv/f 0.853 /V at 0.200 V: 7.85 MHz, 69.9 deg
    {5'd17, 4'd4}: code = 6'd18;  // Kv/f 0.959 /V at 0.200 V: 7.96 MHz, 69.9 deg
    {5'd17, 4'd5}: code = 6'd16;  // Kv/f 1.066 /V at 0.262 V: 7.86 MHz, 69.9 deg
    {5'd17, 4'd6}: code = 6'd17;  // Kv/f 1.013 /V at 0.345 V: 7.94 MHz, 69.9 deg
    {5'd17, 4'd7}: code = 6'd16;  // Kv/f 1.117 /V at 0.436 V: 8.27 MHz, 69.8 deg
    {5'd17, 4'd8}: code = 6'd14;  // Kv/f 1.221 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd9}: code = 6'd13;  // Kv/f 1.326 /V at 0.450 V: 7.94 MHz, 69.9 deg
    {5'd17, 4'd10}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd17, 4'd11}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd17, 4'd12}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd17, 4'd13}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd17, 4'd14}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd17, 4'd15}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd18, 4'd0}: code = 6'd25;  // Kv/f 0.692 /V at 0.200 V: 7.98 MHz, 69.9 deg
    {5'd18, 4'd1}: code = 6'd25;  // Kv/f 0.692 /V at 0.200 V: 7.98 MHz, 69.9 deg
    {5'd18, 4'd2}: code = 6'd25;  // Kv/f 0.692 /V at 0.200 V: 7.98 MHz, 69.9 deg
    {5'd18, 4'd3}: code = 6'd20;  // Kv/f 0.879 /V at 0.200 V: 8.12 MHz, 69.8 deg
    {5'd18, 4'd4}: code = 6'd16;  // Kv/f 1.067 /V at 0.236 V: 7.86 MHz, 69.9 deg
    {5'd18, 4'd5}: code = 6'd17;  // Kv/f 1.036 /V at 0.316 V: 8.14 MHz, 69.8 deg
    {5'd18, 4'd6}: code = 6'd16;  // Kv/f 1.104 /V at 0.403 V: 8.16 MHz, 69.8 deg
    {5'd18, 4'd7}: code = 6'd15;  // Kv/f 1.171 /V at 0.450 V: 8.11 MHz, 69.8 deg
    {5'd18, 4'd8}: code = 6'd14;  // Kv/f 1.238 /V at 0.450 V: 7.99 MHz, 69.9 deg
    {5'd18, 4'd9}: code = 6'd13;  // Kv/f 1.305 /V at 0.450 V: 7.81 MHz, 69.9 deg
    {5'd18, 4'd10}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd18, 4'd11}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd18, 4'd12}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd18, 4'd13}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd18, 4'd14}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd18, 4'd15}: code = 6'd13;  // Kv/f 1.372 /V at 0.450 V: 8.26 MHz, 69.8 deg
    {5'd19, 4'd0}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.08 MHz, 69.8 deg
    {5'd19, 4'd1}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.08 MHz, 69.8 deg
    {5'd19, 4'd2}: code = 6'd21;  // Kv/f 0.837 /V at 0.200 V: 8.12 MHz, 69.8 deg
    {5'd19, 4'd3}: code = 6'd18;  // Kv/f 0.945 /V at 0.206 V: 7.83 MHz, 69.9 deg
    {5'd19, 4'd4}: code = 6'd16;  // Kv/f 1.053 /V at 0.286 V: 7.75 MHz, 69.9 deg
    {5'd19, 4'd5}: code = 6'd18;  // Kv/f 0.981 /V at 0.370 V: 8.16 MHz, 69.8 deg
    {5'd19, 4'd6}: code = 6'd16;  // Kv/f 1.087 /V at 0.450 V: 8.03 MHz, 69.9 deg
    {5'd19, 4'd7}: code = 6'd15;  // Kv/f 1.193 /V at 0.450 V: 8.29 MHz, 69.8 deg
    {5'd19, 4'd8}: code = 6'd13;  // Kv/f 1.299 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd19, 4'd9}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd10}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd11}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd12}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd13}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd14}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd19, 4'd15}: code = 6'd12;  // Kv/f 1.405 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd20, 4'd0}: code = 6'd23;  // Kv/f 0.760 /V at 0.200 V: 8.07 MHz, 69.8 deg
    {5'd20, 4'd1}: code = 6'd20;  // Kv/f 0.860 /V at 0.200 V: 7.93 MHz, 69.9 deg
    {5'd20, 4'd2}: code = 6'd18;  // Kv/f 0.960 /V at 0.200 V: 7.97 MHz, 69.9 deg
    {5'd20, 4'd3}: code = 6'd16;  // Kv/f 1.059 /V at 0.255 V: 7.80 MHz, 69.9 deg
    {5'd20, 4'd4}: code = 6'd17;  // Kv/f 1.015 /V at 0.336 V: 7.95 MHz, 69.9 deg
    {5'd20, 4'd5}: code = 6'd16;  // Kv/f 1.119 /V at 0.424 V: 8.29 MHz, 69.8 deg
    {5'd20, 4'd6}: code = 6'd14;  // Kv/f 1.222 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd20, 4'd7}: code = 6'd13;  // Kv/f 1.326 /V at 0.450 V: 7.95 MHz, 69.9 deg
    {5'd20, 4'd8}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd9}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd10}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd11}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd12}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd13}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd14}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd15}: code = 6'd12;  // Kv/f 1.430 /V at 0.450 V: 7.91 MHz, 69.9 deg
    default: code = 6'd16;  // N outside 12..20 is refused by the register block
  endcase
  return code;
endfunction
