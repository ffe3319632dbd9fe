// ocaclk7_ctrl around an idealised ring and loop: the logic's rules with known answers (pytest).
//   iverilog -g2012 -I rtl -o build/ctrl_ideal_ring.vvp tests/cases/ctrl_ideal_ring.sv rtl/ocaclk7_ctrl.sv
//   vvp -n build/ctrl_ideal_ring.vvp
// Not the closed-loop bench (tb/, around the real-number models): here the ring is a table of bands
// with equal steps, and with the pump on the divided clock follows the reference after 300 ns when
// N is within reach, else runs at the nearer edge of the reach. Prints `case NAME = pass|FAIL`,
// then `failures = N`.
`timescale 1ps / 1ps

module ctrl_ideal_ring;
  logic ref_clk = 1'b0, rst_n = 1'b0, wr_en = 1'b0;
  wire fb_clk;
  logic [2:0] wr_addr = 3'd0;
  logic [7:0] wr_data = 8'd0;
  logic [3:0] band, p;
  logic [5:0] icode;
  logic ext, cp_en, hold, bias_en, half_en, lock, lol, cal_fail;
  int failures = 0;

  ocaclk7_ctrl dut (.*);

  // The ring: code 0 fastest, 8 % steps; its reach from the hold level is the end stops' own.
  real f0 = 7.5e9;  // code 0 at the hold level, Hz
  real step = 1.08;
  real up, dn;  // reach above and below the hold level, fractions
  real err = 0.0;  // a steady frequency error forced in lock
  int offset_ps = 20;  // fb edge after the ref edge in lock
  bit ref_on = 1'b1, fb_dead = 1'b0;
  int nval = 20;
  longint t_pump = 0;

  function automatic real fband(input int code);
    return f0 / (step ** code);
  endfunction

  function automatic int nearest(input int n);
    real d, best = 1e9;
    int b = 0;
    for (int c = 0; c < 16; c++) begin
      d = fband(c) / (n * 250e6);
      d = d > 1.0 ? d - 1.0 : 1.0 - d;
      if (d < best) begin
        best = d;
        b = c;
      end
    end
    return b;
  endfunction

  always #2000 if (ref_on) ref_clk = ~ref_clk;
  always @(posedge cp_en) t_pump = $time;

  real fv, target;
  bit follow = 1'b0;
  logic fb_free = 1'b0, fb_follow = 1'b0;
  assign fb_clk = fb_dead ? 1'b0 : follow ? fb_follow : fb_free;
  // In lock the divided clock is ref delayed by a period plus offset_ps: no edge lost or added.
  always @(posedge ref_clk)
    if (follow)
      fork
        begin
          #(4000 + offset_ps) fb_follow = 1'b1;
          #1000 fb_follow = 1'b0;
        end
      join_none
  always begin
    target = nval * 250e6;
    fv = fband(band);
    follow = 1'b0;
    if (cp_en) begin
      if (target > fv * (1.0 + up)) fv = fv * (1.0 + up);
      else if (target < fv * (1.0 - dn)) fv = fv * (1.0 - dn);
      else if ($time - t_pump < 300000) fv = target * 1.05;  // settling
      else if (err != 0.0) fv = target * (1.0 + err);
      else if (ref_on) follow = 1'b1;
    end
    if (follow) #1000;
    else begin
      fb_free = 1'b1;
      #(int'(nval * 0.5e12 / fv));
      fb_free = 1'b0;
      #(int'(nval * 0.5e12 / fv));
    end
  end

  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    #100 wr_en = 1'b1;
    wr_addr = a;
    wr_data = d;
    @(posedge ref_clk);
    #100 wr_en = 1'b0;
  endtask

  task automatic check(input string name, input bit ok);
    $display("case %s = %s (t %0d ns: band %0d icode %0d lock %0b lol %0b cal_fail %0b)", name,
             ok ? "pass" : "FAIL", $time / 1000, band, icode, lock, lol, cal_fail);
    if (!ok) failures++;
  endtask

  task automatic wait_lock(input int max_ns);
    longint t0 = $time;
    while (!lock && $time - t0 < max_ns * 1000) #1000;
  endtask

  // Flags steady: counts changes of cal_fail, lock, lol and band while watched.
  int changes = 0;
  bit watch = 1'b0;
  always @(cal_fail, lock, lol, band) if (watch) changes++;

  // The cold start's first rises, in reference edges after the release (the edge at 10 ns is 0).
  longint t_bias = -1, t_cp = -1, t_lock = -1;
  always @(posedge bias_en) if (t_bias < 0) t_bias = ($time - 10000) / 4000;
  always @(posedge cp_en) if (t_cp < 0) t_cp = ($time - 10000) / 4000;
  always @(posedge lock) if (t_lock < 0) t_lock = ($time - 10000) / 4000;

  initial begin
    up = 128.0 / dut.REACH_FAST_MIN - 1.0;
    dn = 1.0 - 128.0 / dut.REACH_SLOW_MAX;
    #11000 rst_n = 1'b1;  // between the edges at 10 and 14 ns
    wait_lock(5000);
    check("cold_start_n20", lock && !lol && !cal_fail && band == 4'(nearest(20)) && p == 4'd4 && ext);
    // Two edges of the reset synchroniser, then bias_en; 64 + 4 x 40 + 2 x 136 cycles later the
    // release; the loop (settled in 75 cycles) locks at the end of the second block of 128.
    $display("cold start: bias_en at edge %0d, release at %0d, lock at %0d", t_bias, t_cp, t_lock);
    check("sequence_cycles",
          t_bias == 3 && t_cp == 3 + 64 + 160 + 272 && t_lock == t_cp + 256);
    for (int n = 12; n <= 20; n++) begin
      nval = n;
      wr(3'd1, 8'(n));
      wait_lock(5000);
      check($sformatf("lock_n%0d", n), lock && !lol && band == 4'(nearest(n))
            && p == 4'(n >= 16 ? n - 16 : n - 8) && ext == (n >= 16)
            && icode == dut.icp_table(5'(n), band));
    end
    // DR-1: 10 000 cycles in lock with the fb edge swept through +-50 ps of ref.
    for (int k = 0; k <= 100; k++) begin
      offset_ps = -50 + k;
      #400000;
    end
    offset_ps = 20;
    check("edge_sweep_no_lol", lock && !lol);
    wr(3'd1, 8'd21);
    wr(3'd1, 8'd11);
    wr(3'd1, 8'd200);
    #100000 check("n_out_of_range_refused", lock && !lol && p == 4'd4 && ext);
    wr(3'd4, 8'd3);
    #10000 check("tol_3_refused", dut.tol_q == 2'd1);
    // Second review, case 1: a steady 1 % error in lock.
    err = -0.01;
    #4000000 check("steady_error_raises_lol", lol);
    err = 0.0;
    wait_lock(5000);
    wr(3'd0, 8'h03);
    #10000 check("control_write_clears_lol", lock && !lol);
    // DR-5: the reference stops in lock; lock and lol answer with ref_clk stopped.
    ref_on = 1'b0;
    #100000 check("ref_stops_in_lock", !lock && lol);
    ref_on = 1'b1;
    wait_lock(5000);
    check("ref_back_relocks", lock && lol);
    // Without auto relock the loop stays closed and locks again, no search.
    wr(3'd0, 8'h01);
    ref_on = 1'b0;
    #200000 ref_on = 1'b1;
    #20000 check("no_auto_relock_keeps_loop", lol && !lock && !hold && cp_en);
    wait_lock(3000);
    check("no_auto_relock_locks_again", lock && lol);
    wr(3'd0, 8'h03);
    // DR-7: N beyond reach at both ends, and just inside each.
    f0 = 5e9 * (dut.REACH_FAST_MIN - 3) / 128.0;  // code 0's count 3 under REACH_FAST_MIN
    nval = 20;
    wr(3'd1, 8'd20);
    #3000000 check("beyond_fast_end", cal_fail && band == 4'd0 && !lock && hold && !cp_en);
    watch = 1'b1;
    #20000000 watch = 1'b0;
    check("beyond_fast_end_steady_20us", changes == 0 && cal_fail && !lol);
    f0 = 3e9 * (dut.REACH_SLOW_MAX + 3) / 128.0 * (step ** 15);  // code 15's count 3 over
    nval = 12;
    wr(3'd1, 8'd12);
    #3000000 check("beyond_slow_end", cal_fail && band == 4'd15 && !lock && hold && !cp_en);
    watch = 1'b1;
    changes = 0;
    #20000000 watch = 1'b0;
    check("beyond_slow_end_steady_20us", changes == 0 && cal_fail && !lol);
    f0 = 3e9 * (dut.REACH_SLOW_MAX - 2) / 128.0 * (step ** 15);
    wr(3'd1, 8'd12);
    wait_lock(5000);
    check("inside_slow_end", lock && !cal_fail && band == 4'd15);
    f0 = 5e9 * (dut.REACH_FAST_MIN + 2) / 128.0;
    nval = 20;
    wr(3'd1, 8'd20);
    wait_lock(5000);
    check("inside_fast_end", lock && !cal_fail && band == 4'd0);
    // DR-5: the divided clock absent during the search.
    f0 = 7.5e9;
    fb_dead = 1'b1;
    wr(3'd1, 8'd20);
    #3000000 check("fb_absent_in_search", cal_fail && !lock && band == 4'd0);
    fb_dead = 1'b0;
    // Overrides.
    wr(3'd3, 8'(nearest(20) + 3));
    wr(3'd0, 8'h07);
    wr(3'd1, 8'd20);
    #400000 check("band_override_no_search", band == 4'(nearest(20) + 3) && !cal_fail && cp_en);
    wr(3'd3, 8'(nearest(20)));
    wr(3'd1, 8'd20);
    wait_lock(5000);
    check("band_override_locks", lock && band == 4'(nearest(20)));
    wr(3'd2, 8'd63);
    wr(3'd0, 8'h0f);
    #10000 check("icp_override", icode == 6'd63);
    wr(3'd0, 8'h03);
    #10000 check("overrides_off_band_kept", icode == dut.icp_table(5'd20, band) && band == 4'(nearest(20)) && lock);
    // The band override set and cleared in lock: the given band stays (DR-23).
    wr(3'd3, 8'(nearest(20) + 1));
    wr(3'd0, 8'h07);
    #10000 check("band_override_in_lock", band == 4'(nearest(20) + 1) && lock);
    wr(3'd0, 8'h03);
    #10000 check("band_override_ends_band_stays", band == 4'(nearest(20) + 1) && icode == dut.icp_table(5'd20, band)
                 && lock && !hold);
    // The half-rate enable raised and lowered in lock: no restart.
    wr(3'd0, 8'h13);
    #10000 check("half_en_raised_in_lock", half_en && lock && !lol && !hold && cp_en);
    wr(3'd0, 8'h03);
    #10000 check("half_en_lowered_in_lock", !half_en && lock && !lol && !hold && cp_en);
    // Reset and N written mid-search.
    nval = 16;
    wr(3'd1, 8'd16);
    #500000 rst_n = 1'b0;
    #20000 check("reset_mid_search", !bias_en && hold && !cp_en && !lock && !lol && !cal_fail && p == 4'd4 && ext);
    rst_n = 1'b1;
    nval = 20;
    wait_lock(5000);
    check("after_reset_locks", lock && band == 4'(nearest(20)));
    nval = 14;
    wr(3'd1, 8'd14);
    #600000 nval = 18;
    wr(3'd1, 8'd18);
    wait_lock(5000);
    check("n_written_mid_search", lock && band == 4'(nearest(18)) && p == 4'd2 && ext);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
