`timescale 1ns / 1fs
// ocaclk7_checks: the specification's two invariants, watched on the logic's pins and the models'
// vctrl through every case.
//  1. Once locked after the band search, the fine control stays inside its window.
//  2. The search is binary, MSB first, over a fixed counting window; the code never wraps; at its
//     end cal_fail is high exactly when N is out of reach (expect_fail, from the bench).
// And the ring's rail: vreg within 1 % of its level before the search's first window opens (DR-15).
// A search is the stretch of hold high with bias_en high; it is judged when hold falls (the band
// found) or cal_fail rises. Each violation is printed and counted in `errors`.
module ocaclk7_checks
  import ocaclk7_params::*;
(
  input logic       ref_clk,
  input logic [3:0] band,
  input logic       hold,
  input logic       bias_en,
  input logic       lock,
  input logic       cal_fail,
  input real        vctrl,         // the ring's fine control
  input real        vreg,          // the ring's rail
  input logic       expect_fail,   // the bench's N is beyond the ring's reach
  input logic       searching_ok,  // low while the bench overrides the band (no search to judge)
  output int        errors,
  output int        searches,      // searches judged
  output real       rail_lead_ns   // least over them of the first window's opening less the rail's arrival
);
  localparam int MAXT = 16;
  localparam int WINDOW_CYCLES = 32;  // the search's counting window
  // The Gray count reaches the logic through two flops on ref_clk's falling edge, so a window's
  // first counted fb edges can come up to two cycles before the code that opened it.
  localparam int COUNT_LAG = 2;
  localparam real RAIL_LEVEL = VREG_GAIN * VREF_LEVEL;
  localparam real RAIL_SHARE = 0.01;
  localparam real TREF_NS = 1e9 / FREF;
  int   cycle;                 // reference cycles since the start
  int   t_code[MAXT];          // when each code of this search appeared
  int   r_code[MAXT];          // rail_since at that cycle
  int   rail_since;            // the cycle from which vreg has stayed within 1 % of its level, or -1
  logic [3:0] c_code[MAXT];    // the codes, in order
  int   nt;
  logic [3:0] band_prev;
  logic in_search;

  initial begin
    errors = 0;
    searches = 0;
    cycle = 0;
    nt = 0;
    in_search = 1'b0;
    band_prev = 4'd0;
    rail_since = -1;
    rail_lead_ns = 1e9;
  end

  // ---- invariant 1: the fine control inside its window while locked ---------------------------
  always @(posedge ref_clk)
    if (lock === 1'b1)
      assert (vctrl >= WINDOW_LO && vctrl <= WINDOW_HI)
      else begin
        errors++;
        $display("ASSERTION window: vctrl %.4f V outside %.2f..%.2f V while locked, t = %.1f ns",
                 vctrl, WINDOW_LO, WINDOW_HI, $realtime);
      end

  // ---- invariant 2: the search ------------------------------------------------------------------
  // The code never wraps: every change is a binary step (at most 8), a bracket step (1) or the park
  // at an end stop from a neighbouring code.
  always @(posedge ref_clk) begin
    cycle++;
    if (vreg >= (1.0 - RAIL_SHARE) * RAIL_LEVEL && vreg <= (1.0 + RAIL_SHARE) * RAIL_LEVEL) begin
      if (rail_since < 0) rail_since = cycle;
    end else rail_since = -1;
    if (band !== band_prev && !$isunknown(band) && !$isunknown(band_prev)) begin
      assert ((band > band_prev ? band - band_prev : band_prev - band) <= 8)
      else begin
        errors++;
        $display("ASSERTION search: band %0d -> %0d wraps, t = %.1f ns", band_prev, band, $realtime);
      end
      if (in_search && nt < MAXT) begin
        t_code[nt] = cycle;
        r_code[nt] = rail_since;
        c_code[nt] = band;
        nt++;
      end
    end
    band_prev = band;
  end

  always @(posedge ref_clk) begin
    if (!in_search && hold === 1'b1 && bias_en === 1'b1 && cal_fail !== 1'b1) begin
      in_search = 1'b1;
      nt = 0;
    end else if (in_search && (hold !== 1'b1 || cal_fail === 1'b1 || bias_en !== 1'b1)) begin
      in_search = 1'b0;
      if (bias_en === 1'b1 && searching_ok === 1'b1) judge(cal_fail === 1'b1);
    end
  end

  function automatic void fail(input string what);
    errors++;
    $display("ASSERTION search: %s, t = %.1f ns", what, $realtime);
  endfunction

  // The codes of one search: c2 (x100), c3 (x?10), c4 (x??1) are the binary steps after c1 = 1000,
  // each keeping the bits its step decided; their spacing is the fixed window; then the lower and
  // upper brackets (one apart) and the band kept, one of them; or cal_fail at an end stop.
  task automatic judge(input logic failed);
    int i2, k, opened, arrived;
    real lead;
    logic [3:0] c2, c3, c4, lo, kept;
    searches++;
    assert (failed == expect_fail)
    else fail($sformatf("cal_fail %0d at the search's end where N %s", failed,
                        expect_fail ? "is beyond reach" : "is within reach"));
    if (failed && band !== 4'd0 && band !== 4'd15) fail($sformatf("cal_fail with band %0d, not an end stop", band));
    // c2 is the last x100 that follows 1000 (or opens the record): a write of N that restarts the
    // search leaves the aborted one before it; a bracket x100 follows x101, never 1000.
    i2 = -1;
    for (k = 0; k < nt; k++)
      if (c_code[k][1:0] == 2'b00 && c_code[k][2] == 1'b1 && (k == 0 || c_code[k - 1] == 4'b1000)) i2 = k;
    if (i2 < 0 || i2 + 2 >= nt) begin
      if (!(failed && nt == 0)) fail($sformatf("no binary steps seen (%0d codes)", nt));
      return;
    end
    // the rail: c2 closes the first window, so that window opened WINDOW_CYCLES before it; a rail
    // not yet up then is timed by when it came up after, or by now
    opened = t_code[i2] - WINDOW_CYCLES - COUNT_LAG;
    arrived = r_code[i2] >= 0 ? r_code[i2] : (rail_since >= 0 ? rail_since : cycle);
    lead = (opened - arrived) * TREF_NS;
    if (lead < rail_lead_ns) rail_lead_ns = lead;
    if (r_code[i2] < 0 || r_code[i2] > opened)
      fail($sformatf("vreg not within 1 %% of %.4f V before the first window (%.1f ns late)", RAIL_LEVEL, -lead));
    c2 = c_code[i2];
    c3 = c_code[i2 + 1];
    c4 = c_code[i2 + 2];
    if (!(c3[3] == c2[3] && c3[1:0] == 2'b10)) fail($sformatf("third step %b after %b", c3, c2));
    if (!(c4[3:2] == c3[3:2] && c4[0] == 1'b1)) fail($sformatf("fourth step %b after %b", c4, c3));
    if (t_code[i2 + 2] - t_code[i2 + 1] != t_code[i2 + 1] - t_code[i2])
      fail($sformatf("windows of %0d and %0d cycles", t_code[i2 + 1] - t_code[i2], t_code[i2 + 2] - t_code[i2 + 1]));
    // Brackets: the lower is c4 or c4 with its last bit cleared (14 at the top); the upper is one more.
    k = i2 + 3;
    lo = c4;
    if (k < nt && c_code[k] == c4 - 4'd1) begin
      lo = c_code[k];
      k++;
    end
    if (c4 == 4'd15 && k < nt && c_code[k] == 4'd14) begin
      lo = 4'd14;
      k++;
    end
    if (k >= nt || c_code[k] != lo + 4'd1) begin
      fail($sformatf("no upper bracket after %0d", lo));
      return;
    end
    kept = band;
    if (!failed && kept != lo && kept != lo + 4'd1) fail($sformatf("band %0d kept from brackets %0d, %0d", kept, lo, lo + 4'd1));
  endtask
endmodule
