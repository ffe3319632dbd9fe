`timescale 1ns / 1fs
// ocaclk7_tb: the logic's self-checking bench, the real logic closed in a loop of the rnm/ models.
// One case a run (+case=NAME with +n, +scale, +fail, +stop_us, +early, +err; tb/logic.py runs them);
// each run ends with `result case=NAME ... fails=K`, K its failed checks and invariant assertions.
module ocaclk7_tb;
  import ocaclk7_params::*;

  localparam real TREF = 1e9 / FREF;  // ns
  localparam real COLD_LOCK_US = 5.0;  // the specification's cold-start limit
  localparam real ERR_PS = 20.0;  // phase error that counts as settled

  // ---- the case and its knobs ---------------------------------------------------------------
  string tcase;
  int n_set, expect_fail_i, early;
  real band_scale, stop_us, err_pct;

  // ---- the loop -----------------------------------------------------------------------------
  logic rst_n, wr_en;
  logic [2:0] wr_addr;
  logic [7:0] wr_data;
  logic [3:0] band, p;
  logic [5:0] icode;
  logic ext, cp_en, hold, bias_en, half_en, lock, lol, cal_fail;
  logic ref_pfd, ref_ctl, fb, fb_seen, clk, clk_half, up, dn, park;
  real ibias, vref, vreg, icp, vpark, vctrl, vctrl_vco, outp, outn, dtemp;
  logic fb_gate;  // low: the divided clock is absent
  logic pin;  // high: the ring's vctrl is pinned at v_pin (the steady-error case)
  real v_pin;

  assign fb_seen = fb & fb_gate;
  assign vctrl_vco = pin ? v_pin : vctrl;

  ocaclk7_ctrl ctrl (
      .ref_clk(ref_ctl), .fb_clk(fb_seen), .rst_n, .wr_en, .wr_addr, .wr_data,
      .band, .icode, .p, .ext, .cp_en, .hold, .bias_en, .half_en, .lock, .lol, .cal_fail);
  rnm_bias bias (.en(bias_en), .hold, .ibias, .vref);
  rnm_vreg reg0 (.en(bias_en), .vref, .vreg);
  rnm_pfd pfd (.ref_clk(ref_pfd), .fb_clk(fb_seen), .up, .dn);
  rnm_cp cp (.up, .dn, .i(icode), .en(cp_en), .hold, .vctrl, .ibias, .icp, .park, .vpark);
  rnm_lpf lpf (.icp, .park, .vpark, .vctrl);
  rnm_vco vco (.vctrl(vctrl_vco), .b(band), .hold, .ibias, .vreg, .band_scale, .dtemp, .outp, .outn);
  rnm_clkbuf clkbuf (.inp(outp), .inn(outn), .out(clk));
  rnm_mmd mmd (.clk, .p, .ext, .fb);
  rnm_div2 div2 (.clk, .en(half_en), .half(clk_half));

  int chk_errors, searches;
  logic expect_fail, searching_ok;
  real rail_lead_ns;
  ocaclk7_checks checks (
      .ref_clk(ref_ctl), .band, .hold, .bias_en, .lock, .cal_fail, .vctrl(vctrl_vco), .vreg, .expect_fail,
      .searching_ok, .errors(chk_errors), .searches, .rail_lead_ns);

  // ---- the reference: one source, to the PFD and to the logic, each after its own delay --------
  logic ref_src;
  bit ref_on;
  real d_pfd, d_ctl;  // ns
  initial begin
    ref_src = 1'b0;
    ref_pfd = 1'b0;
    ref_ctl = 1'b0;
    ref_on = 1'b1;
    d_pfd = 0.05;
    d_ctl = 0.05;
  end
  always begin
    #(TREF / 2.0);
    if (ref_on) ref_src = ~ref_src;
    else ref_src = 1'b0;
    ref_pfd <= #(d_pfd) ref_src;
    ref_ctl <= #(d_ctl) ref_src;
  end

  // ---- measurements: time since reset, phase error at the PFD, lock time ------------------------
  real t0;  // ns, reset released
  real t_ref_last, err_ps, t_bad, t_lock_rise;
  int fb_edges;
  initial begin
    t0 = 0.0;
    t_ref_last = 0.0;
    err_ps = 1e9;
    t_bad = 0.0;
    t_lock_rise = -1.0;
    fb_edges = 0;
  end
  always @(posedge ref_pfd) t_ref_last = $realtime;
  always @(posedge fb_seen) begin
    real e;
    fb_edges++;
    e = $realtime - t_ref_last;
    if (e > TREF / 2.0) e -= TREF;
    err_ps = e * 1e3;
    if (err_ps >= ERR_PS || err_ps <= -ERR_PS) t_bad = $realtime;
  end
  always @(posedge lock) t_lock_rise = $realtime;

  function automatic real now_us();
    return ($realtime - t0) * 1e-3;
  endfunction

  // Lock time (us from reset): the later of the last rise of lock and the phase error's last
  // excursion beyond ERR_PS; -1 while lock is low.
  function automatic real lock_us();
    if (lock !== 1'b1 || t_lock_rise < 0.0) return -1.0;
    return ((t_lock_rise > t_bad ? t_lock_rise : t_bad) - t0) * 1e-3;
  endfunction

  // ---- the case's own checks -------------------------------------------------------------------
  int fails;

  // restarts, band changes and losses of lock, for the cases in lock that must see none
  int disturbances;
  always @(posedge lol or negedge lock or posedge hold or band) disturbances++;
  initial fails = 0;
  function automatic void check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      fails++;
      $display("CHECK FAILED (%s): %s at %.3f us", tcase, what, now_us());
    end
  endfunction

  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_ctl);
    wr_en = 1'b1;
    wr_addr = a;
    wr_data = d;
    @(negedge ref_ctl);
    wr_en = 1'b0;
  endtask

  task automatic wait_us(input real us);
    #(us * 1e3);
  endtask

  // Waits until lock is high or `us` has passed; the time waited, or -1.
  task automatic wait_lock(input real us, output real got);
    real t_start;
    t_start = $realtime;
    fork
      begin
        wait (lock === 1'b1);
      end
      begin
        #(us * 1e3);
      end
    join_any
    disable fork;
    got = (lock === 1'b1) ? ($realtime - t_start) * 1e-3 : -1.0;
  endtask

  // The ring's divided frequency over `cycles` reference cycles, in reference cycles per fb edge x N.
  task automatic count_fb(input int cycles, output int edges);
    int e0;
    @(posedge ref_ctl);
    e0 = fb_edges;
    repeat (cycles) @(posedge ref_ctl);
    edges = fb_edges - e0;
  endtask

  // A band that reaches n f_ref inside the window with the bench's band scale.
  function automatic logic reaches(input int code, input int n);
    real x_lo, x_hi, f_lo, f_hi;
    x_lo = WINDOW_LO - V_MID;
    x_hi = WINDOW_HI - V_MID;
    f_lo = band_scale * (band_fit(code, 0) + band_fit(code, 1) * x_lo + band_fit(code, 2) * x_lo * x_lo + band_fit(code, 3) * x_lo * x_lo * x_lo);
    f_hi = band_scale * (band_fit(code, 0) + band_fit(code, 1) * x_hi + band_fit(code, 2) * x_hi * x_hi + band_fit(code, 3) * x_hi * x_hi * x_hi);
    return f_lo <= n * FREF && n * FREF <= f_hi;
  endfunction

  // the next slower band where it still reaches n, else the next faster one
  function automatic logic [3:0] neighbour(input logic [3:0] code, input int n);
    return (code < 4'd15 && reaches(int'(code) + 1, n)) ? code + 4'd1 : code - 4'd1;
  endfunction

  function automatic int n_of_pins();
    return ext ? 16 + int'(p) : 8 + int'(p[2:0]);
  endfunction

  // Checks of a loop that should be locked at N: the flag, the count, the window, the phase error.
  task automatic check_locked(input int n, input string when);
    int edges;
    check(lock === 1'b1, {"lock high ", when});
    check(cal_fail === 1'b0 && lol === 1'b0, {"cal_fail and lol low ", when});
    check(n_of_pins() == n, $sformatf("divider programmed to %0d, not %0d, %s", n_of_pins(), n, when));
    count_fb(128, edges);
    check(edges >= 127 && edges <= 129, $sformatf("%0d fb edges in 128 reference cycles %s", edges, when));
    check(err_ps < ERR_PS && err_ps > -ERR_PS, $sformatf("phase error %.1f ps %s", err_ps, when));
  endtask

  task automatic start(input int n);
    rst_n = 1'b0;
    repeat (4) @(posedge ref_ctl);
    @(negedge ref_ctl);
    rst_n = 1'b1;
    t0 = $realtime;
    repeat (3) @(posedge ref_ctl);  // the logic's reset is released through two flops
    if (n != 20) wr(3'd1, 8'(n));  // reset gives N = 20; a write restarts the sequence
  endtask

  // ---- the cases ---------------------------------------------------------------------------
  // cold: a cold start at N; lock time and the lock point.
  task automatic case_cold();
    real waited, t_lock;
    start(n_set);
    wait_lock(stop_us, waited);
    if (early != 0)  // stop once locked and settled for 1 us
      while (now_us() < stop_us && !(lock_us() > 0.0 && now_us() - lock_us() >= 1.0)) @(posedge ref_ctl);
    else wait_us(stop_us - now_us());
    t_lock = lock_us();
    check(searches >= 1, "a search judged by the invariants' checker");
    check(t_lock > 0.0, "locked");
    check(t_lock > 0.0 && t_lock <= COLD_LOCK_US, $sformatf("lock within %.1f us (%.3f us)", COLD_LOCK_US, t_lock));
    if (lock === 1'b1) check_locked(n_set, "at the end");
    $display("result case=cold n=%0d lock_us=%.4f vctrl_v=%.4f band=%0d cal_fail=%0d icode=%0d rail_lead_ns=%.1f fails=%0d",
             n_set, t_lock, vctrl, band, cal_fail, icode, rail_lead_ns, fails + chk_errors);
  endtask

  // reach: N at the band table times band_scale; beyond reach, cal_fail rises and every flag holds
  // for 20 us with the code at its end stop; within reach, the loop locks inside the window.
  task automatic case_reach();
    real waited, t_lock, t_fail;
    logic [3:0] band_fail;
    int changes;
    start(n_set);
    if (expect_fail_i != 0) begin
      fork
        wait (cal_fail === 1'b1);
        wait_us(8.0);
      join_any
      disable fork;
      t_fail = now_us();
      check(cal_fail === 1'b1, "cal_fail rises");
      repeat (2) @(posedge ref_ctl);  // the checker judges the search on the next edge
      check(searches >= 1, "the search judged by the invariants' checker");
      band_fail = band;
      check(band_fail == (n_set >= 16 ? 4'd0 : 4'd15), $sformatf("code parked at the end stop (%0d)", band_fail));
      changes = 0;
      fork
        begin
          forever begin
            @(cal_fail or lock or lol or band or hold or cp_en);
            changes++;
          end
        end
        wait_us(20.0);
      join_any
      disable fork;
      check(changes == 0 && lock === 1'b0, $sformatf("flags steady for 20 us (%0d changes, lock %0d)", changes, lock));
      $display("result case=reach n=%0d scale=%.4f expect=fail cal_fail_us=%.3f band=%0d lock=%0d lol=%0d changes=%0d fails=%0d",
               n_set, band_scale, t_fail, band, lock, lol, changes, fails + chk_errors);
    end else begin
      wait_lock(COLD_LOCK_US, waited);
      wait_us(6.0 - now_us());
      t_lock = lock_us();
      check(searches >= 1, "the search judged by the invariants' checker");
      check(t_lock > 0.0 && t_lock <= COLD_LOCK_US, $sformatf("lock within %.1f us (%.3f us)", COLD_LOCK_US, t_lock));
      if (lock === 1'b1) check_locked(n_set, "just inside the reach");
      $display("result case=reach n=%0d scale=%.4f expect=lock lock_us=%.3f vctrl_v=%.4f band=%0d cal_fail=%0d fails=%0d",
               n_set, band_scale, t_lock, vctrl, band, cal_fail, fails + chk_errors);
    end
  endtask

  // sweep (DR-1): in lock at N, the fb edge swept through -50..+50 ps of the logic's reference
  // edge (the PFD's reference moved against the logic's), 10 000 cycles, no lol.
  task automatic case_sweep();
    real waited;
    int lols, k;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(1.0);  // settled
    check(lock === 1'b1, "locked before the sweep");
    d_ctl = 0.05 + 0.05;  // fb then sits at d_pfd - d_ctl = -50 ps of the logic's reference
    lols = 0;
    fork
      begin
        forever begin
          @(posedge lol or negedge lock);
          lols++;
        end
      end
      begin
        for (k = 0; k < 10000; k++) begin
          @(posedge ref_src);
          d_pfd = 0.05 + 0.1 * k / 9999.0;  // -50 ps .. +50 ps
        end
      end
    join_any
    disable fork;
    check(lols == 0 && lock === 1'b1 && lol === 1'b0, $sformatf("no lol over 10 000 cycles (%0d events)", lols));
    $display("result case=sweep n=%0d cycles=10000 from_ps=-50 to_ps=50 lol_events=%0d lock=%0d fails=%0d",
             n_set, lols, lock, fails + chk_errors);
  endtask

  // refstop (DR-5): the reference stops in lock: lock clears and lol rises within 1 us.
  task automatic case_refstop();
    real waited, t_stop, t_seen;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(0.5);
    check(lock === 1'b1, "locked before the reference stops");
    ref_on = 1'b0;
    t_stop = now_us();
    fork
      wait (lock === 1'b0 && lol === 1'b1);
      wait_us(1.0);
    join_any
    disable fork;
    t_seen = now_us() - t_stop;
    check(lock === 1'b0 && lol === 1'b1, $sformatf("lock low and lol high within 1 us of the stop (lock %0d lol %0d)", lock, lol));
    wait_us(2.0);
    check(lock === 1'b0 && lol === 1'b1, "flags held while the reference is stopped");
    $display("result case=refstop n=%0d seen_ns=%.1f lock=%0d lol=%0d fails=%0d", n_set, t_seen * 1e3, lock, lol,
             fails + chk_errors);
  endtask

  // fbabsent (DR-5): no divided clock during the search: it ends in cal_fail, lock never high.
  task automatic case_fbabsent();
    int locks;
    fb_gate = 1'b0;
    expect_fail = 1'b1;
    locks = 0;
    start(n_set);
    fork
      begin
        forever begin
          @(posedge lock);
          locks++;
        end
      end
      wait (cal_fail === 1'b1);
      wait_us(8.0);
    join_any
    disable fork;
    check(cal_fail === 1'b1, "cal_fail rises");
    repeat (2) @(posedge ref_ctl);  // the checker judges the search on the next edge
    check(searches >= 1, "the search judged by the invariants' checker");
    check(lock === 1'b0 && locks == 0, "lock never high");
    $display("result case=fbabsent n=%0d cal_fail=%0d cal_fail_us=%.3f locks=%0d fails=%0d", n_set, cal_fail, now_us(), locks,
             fails + chk_errors);
  endtask

  // steady (second review, case 1): in lock, the ring pinned err_pct % off: lol rises.
  task automatic case_steady();
    real waited, t_pin, t_seen;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(1.0);
    check(lock === 1'b1, "locked before the error");
    v_pin = vctrl;
    band_scale = band_scale * (1.0 + err_pct / 100.0);  // the ring at the pinned vctrl runs err_pct % off
    pin = 1'b1;
    t_pin = now_us();
    fork
      wait (lol === 1'b1);
      wait_us(5.0);
    join_any
    disable fork;
    t_seen = now_us() - t_pin;
    check(lol === 1'b1 && lock === 1'b0, "lol rises and lock clears");
    $display("result case=steady n=%0d error_pct=%.2f lol=%0d seen_us=%.3f fails=%0d", n_set, err_pct, lol, t_seen,
             fails + chk_errors);
  endtask

  // nwrite: N written mid-search: the sequence restarts and locks at the new N.
  task automatic case_nwrite();
    real waited;
    int n_new;
    n_new = 20;
    start(n_set);
    wait_us(1.0);
    check(hold === 1'b1 && bias_en === 1'b1 && lock === 1'b0, "mid-search at the write");
    wr(3'd1, 8'(n_new));
    wait_lock(COLD_LOCK_US, waited);
    wait_us(1.0);
    check(waited > 0.0, "lock after the write");
    check_locked(n_new, "after the write");
    $display("result case=nwrite n=%0d then=%0d lock_after_write_us=%.3f band=%0d fails=%0d", n_set, n_new, waited, band,
             fails + chk_errors);
  endtask

  // reset: reset mid-search: the pins at their reset values, then a new cold start that locks.
  task automatic case_reset();
    real waited;
    start(n_set);
    wait_us(1.0);
    check(hold === 1'b1 && lock === 1'b0, "mid-search at the reset");
    rst_n = 1'b0;
    repeat (3) @(posedge ref_ctl);
    check(hold === 1'b1 && cp_en === 1'b0 && bias_en === 1'b0 && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0,
          $sformatf("reset values (hold %0d cp_en %0d bias_en %0d lock %0d lol %0d cal_fail %0d)", hold, cp_en, bias_en,
                    lock, lol, cal_fail));
    @(negedge ref_ctl);
    rst_n = 1'b1;
    check(n_of_pins() == 20, "N back to its reset value 20");
    repeat (3) @(posedge ref_ctl);
    wr(3'd1, 8'(n_set));
    wait_lock(COLD_LOCK_US, waited);
    wait_us(1.0);
    check(waited > 0.0, "lock after the reset");
    check_locked(n_set, "after the reset");
    $display("result case=reset n=%0d lock_after_reset_us=%.3f band=%0d fails=%0d", n_set, waited, band, fails + chk_errors);
  endtask

  // badn: N outside 12..20 is refused: N, the divider and lock stay as they were.
  task automatic case_badn();
    real waited;
    int lols;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(0.5);
    check(lock === 1'b1, "locked before the writes");
    lols = 0;
    fork
      begin
        forever begin
          @(posedge lol or negedge lock or posedge hold);
          lols++;
        end
      end
      begin
        wr(3'd1, 8'd21);
        wr(3'd1, 8'd11);
        wr(3'd1, 8'd0);
        wr(3'd1, 8'd255);
        wr(3'd1, 8'd36);  // 20 in its five low bits
        wait_us(2.0);
      end
    join_any
    disable fork;
    check(lols == 0, $sformatf("no restart or loss of lock (%0d events)", lols));
    check_locked(n_set, "after the refused writes");
    $display("result case=badn n=%0d refused=21,11,0,255,36 events=%0d lock=%0d fails=%0d", n_set, lols, lock,
             fails + chk_errors);
  endtask

  // override: band and Icp given by registers 3 and 2 (control bits 2 and 3); a write of N
  // restarts with them: the pins show them and the loop locks on them.
  task automatic case_override();
    real waited;
    logic [3:0] found, given;
    logic [5:0] i_given;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(0.5);
    check(lock === 1'b1, "locked by the search first");
    found = band;
    given = neighbour(found, n_set);
    check(reaches(int'(given), n_set), $sformatf("band %0d reaches N (bench)", given));
    i_given = (icode > 6'd40) ? icode - 6'd10 : icode + 6'd10;
    searching_ok = 1'b0;  // no search follows
    wr(3'd3, 8'(given));
    wr(3'd2, 8'(i_given));
    wr(3'd0, 8'b0000_1111);  // enable, auto relock, band and Icp overrides
    wr(3'd1, 8'(n_set));
    @(posedge ref_ctl);
    @(posedge ref_ctl);
    check(band == given, $sformatf("band pins %0d, override %0d", band, given));
    check(icode == i_given, $sformatf("icode pins %0d, override %0d", icode, i_given));
    wait_lock(COLD_LOCK_US, waited);
    wait_us(1.0);
    check(waited > 0.0, "lock on the given band and Icp");
    check(band == given && icode == i_given, "overrides held in lock");
    check_locked(n_set, "on the overrides");
    $display("result case=override n=%0d found=%0d band=%0d icode=%0d lock_us=%.3f vctrl_v=%.4f fails=%0d", n_set, found,
             band, icode, waited, vctrl, fails + chk_errors);
  endtask

  // half: the half-rate output raised and lowered in lock. clk_half must change only on rising
  // clk edges, every pulse high or low one clk period while it runs, and park low; the loop keeps
  // its lock with no restart.
  int clk_edges, half_rises, half_bad, half_off_edge, edge_at_change;
  real t_clk_rise;
  initial begin
    clk_edges = 0;
    half_rises = 0;
    half_bad = 0;
    half_off_edge = 0;
    edge_at_change = -1;
    t_clk_rise = -1.0;
  end
  always @(posedge clk) begin
    clk_edges++;
    t_clk_rise = $realtime;
  end
  always @(clk_half) if (clk_edges > 0) begin  // the model's start from X is no change
    if ($realtime != t_clk_rise) half_off_edge++;
    if (clk_half === 1'b1) half_rises++;
    // a low spell before the first rise and after the park is not a pulse
    if (edge_at_change >= 0 && clk_half === 1'b0 && clk_edges - edge_at_change != 1) half_bad++;
    if (edge_at_change >= 0 && clk_half === 1'b1 && clk_edges - edge_at_change != 1 && half_en === 1'b1) half_bad++;
    edge_at_change = clk_edges;
  end

  task automatic case_half();
    real waited;
    int events, edges0, rises0, edges_on, rises_on, rises_parked;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(0.5);
    check(lock === 1'b1, "locked before half_en rises");
    check(clk_half === 1'b0 && half_rises == 0, "clk_half low with half_en low");
    events = disturbances;
    wr(3'd0, 8'b0001_0011);  // enable, auto relock, half-rate output
    check(half_en === 1'b1, "half_en pin high after the write");
    wait_us(0.1);
    edges0 = clk_edges;
    rises0 = half_rises;
    wait_us(1.0);
    edges_on = clk_edges - edges0;
    rises_on = half_rises - rises0;
    wr(3'd0, 8'b0000_0011);
    check(half_en === 1'b0, "half_en pin low after the write");
    wait_us(0.1);
    rises0 = half_rises;
    wait_us(0.5);
    rises_parked = half_rises - rises0;
    events = disturbances - events;
    check(events == 0, $sformatf("no restart, band change or loss of lock (%0d events)", events));
    check(edges_on > 1000 && (2 * rises_on - edges_on) <= 2 && (edges_on - 2 * rises_on) <= 2,
          $sformatf("clk_half at clk / 2 (%0d rises in %0d clk edges)", rises_on, edges_on));
    check(half_bad == 0 && half_off_edge == 0,
          $sformatf("whole-period pulses on rising clk edges (%0d not one period, %0d off an edge)", half_bad, half_off_edge));
    check(clk_half === 1'b0 && rises_parked == 0, $sformatf("clk_half parked low (%0d rises)", rises_parked));
    check_locked(n_set, "after half_en rose and fell");
    $display("result case=half n=%0d clk_edges=%0d half_rises=%0d bad_pulses=%0d off_edge=%0d parked_rises=%0d events=%0d fails=%0d",
             n_set, edges_on, rises_on, half_bad, half_off_edge, rises_parked, events, fails + chk_errors);
  endtask

  // bandlock (DR-23): the band override set in lock to a neighbouring band, the loop locks on it,
  // and when the override ends the band stays, with no event at all.
  task automatic case_bandlock();
    real waited, t_wait;
    logic [3:0] found, given;
    int events;
    start(n_set);
    wait_lock(COLD_LOCK_US, waited);
    wait_us(0.5);
    check(lock === 1'b1, "locked by the search first");
    found = band;
    given = neighbour(found, n_set);
    check(reaches(int'(given), n_set), $sformatf("band %0d reaches N (bench)", given));
    searching_ok = 1'b0;  // no search follows
    wr(3'd3, 8'(given));
    wr(3'd0, 8'b0000_0111);  // enable, auto relock, band override
    @(posedge ref_ctl);
    @(posedge ref_ctl);
    check(band == given, $sformatf("band pins %0d under the override, given %0d", band, given));
    t_wait = now_us();
    while (now_us() - t_wait < 8.0 && !(lock === 1'b1 && lock_us() > 0.0 && now_us() - lock_us() >= 1.0)) @(posedge ref_ctl);
    check(lock === 1'b1 && band == given, "locked and settled on the given band");
    events = disturbances;
    wr(3'd0, 8'b0000_0011);  // the override ends
    wait_us(1.0);
    events = disturbances - events;
    check(band == given, $sformatf("band %0d after the override ended, given %0d", band, given));
    check(events == 0, $sformatf("no band change, restart or loss of lock when the override ends (%0d events)", events));
    check_locked(n_set, "after the override ended");
    $display("result case=bandlock n=%0d found=%0d given=%0d band=%0d events=%0d vctrl_v=%.4f fails=%0d", n_set, found, given,
             band, events, vctrl, fails + chk_errors);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", tcase)) tcase = "cold";
    if (!$value$plusargs("n=%d", n_set)) n_set = 20;
    if (!$value$plusargs("scale=%f", band_scale)) band_scale = 1.0;
    if (!$value$plusargs("fail=%d", expect_fail_i)) expect_fail_i = 0;
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 8.0;
    if (!$value$plusargs("early=%d", early)) early = 0;
    if (!$value$plusargs("err=%f", err_pct)) err_pct = -1.0;
    expect_fail = expect_fail_i != 0;
    searching_ok = 1'b1;
    rst_n = 1'b0;
    wr_en = 1'b0;
    wr_addr = 3'd0;
    wr_data = 8'd0;
    fb_gate = 1'b1;
    pin = 1'b0;
    v_pin = 0.0;
    dtemp = 0.0;
    if (tcase == "cold") case_cold();
    else if (tcase == "reach") case_reach();
    else if (tcase == "sweep") case_sweep();
    else if (tcase == "refstop") case_refstop();
    else if (tcase == "fbabsent") case_fbabsent();
    else if (tcase == "steady") case_steady();
    else if (tcase == "nwrite") case_nwrite();
    else if (tcase == "reset") case_reset();
    else if (tcase == "badn") case_badn();
    else if (tcase == "override") case_override();
    else if (tcase == "half") case_half();
    else if (tcase == "bandlock") case_bandlock();
    else begin
      fails++;
      $display("CHECK FAILED: unknown case %s", tcase);
      $display("result case=%s fails=%0d", tcase, fails);
    end
    $finish;
  end
endmodule
