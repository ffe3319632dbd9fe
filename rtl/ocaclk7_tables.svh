// GENERATED FILE, do not edit: written by model/icp_table.py (committed with it); rerun it to change this file.
// Source: make tables' commands on the cells of commit 60f36c1 (build/tables: the vco bench at tt, ss and ff, and the model bench at tt, ss and ff and at each of them at -40 and 125 C with 0.665 and 0.735 V, 2026-12-25).
// Pump table of N and found band (DR-10, DR-18). An entry's loop gain a code unit is the ring's Kv/f at N's lock
// point in that band times the pump's unit, at every condition whose search ends on that band or beside it:
// tt, ss and ff and each at both temperature and supply ends. Every band between two that a corner keeps takes
// that corner's whole range of gains, and bands no corner keeps take their neighbours'.
// Its code centres the loop's -3 dB bandwidth by model/loop.py over those gains and R and C at +-20 % between
// 4 and 12 MHz on a log scale, with at least 60 degrees of margin. End stops (DR-7) on the
// 128-cycle count at hold's level (0.3217 V at tt): below REACH_FAST_MIN at code 0, or above REACH_SLOW_MAX
// at code 15, N is out of reach.

// End stops from make tables' commands on the cells of commit 60f36c1 (build/tables: the vco bench at tt, ss and ff, and the model bench at tt, ss and ff and at each of them at -40 and 125 C with 0.665 and 0.735 V, 2026-12-25).
// End stops at tt: code 0 reaches N at a count of 113.48, code 15 at 146.01 (hold's level 0.3217 V); N is flagged 0.4 % above and 2.7 % below the reach
// End stops at ss: code 0 reaches N at a count of 113.72, code 15 at 142.27 (hold's level 0.3066 V); N is flagged 0.6 % above and 5.2 % below the reach
// End stops at ff: code 0 reaches N at a count of 114.58, code 15 at 149.64 (hold's level 0.3378 V); N is flagged 1.4 % above and 0.2 % below the reach
localparam int unsigned REACH_FAST_MIN = 113;
localparam int unsigned REACH_SLOW_MAX = 150;

function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);
  logic [5:0] code;
  case ({n, band})
    {5'd12, 4'd0}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd1}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd2}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd3}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd4}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd5}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd6}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd7}: code = 6'd18;  // gain 0.763..0.982 uA/V a code: 4.88..9.98 MHz, 63.4 deg
    {5'd12, 4'd8}: code = 6'd15;  // gain 0.896..1.186 uA/V a code: 4.78..10.06 MHz, 63.1 deg
    {5'd12, 4'd9}: code = 6'd15;  // gain 0.896..1.186 uA/V a code: 4.78..10.06 MHz, 63.1 deg
    {5'd12, 4'd10}: code = 6'd15;  // gain 0.896..1.186 uA/V a code: 4.78..10.06 MHz, 63.1 deg
    {5'd12, 4'd11}: code = 6'd15;  // gain 0.896..1.186 uA/V a code: 4.78..10.06 MHz, 63.1 deg
    {5'd12, 4'd12}: code = 6'd13;  // gain 1.046..1.335 uA/V a code: 4.83..9.76 MHz, 63.3 deg
    {5'd12, 4'd13}: code = 6'd12;  // gain 1.197..1.485 uA/V a code: 5.09..10.08 MHz, 63.9 deg
    {5'd12, 4'd14}: code = 6'd12;  // gain 1.197..1.485 uA/V a code: 5.09..10.08 MHz, 63.9 deg
    {5'd12, 4'd15}: code = 6'd12;  // gain 1.197..1.485 uA/V a code: 5.09..10.08 MHz, 63.9 deg
    {5'd13, 4'd0}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd1}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd2}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd3}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd4}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd5}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd6}: code = 6'd18;  // gain 0.774..0.982 uA/V a code: 4.94..9.98 MHz, 63.6 deg
    {5'd13, 4'd7}: code = 6'd15;  // gain 0.907..1.183 uA/V a code: 4.84..10.03 MHz, 63.3 deg
    {5'd13, 4'd8}: code = 6'd15;  // gain 0.907..1.183 uA/V a code: 4.84..10.03 MHz, 63.3 deg
    {5'd13, 4'd9}: code = 6'd15;  // gain 0.907..1.183 uA/V a code: 4.84..10.03 MHz, 63.3 deg
    {5'd13, 4'd10}: code = 6'd15;  // gain 0.907..1.183 uA/V a code: 4.84..10.03 MHz, 63.3 deg
    {5'd13, 4'd11}: code = 6'd13;  // gain 0.993..1.335 uA/V a code: 4.61..9.76 MHz, 62.6 deg
    {5'd13, 4'd12}: code = 6'd12;  // gain 1.079..1.487 uA/V a code: 4.62..10.10 MHz, 62.6 deg
    {5'd13, 4'd13}: code = 6'd12;  // gain 1.079..1.487 uA/V a code: 4.62..10.10 MHz, 62.6 deg
    {5'd13, 4'd14}: code = 6'd12;  // gain 1.079..1.487 uA/V a code: 4.62..10.10 MHz, 62.6 deg
    {5'd13, 4'd15}: code = 6'd12;  // gain 1.079..1.487 uA/V a code: 4.62..10.10 MHz, 62.6 deg
    {5'd14, 4'd0}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd1}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd2}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd3}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd4}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd5}: code = 6'd19;  // gain 0.693..0.976 uA/V a code: 4.69..10.59 MHz, 62.9 deg
    {5'd14, 4'd6}: code = 6'd16;  // gain 0.809..1.076 uA/V a code: 4.62..9.67 MHz, 62.6 deg
    {5'd14, 4'd7}: code = 6'd15;  // gain 0.925..1.177 uA/V a code: 4.93..9.96 MHz, 63.5 deg
    {5'd14, 4'd8}: code = 6'd15;  // gain 0.925..1.177 uA/V a code: 4.93..9.96 MHz, 63.5 deg
    {5'd14, 4'd9}: code = 6'd15;  // gain 0.925..1.177 uA/V a code: 4.93..9.96 MHz, 63.5 deg
    {5'd14, 4'd10}: code = 6'd13;  // gain 1.012..1.334 uA/V a code: 4.69..9.75 MHz, 62.9 deg
    {5'd14, 4'd11}: code = 6'd12;  // gain 1.098..1.491 uA/V a code: 4.70..10.13 MHz, 62.9 deg
    {5'd14, 4'd12}: code = 6'd12;  // gain 1.098..1.491 uA/V a code: 4.70..10.13 MHz, 62.9 deg
    {5'd14, 4'd13}: code = 6'd12;  // gain 1.098..1.491 uA/V a code: 4.70..10.13 MHz, 62.9 deg
    {5'd14, 4'd14}: code = 6'd12;  // gain 1.098..1.491 uA/V a code: 4.70..10.13 MHz, 62.9 deg
    {5'd14, 4'd15}: code = 6'd12;  // gain 1.098..1.491 uA/V a code: 4.70..10.13 MHz, 62.9 deg
    {5'd15, 4'd0}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd1}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd2}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd3}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd4}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd5}: code = 6'd18;  // gain 0.721..0.972 uA/V a code: 4.63..9.85 MHz, 62.7 deg
    {5'd15, 4'd6}: code = 6'd15;  // gain 0.948..1.184 uA/V a code: 5.04..10.04 MHz, 63.8 deg
    {5'd15, 4'd7}: code = 6'd15;  // gain 0.948..1.184 uA/V a code: 5.04..10.04 MHz, 63.8 deg
    {5'd15, 4'd8}: code = 6'd15;  // gain 0.948..1.184 uA/V a code: 5.04..10.04 MHz, 63.8 deg
    {5'd15, 4'd9}: code = 6'd13;  // gain 1.031..1.339 uA/V a code: 4.77..9.79 MHz, 63.1 deg
    {5'd15, 4'd10}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd15, 4'd11}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd15, 4'd12}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd15, 4'd13}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd15, 4'd14}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd15, 4'd15}: code = 6'd12;  // gain 1.115..1.494 uA/V a code: 4.76..10.15 MHz, 63.1 deg
    {5'd16, 4'd0}: code = 6'd18;  // gain 0.752..0.981 uA/V a code: 4.81..9.97 MHz, 63.2 deg
    {5'd16, 4'd1}: code = 6'd18;  // gain 0.752..0.981 uA/V a code: 4.81..9.97 MHz, 63.2 deg
    {5'd16, 4'd2}: code = 6'd18;  // gain 0.752..0.981 uA/V a code: 4.81..9.97 MHz, 63.2 deg
    {5'd16, 4'd3}: code = 6'd18;  // gain 0.752..0.981 uA/V a code: 4.81..9.97 MHz, 63.2 deg
    {5'd16, 4'd4}: code = 6'd18;  // gain 0.752..0.981 uA/V a code: 4.81..9.97 MHz, 63.2 deg
    {5'd16, 4'd5}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd16, 4'd6}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd16, 4'd7}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd16, 4'd8}: code = 6'd13;  // gain 1.006..1.340 uA/V a code: 4.66..9.81 MHz, 62.8 deg
    {5'd16, 4'd9}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd10}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd11}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd12}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd13}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd14}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd16, 4'd15}: code = 6'd12;  // gain 1.146..1.493 uA/V a code: 4.88..10.15 MHz, 63.4 deg
    {5'd17, 4'd0}: code = 6'd18;  // gain 0.780..0.979 uA/V a code: 4.98..9.95 MHz, 63.6 deg
    {5'd17, 4'd1}: code = 6'd18;  // gain 0.780..0.979 uA/V a code: 4.98..9.95 MHz, 63.6 deg
    {5'd17, 4'd2}: code = 6'd18;  // gain 0.780..0.979 uA/V a code: 4.98..9.95 MHz, 63.6 deg
    {5'd17, 4'd3}: code = 6'd18;  // gain 0.780..0.979 uA/V a code: 4.98..9.95 MHz, 63.6 deg
    {5'd17, 4'd4}: code = 6'd15;  // gain 0.898..1.185 uA/V a code: 4.79..10.05 MHz, 63.1 deg
    {5'd17, 4'd5}: code = 6'd15;  // gain 0.898..1.185 uA/V a code: 4.79..10.05 MHz, 63.1 deg
    {5'd17, 4'd6}: code = 6'd15;  // gain 0.898..1.185 uA/V a code: 4.79..10.05 MHz, 63.1 deg
    {5'd17, 4'd7}: code = 6'd15;  // gain 0.898..1.185 uA/V a code: 4.79..10.05 MHz, 63.1 deg
    {5'd17, 4'd8}: code = 6'd13;  // gain 1.038..1.332 uA/V a code: 4.80..9.73 MHz, 63.2 deg
    {5'd17, 4'd9}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd10}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd11}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd12}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd13}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd14}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd17, 4'd15}: code = 6'd12;  // gain 1.179..1.478 uA/V a code: 5.02..10.02 MHz, 63.7 deg
    {5'd18, 4'd0}: code = 6'd18;  // gain 0.722..0.973 uA/V a code: 4.63..9.87 MHz, 62.7 deg
    {5'd18, 4'd1}: code = 6'd18;  // gain 0.722..0.973 uA/V a code: 4.63..9.87 MHz, 62.7 deg
    {5'd18, 4'd2}: code = 6'd18;  // gain 0.722..0.973 uA/V a code: 4.63..9.87 MHz, 62.7 deg
    {5'd18, 4'd3}: code = 6'd18;  // gain 0.722..0.973 uA/V a code: 4.63..9.87 MHz, 62.7 deg
    {5'd18, 4'd4}: code = 6'd15;  // gain 0.936..1.180 uA/V a code: 4.98..10.00 MHz, 63.6 deg
    {5'd18, 4'd5}: code = 6'd15;  // gain 0.936..1.180 uA/V a code: 4.98..10.00 MHz, 63.6 deg
    {5'd18, 4'd6}: code = 6'd15;  // gain 0.936..1.180 uA/V a code: 4.98..10.00 MHz, 63.6 deg
    {5'd18, 4'd7}: code = 6'd13;  // gain 1.014..1.335 uA/V a code: 4.70..9.76 MHz, 62.9 deg
    {5'd18, 4'd8}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd9}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd10}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd11}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd12}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd13}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd14}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd18, 4'd15}: code = 6'd12;  // gain 1.093..1.490 uA/V a code: 4.67..10.12 MHz, 62.8 deg
    {5'd19, 4'd0}: code = 6'd18;  // gain 0.762..0.982 uA/V a code: 4.87..9.98 MHz, 63.4 deg
    {5'd19, 4'd1}: code = 6'd18;  // gain 0.762..0.982 uA/V a code: 4.87..9.98 MHz, 63.4 deg
    {5'd19, 4'd2}: code = 6'd18;  // gain 0.762..0.982 uA/V a code: 4.87..9.98 MHz, 63.4 deg
    {5'd19, 4'd3}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd19, 4'd4}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd19, 4'd5}: code = 6'd15;  // gain 0.866..1.188 uA/V a code: 4.63..10.08 MHz, 62.7 deg
    {5'd19, 4'd6}: code = 6'd13;  // gain 1.000..1.341 uA/V a code: 4.63..9.81 MHz, 62.7 deg
    {5'd19, 4'd7}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd8}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd9}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd10}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd11}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd12}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd13}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd14}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd19, 4'd15}: code = 6'd12;  // gain 1.134..1.494 uA/V a code: 4.83..10.16 MHz, 63.3 deg
    {5'd20, 4'd0}: code = 6'd19;  // gain 0.705..0.969 uA/V a code: 4.76..10.49 MHz, 63.1 deg
    {5'd20, 4'd1}: code = 6'd19;  // gain 0.705..0.969 uA/V a code: 4.76..10.49 MHz, 63.1 deg
    {5'd20, 4'd2}: code = 6'd15;  // gain 0.909..1.183 uA/V a code: 4.85..10.03 MHz, 63.3 deg
    {5'd20, 4'd3}: code = 6'd15;  // gain 0.909..1.183 uA/V a code: 4.85..10.03 MHz, 63.3 deg
    {5'd20, 4'd4}: code = 6'd15;  // gain 0.909..1.183 uA/V a code: 4.85..10.03 MHz, 63.3 deg
    {5'd20, 4'd5}: code = 6'd15;  // gain 0.909..1.183 uA/V a code: 4.85..10.03 MHz, 63.3 deg
    {5'd20, 4'd6}: code = 6'd13;  // gain 1.044..1.330 uA/V a code: 4.82..9.72 MHz, 63.2 deg
    {5'd20, 4'd7}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd8}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd9}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd10}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd11}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd12}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd13}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd14}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    {5'd20, 4'd15}: code = 6'd12;  // gain 1.178..1.478 uA/V a code: 5.01..10.02 MHz, 63.7 deg
    default: code = 6'd13;  // N outside 12..20 is refused by the register block
  endcase
  return code;
endfunction
