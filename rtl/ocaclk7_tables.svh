// GENERATED FILE, do not edit: written by model/icp_table.py (committed with it); rerun it to change this file.
// Source: make tables at the cells of commit 47fba4e (bias filter Cpb 3 pF, hold's amplifier A3 biased from nbias, the PFD's reset path of f9905f3; build/tables: the vco bench at tt, the model bench at tt, ss and ff, 2026-12-22).
// Pump table of N and found band (DR-10, DR-18): each code sets Icp = code x 1.031 uA (tt) so that the
// loop's -3 dB bandwidth by model/loop.py, at the ring's Kv/f at N's lock point in that band (for a band
// tt does not keep for N, the gain a code unit of the corner that keeps it, as an equivalent Kv/f), comes nearest
// 8 MHz with at least 60 degrees of margin. End stops (DR-7) on the 128-cycle count at hold's
// level (0.3217 V): below REACH_FAST_MIN at code 0, or above REACH_SLOW_MAX at code 15, N is out of reach.

// End stops from the vco bench at tt, ss and ff and the model bench at ss and ff by hand on the cells of ea851b9 (2026-12-23, build/tables of branch logic), hold's level at tt from tb/ocaclk7_params_tt.svh (the model bench at tt on the same cells, make tables of 47fba4e).
// End stops at tt: code 0 reaches N at a count of 114.51, code 15 at 145.94 (hold's level 0.3217 V); N is flagged 0.4 % above and 2.7 % below the reach
// End stops at ss: code 0 reaches N at a count of 115.10, code 15 at 142.18 (hold's level 0.3066 V); N is flagged 1.0 % above and 5.2 % below the reach
// End stops at ff: code 0 reaches N at a count of 115.26, code 15 at 149.56 (hold's level 0.3378 V); N is flagged 1.1 % above and 0.3 % below the reach
localparam int unsigned REACH_FAST_MIN = 114;
localparam int unsigned REACH_SLOW_MAX = 150;

function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);
  logic [5:0] code;
  case ({n, band})
    {5'd12, 4'd0}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd1}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd2}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd3}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd4}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd5}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd6}: code = 6'd25;  // Kv/f 0.704 /V at 0.200 V: 8.11 MHz, 69.8 deg
    {5'd12, 4'd7}: code = 6'd21;  // Kv/f 0.824 /V at 0.200 V: 7.96 MHz, 69.9 deg
    {5'd12, 4'd8}: code = 6'd18;  // Kv/f 0.943 /V at 0.200 V: 7.80 MHz, 69.9 deg
    {5'd12, 4'd9}: code = 6'd16;  // Kv/f 1.063 /V at 0.258 V: 7.82 MHz, 69.9 deg
    {5'd12, 4'd10}: code = 6'd17;  // Kv/f 1.011 /V at 0.344 V: 7.91 MHz, 69.9 deg
    {5'd12, 4'd11}: code = 6'd16;  // Kv/f 1.117 /V at 0.438 V: 8.25 MHz, 69.8 deg
    {5'd12, 4'd12}: code = 6'd14;  // Kv/f 1.222 /V at 0.450 V: 7.86 MHz, 69.9 deg
    {5'd12, 4'd13}: code = 6'd13;  // Kv/f 1.327 /V at 0.450 V: 7.94 MHz, 69.9 deg
    {5'd12, 4'd14}: code = 6'd12;  // Kv/f 1.432 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd12, 4'd15}: code = 6'd12;  // Kv/f 1.432 /V at 0.450 V: 7.91 MHz, 69.9 deg
    {5'd13, 4'd0}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd1}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd2}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd3}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd4}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd5}: code = 6'd24;  // Kv/f 0.715 /V at 0.200 V: 7.89 MHz, 69.9 deg
    {5'd13, 4'd6}: code = 6'd21;  // Kv/f 0.830 /V at 0.200 V: 8.02 MHz, 69.9 deg
    {5'd13, 4'd7}: code = 6'd18;  // Kv/f 0.944 /V at 0.200 V: 7.81 MHz, 69.9 deg
    {5'd13, 4'd8}: code = 6'd16;  // Kv/f 1.059 /V at 0.249 V: 7.78 MHz, 69.9 deg
    {5'd13, 4'd9}: code = 6'd17;  // Kv/f 1.016 /V at 0.335 V: 7.95 MHz, 69.9 deg
    {5'd13, 4'd10}: code = 6'd16;  // Kv/f 1.083 /V at 0.427 V: 7.98 MHz, 69.9 deg
    {5'd13, 4'd11}: code = 6'd15;  // Kv/f 1.151 /V at 0.450 V: 7.94 MHz, 69.9 deg
    {5'd13, 4'd12}: code = 6'd14;  // Kv/f 1.218 /V at 0.450 V: 7.84 MHz, 69.9 deg
    {5'd13, 4'd13}: code = 6'd14;  // Kv/f 1.285 /V at 0.450 V: 8.32 MHz, 69.8 deg
    {5'd13, 4'd14}: code = 6'd13;  // Kv/f 1.352 /V at 0.450 V: 8.11 MHz, 69.8 deg
    {5'd13, 4'd15}: code = 6'd13;  // Kv/f 1.352 /V at 0.450 V: 8.11 MHz, 69.8 deg
    {5'd14, 4'd0}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd14, 4'd1}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd14, 4'd2}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd14, 4'd3}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd14, 4'd4}: code = 6'd24;  // Kv/f 0.729 /V at 0.200 V: 8.06 MHz, 69.9 deg
    {5'd14, 4'd5}: code = 6'd21;  // Kv/f 0.837 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd14, 4'd6}: code = 6'd18;  // Kv/f 0.944 /V at 0.200 V: 7.81 MHz, 69.9 deg
    {5'd14, 4'd7}: code = 6'd17;  // Kv/f 1.052 /V at 0.235 V: 8.26 MHz, 69.8 deg
    {5'd14, 4'd8}: code = 6'd17;  // Kv/f 1.023 /V at 0.320 V: 8.01 MHz, 69.9 deg
    {5'd14, 4'd9}: code = 6'd16;  // Kv/f 1.092 /V at 0.411 V: 8.05 MHz, 69.9 deg
    {5'd14, 4'd10}: code = 6'd15;  // Kv/f 1.162 /V at 0.450 V: 8.03 MHz, 69.9 deg
    {5'd14, 4'd11}: code = 6'd14;  // Kv/f 1.231 /V at 0.450 V: 7.93 MHz, 69.9 deg
    {5'd14, 4'd12}: code = 6'd13;  // Kv/f 1.300 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd14, 4'd13}: code = 6'd13;  // Kv/f 1.370 /V at 0.450 V: 8.22 MHz, 69.8 deg
    {5'd14, 4'd14}: code = 6'd13;  // Kv/f 1.370 /V at 0.450 V: 8.22 MHz, 69.8 deg
    {5'd14, 4'd15}: code = 6'd13;  // Kv/f 1.370 /V at 0.450 V: 8.22 MHz, 69.8 deg
    {5'd15, 4'd0}: code = 6'd26;  // Kv/f 0.671 /V at 0.200 V: 8.03 MHz, 69.9 deg
    {5'd15, 4'd1}: code = 6'd26;  // Kv/f 0.671 /V at 0.200 V: 8.03 MHz, 69.9 deg
    {5'd15, 4'd2}: code = 6'd26;  // Kv/f 0.671 /V at 0.200 V: 8.03 MHz, 69.9 deg
    {5'd15, 4'd3}: code = 6'd26;  // Kv/f 0.671 /V at 0.200 V: 8.03 MHz, 69.9 deg
    {5'd15, 4'd4}: code = 6'd26;  // Kv/f 0.671 /V at 0.200 V: 8.03 MHz, 69.9 deg
    {5'd15, 4'd5}: code = 6'd20;  // Kv/f 0.856 /V at 0.200 V: 7.87 MHz, 69.9 deg
    {5'd15, 4'd6}: code = 6'd17;  // Kv/f 1.041 /V at 0.216 V: 8.16 MHz, 69.8 deg
    {5'd15, 4'd7}: code = 6'd17;  // Kv/f 1.030 /V at 0.301 V: 8.07 MHz, 69.8 deg
    {5'd15, 4'd8}: code = 6'd16;  // Kv/f 1.102 /V at 0.390 V: 8.13 MHz, 69.8 deg
    {5'd15, 4'd9}: code = 6'd15;  // Kv/f 1.174 /V at 0.450 V: 8.12 MHz, 69.8 deg
    {5'd15, 4'd10}: code = 6'd14;  // Kv/f 1.246 /V at 0.450 V: 8.04 MHz, 69.9 deg
    {5'd15, 4'd11}: code = 6'd13;  // Kv/f 1.318 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd15, 4'd12}: code = 6'd13;  // Kv/f 1.390 /V at 0.450 V: 8.36 MHz, 69.8 deg
    {5'd15, 4'd13}: code = 6'd13;  // Kv/f 1.390 /V at 0.450 V: 8.36 MHz, 69.8 deg
    {5'd15, 4'd14}: code = 6'd13;  // Kv/f 1.390 /V at 0.450 V: 8.36 MHz, 69.8 deg
    {5'd15, 4'd15}: code = 6'd13;  // Kv/f 1.390 /V at 0.450 V: 8.36 MHz, 69.8 deg
    {5'd16, 4'd0}: code = 6'd25;  // Kv/f 0.698 /V at 0.200 V: 8.04 MHz, 69.9 deg
    {5'd16, 4'd1}: code = 6'd25;  // Kv/f 0.698 /V at 0.200 V: 8.04 MHz, 69.9 deg
    {5'd16, 4'd2}: code = 6'd25;  // Kv/f 0.698 /V at 0.200 V: 8.04 MHz, 69.9 deg
    {5'd16, 4'd3}: code = 6'd25;  // Kv/f 0.698 /V at 0.200 V: 8.04 MHz, 69.9 deg
    {5'd16, 4'd4}: code = 6'd21;  // Kv/f 0.810 /V at 0.200 V: 7.82 MHz, 69.9 deg
    {5'd16, 4'd5}: code = 6'd19;  // Kv/f 0.923 /V at 0.200 V: 8.08 MHz, 69.8 deg
    {5'd16, 4'd6}: code = 6'd17;  // Kv/f 1.035 /V at 0.278 V: 8.11 MHz, 69.8 deg
    {5'd16, 4'd7}: code = 6'd18;  // Kv/f 0.971 /V at 0.365 V: 8.05 MHz, 69.9 deg
    {5'd16, 4'd8}: code = 6'd16;  // Kv/f 1.081 /V at 0.450 V: 7.96 MHz, 69.9 deg
    {5'd16, 4'd9}: code = 6'd15;  // Kv/f 1.191 /V at 0.450 V: 8.25 MHz, 69.8 deg
    {5'd16, 4'd10}: code = 6'd13;  // Kv/f 1.301 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd16, 4'd11}: code = 6'd12;  // Kv/f 1.411 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd16, 4'd12}: code = 6'd12;  // Kv/f 1.411 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd16, 4'd13}: code = 6'd12;  // Kv/f 1.411 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd16, 4'd14}: code = 6'd12;  // Kv/f 1.411 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd16, 4'd15}: code = 6'd12;  // Kv/f 1.411 /V at 0.450 V: 7.77 MHz, 69.9 deg
    {5'd17, 4'd0}: code = 6'd24;  // Kv/f 0.724 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd1}: code = 6'd24;  // Kv/f 0.724 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd2}: code = 6'd24;  // Kv/f 0.724 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd3}: code = 6'd21;  // Kv/f 0.827 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd17, 4'd4}: code = 6'd19;  // Kv/f 0.930 /V at 0.200 V: 8.15 MHz, 69.8 deg
    {5'd17, 4'd5}: code = 6'd17;  // Kv/f 1.034 /V at 0.251 V: 8.10 MHz, 69.8 deg
    {5'd17, 4'd6}: code = 6'd18;  // Kv/f 0.993 /V at 0.337 V: 8.26 MHz, 69.8 deg
    {5'd17, 4'd7}: code = 6'd16;  // Kv/f 1.102 /V at 0.431 V: 8.13 MHz, 69.8 deg
    {5'd17, 4'd8}: code = 6'd14;  // Kv/f 1.210 /V at 0.450 V: 7.78 MHz, 69.9 deg
    {5'd17, 4'd9}: code = 6'd13;  // Kv/f 1.319 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd17, 4'd10}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd11}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd12}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd13}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd14}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd17, 4'd15}: code = 6'd12;  // Kv/f 1.428 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd18, 4'd0}: code = 6'd26;  // Kv/f 0.675 /V at 0.200 V: 8.09 MHz, 69.8 deg
    {5'd18, 4'd1}: code = 6'd26;  // Kv/f 0.675 /V at 0.200 V: 8.09 MHz, 69.8 deg
    {5'd18, 4'd2}: code = 6'd26;  // Kv/f 0.675 /V at 0.200 V: 8.09 MHz, 69.8 deg
    {5'd18, 4'd3}: code = 6'd20;  // Kv/f 0.850 /V at 0.200 V: 7.81 MHz, 69.9 deg
    {5'd18, 4'd4}: code = 6'd17;  // Kv/f 1.024 /V at 0.221 V: 8.02 MHz, 69.9 deg
    {5'd18, 4'd5}: code = 6'd17;  // Kv/f 1.009 /V at 0.307 V: 7.88 MHz, 69.9 deg
    {5'd18, 4'd6}: code = 6'd16;  // Kv/f 1.081 /V at 0.397 V: 7.96 MHz, 69.9 deg
    {5'd18, 4'd7}: code = 6'd15;  // Kv/f 1.154 /V at 0.450 V: 7.97 MHz, 69.9 deg
    {5'd18, 4'd8}: code = 6'd14;  // Kv/f 1.227 /V at 0.450 V: 7.90 MHz, 69.9 deg
    {5'd18, 4'd9}: code = 6'd13;  // Kv/f 1.300 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd18, 4'd10}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd18, 4'd11}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd18, 4'd12}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd18, 4'd13}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd18, 4'd14}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd18, 4'd15}: code = 6'd13;  // Kv/f 1.373 /V at 0.450 V: 8.24 MHz, 69.8 deg
    {5'd19, 4'd0}: code = 6'd24;  // Kv/f 0.710 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd19, 4'd1}: code = 6'd24;  // Kv/f 0.710 /V at 0.200 V: 7.83 MHz, 69.9 deg
    {5'd19, 4'd2}: code = 6'd21;  // Kv/f 0.812 /V at 0.200 V: 7.84 MHz, 69.9 deg
    {5'd19, 4'd3}: code = 6'd19;  // Kv/f 0.914 /V at 0.200 V: 8.00 MHz, 69.9 deg
    {5'd19, 4'd4}: code = 6'd17;  // Kv/f 1.017 /V at 0.274 V: 7.95 MHz, 69.9 deg
    {5'd19, 4'd5}: code = 6'd18;  // Kv/f 0.959 /V at 0.362 V: 7.94 MHz, 69.9 deg
    {5'd19, 4'd6}: code = 6'd16;  // Kv/f 1.071 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd19, 4'd7}: code = 6'd15;  // Kv/f 1.182 /V at 0.450 V: 8.18 MHz, 69.8 deg
    {5'd19, 4'd8}: code = 6'd13;  // Kv/f 1.294 /V at 0.450 V: 7.72 MHz, 69.9 deg
    {5'd19, 4'd9}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd10}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd11}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd12}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd13}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd14}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd19, 4'd15}: code = 6'd12;  // Kv/f 1.406 /V at 0.450 V: 7.74 MHz, 69.9 deg
    {5'd20, 4'd0}: code = 6'd26;  // Kv/f 0.662 /V at 0.200 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd1}: code = 6'd26;  // Kv/f 0.662 /V at 0.200 V: 7.92 MHz, 69.9 deg
    {5'd20, 4'd2}: code = 6'd21;  // Kv/f 0.837 /V at 0.200 V: 8.10 MHz, 69.8 deg
    {5'd20, 4'd3}: code = 6'd17;  // Kv/f 1.012 /V at 0.239 V: 7.91 MHz, 69.9 deg
    {5'd20, 4'd4}: code = 6'd18;  // Kv/f 0.985 /V at 0.325 V: 8.18 MHz, 69.8 deg
    {5'd20, 4'd5}: code = 6'd16;  // Kv/f 1.096 /V at 0.417 V: 8.08 MHz, 69.8 deg
    {5'd20, 4'd6}: code = 6'd14;  // Kv/f 1.207 /V at 0.450 V: 7.76 MHz, 69.9 deg
    {5'd20, 4'd7}: code = 6'd13;  // Kv/f 1.318 /V at 0.450 V: 7.88 MHz, 69.9 deg
    {5'd20, 4'd8}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd9}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd10}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd11}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd12}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd13}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd14}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    {5'd20, 4'd15}: code = 6'd12;  // Kv/f 1.429 /V at 0.450 V: 7.89 MHz, 69.9 deg
    default: code = 6'd16;  // N outside 12..20 is refused by the register block
  endcase
  return code;
endfunction
