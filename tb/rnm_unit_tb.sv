`timescale 1ns / 1fs
// rnm_unit_tb: each real-number model alone, driven with inputs whose answers are known, printing
// `unit NAME = VALUE` lines that tests/test_rnm.py holds to its own numbers (Icarus, any params).
module rnm_unit_tb;
  import ocaclk7_params::*;

  // ---- lpf: parked, then one current pulse --------------------------------------------------
  real icp_l, vpark_l, vctrl_l;
  logic park_l;
  rnm_lpf lpf (.icp(icp_l), .park(park_l), .vpark(vpark_l), .vctrl(vctrl_l));

  // ---- cp --------------------------------------------------------------------------------------
  logic up_c, dn_c, en_c, hold_c;
  logic [5:0] i_c;
  real vctrl_c, ibias_c, icp_c, vpark_c;
  logic park_c;
  rnm_cp cp (.up(up_c), .dn(dn_c), .i(i_c), .en(en_c), .hold(hold_c), .vctrl(vctrl_c), .ibias(ibias_c),
             .icp(icp_c), .park(park_c), .vpark(vpark_c));

  // ---- pfd -------------------------------------------------------------------------------------
  logic ref_p, fb_p, up_p, dn_p;
  rnm_pfd pfd (.ref_clk(ref_p), .fb_clk(fb_p), .up(up_p), .dn(dn_p));
  real t_up_rise, t_dn_rise, up_w, dn_w;
  always @(posedge up_p) t_up_rise = $realtime;
  always @(negedge up_p) up_w = $realtime - t_up_rise;
  always @(posedge dn_p) t_dn_rise = $realtime;
  always @(negedge dn_p) dn_w = $realtime - t_dn_rise;

  // ---- vco, clkbuf, mmd ----------------------------------------------------------------------
  real vctrl_v, ibias_v, vreg_v, scale_v, dtemp_v, outp, outn;
  logic [3:0] b_v;
  logic hold_v, clk, fb;
  logic [3:0] p_m;
  logic ext_m;
  rnm_vco vco (.vctrl(vctrl_v), .b(b_v), .hold(hold_v), .ibias(ibias_v), .vreg(vreg_v), .band_scale(scale_v),
               .dtemp(dtemp_v), .outp, .outn);
  rnm_clkbuf buf0 (.inp(outp), .inn(outn), .out(clk));
  rnm_mmd mmd (.clk, .p(p_m), .ext(ext_m), .fb);

  // ---- div2 ------------------------------------------------------------------------------------
  logic clk_d, run_d, en_d, half_d;
  rnm_div2 div2 (.clk(clk_d), .en(en_d), .half(half_d));
  int d_edges, d_rises;
  real d_rise_t, d_fall_t, d_high_min, d_high_max, d_low_min;
  initial begin
    clk_d = 1'b0;
    run_d = 1'b0;
    d_edges = 0;
    d_rises = 0;
    d_rise_t = 0.0;
    d_fall_t = -1.0;
    d_high_min = 1e9;
    d_high_max = 0.0;
    d_low_min = 1e9;
  end
  always #0.5 if (run_d) clk_d = ~clk_d;  // 1 GHz while running
  always @(posedge clk_d) d_edges++;
  always @(posedge half_d) begin
    d_rises++;
    d_rise_t = $realtime;
    if (d_fall_t >= 0.0 && $realtime - d_fall_t < d_low_min) d_low_min = $realtime - d_fall_t;
  end
  always @(negedge half_d) begin
    d_fall_t = $realtime;
    if ($realtime - d_rise_t < d_high_min) d_high_min = $realtime - d_rise_t;
    if ($realtime - d_rise_t > d_high_max) d_high_max = $realtime - d_rise_t;
  end

  // Rises of half over the next `edges` clock edges.
  task automatic div2_rises(input int edges, output int rises);
    int r0;
    r0 = d_rises;
    repeat (edges) @(posedge clk_d);
    #0.2 rises = d_rises - r0;
  endtask

  initial begin
    int e0, n;
    en_d = 1'b0;
    #10 $display("unit div2_stopped_half = %0d", half_d);
    run_d = 1'b1;
    div2_rises(10, n);
    $display("unit div2_en_low_rises = %0d", n);
    #0.1 en_d = 1'b1;
    e0 = d_edges;
    @(posedge half_d);
    $display("unit div2_edges_to_first = %0d", d_edges - e0);
    div2_rises(20, n);
    $display("unit div2_rises_in_20 = %0d", n);
    // en falls once while half is high and once while it is low
    @(posedge half_d);
    #0.3 en_d = 1'b0;
    div2_rises(10, n);
    $display("unit div2_rises_after_fall_high = %0d", n);
    en_d = 1'b1;
    repeat (6) @(posedge clk_d);
    @(negedge half_d);
    #0.3 en_d = 1'b0;
    div2_rises(10, n);
    $display("unit div2_rises_after_fall_low = %0d", n);
    $display("unit div2_half_parked = %0d", half_d);
    $display("unit div2_high_min_ns = %.6f", d_high_min);
    $display("unit div2_high_max_ns = %.6f", d_high_max);
    $display("unit div2_low_min_ns = %.6f", d_low_min);
    run_d = 1'b0;
  end

  // ---- bias, vreg ------------------------------------------------------------------------------
  logic en_b, hold_b, en_r;
  real ibias_b, vref_b, vref_r, vreg_r;
  rnm_bias bias (.en(en_b), .hold(hold_b), .ibias(ibias_b), .vref(vref_b));
  rnm_vreg reg0 (.en(en_r), .vref(vref_r), .vreg(vreg_r));

  // The clock's frequency over `cycles` rising edges, Hz.
  task automatic clk_freq(input int cycles, output real f);
    real t;
    @(posedge clk);
    t = $realtime;
    repeat (cycles) @(posedge clk);
    f = cycles / (($realtime - t) * 1e-9);
  endtask

  // Clock edges between two rising edges of fb.
  task automatic fb_period(output int edges);
    @(posedge fb);
    edges = 0;
    fork
      forever @(posedge clk) edges++;
      @(posedge fb);
    join_any
    disable fork;
  endtask

  real f;
  int edges;

  initial begin
    // lpf: parked at 0.30 V for 2 us, then 10 uA for 1 ns, then 200 ns of rest
    icp_l = 0.0;
    vpark_l = 0.30;
    park_l = 1'b1;
    #2000;
    park_l = 1'b0;
    #10;
    icp_l = 10e-6;
    #1;
    icp_l = 0.0;  // the filter's state is solved at this event; the next sample is 50 ps on
    #0.001;
    $display("unit lpf_after_pulse_v = %.9f", vctrl_l);
    #200;
    $display("unit lpf_settled_v = %.9f", vctrl_l);
    icp_l = -10e-6;  // the same charge back
    #1;
    icp_l = 0.0;
    #200;
    $display("unit lpf_back_v = %.9f", vctrl_l);
  end

  initial begin
    // cp: code 20, up, then dn, then hold, then en low
    up_c = 1'b0;
    dn_c = 1'b0;
    en_c = 1'b1;
    hold_c = 1'b0;
    i_c = 6'd20;
    vctrl_c = 0.3;
    ibias_c = 1.0;
    #1 up_c = 1'b1;
    #1 $display("unit cp_up_a = %.6e", icp_c);
    up_c = 1'b0;
    dn_c = 1'b1;
    #1 $display("unit cp_dn_a = %.6e", icp_c);
    hold_c = 1'b1;
    #1 $display("unit cp_hold_a = %.6e park = %0d vpark = %.6f", icp_c, park_c, vpark_c);
    hold_c = 1'b0;
    en_c = 1'b0;
    #1 $display("unit cp_off_a = %.6e", icp_c);
  end

  initial begin
    // pfd: ref leads fb by 0.1 ns, then fb leads ref by 0.3 ns
    ref_p = 1'b0;
    fb_p = 1'b0;
    #10 ref_p = 1'b1;
    #0.1 fb_p = 1'b1;
    #2 ref_p = 1'b0;
    fb_p = 1'b0;
    #2 $display("unit pfd_lead_up_ns = %.6f pfd_lead_dn_ns = %.6f", up_w, dn_w);
    fb_p = 1'b1;
    #0.3 ref_p = 1'b1;
    #2 ref_p = 1'b0;
    fb_p = 1'b0;
    #2 $display("unit pfd_lag_up_ns = %.6f pfd_lag_dn_ns = %.6f", up_w, dn_w);
  end

  initial begin
    // vco: band 3 at 0.30 V and below the window at 0.10 V, bias settled, hold high; then a scale
    vctrl_v = 0.30;
    ibias_v = 1.0;
    vreg_v = VREG_GAIN * VREF_LEVEL;
    scale_v = 1.0;
    dtemp_v = 0.0;
    b_v = 4'd3;
    hold_v = 1'b1;
    p_m = 4'd4;
    ext_m = 1'b1;
    #100;
    clk_freq(200, f);
    $display("unit vco_b3_0p30_hz = %.6e", f);
    vctrl_v = 0.10;
    #10;
    clk_freq(200, f);
    $display("unit vco_b3_0p10_hz = %.6e", f);
    vctrl_v = 0.30;
    scale_v = 0.5;
    dtemp_v = 20.0;
    #10;
    clk_freq(200, f);
    $display("unit vco_b3_0p30_half_hot_hz = %.6e", f);
    // the fixed leg off, then its filter: with hold low it follows the bias with BIAS_TAU_S
    scale_v = 1.0;
    dtemp_v = 0.0;
    ibias_v = 0.0;
    #200;
    clk_freq(20, f);
    $display("unit vco_leg_off_hz = %.6e", f);
    hold_v = 1'b0;
    ibias_v = 1.0;
    #(BIAS_TAU_S * 1e9);
    clk_freq(20, f);
    $display("unit vco_leg_tau_hz = %.6e", f);
    // mmd: 16 + 4, then 8 + 5
    fb_period(edges);
    fb_period(edges);
    $display("unit mmd_p4_ext1 = %0d", edges);
    p_m = 4'd5;
    ext_m = 1'b0;
    fb_period(edges);
    fb_period(edges);
    $display("unit mmd_p5_ext0 = %0d", edges);
    // the rail 50 mV low, 20 mV high, then far too low for the ring to run
    hold_v = 1'b1;
    vreg_v = VREG_GAIN * VREF_LEVEL - 0.05;
    #50;
    clk_freq(100, f);
    $display("unit vco_rail_low_hz = %.6e", f);
    vreg_v = VREG_GAIN * VREF_LEVEL + 0.02;
    #10;
    clk_freq(100, f);
    $display("unit vco_rail_high_hz = %.6e", f);
    vreg_v = VREG_GAIN * VREF_LEVEL - 0.4;
    #10;
    edges = 0;
    fork
      forever @(posedge clk) edges++;
      #100;
    join_any
    disable fork;
    $display("unit vco_rail_starved_edges = %0d", edges);
  end

  initial begin
    #3000;
    $display("unit done = 1");
    $finish;
  end

  initial begin
    // the bias from en with hold high, then hold low and en low: vref through its filter
    en_b = 1'b0;
    hold_b = 1'b1;
    #100 en_b = 1'b1;
    #(BIAS_START_S * 1e9);
    $display("unit bias_at_start = %.6f", ibias_b);
    #(200 - BIAS_START_S * 1e9);
    $display("unit bias_vref_hold_v = %.6f", vref_b);
    hold_b = 1'b0;
    en_b = 1'b0;
    #(VREF_TAU_S * 1e9);
    $display("unit bias_vref_tau_v = %.6f", vref_b);
  end

  initial begin
    // vreg from en with vref held, then en low
    en_r = 1'b0;
    vref_r = 0.45;
    #50.05 en_r = 1'b1;
    #(VREG_START_S * 1e9);
    $display("unit vreg_at_start_v = %.6f", vreg_r);
    #(200 - VREG_START_S * 1e9);
    $display("unit vreg_on_v = %.6f", vreg_r);
    en_r = 1'b0;
    #(VREG_OFF_TAU_S * 1e9);
    $display("unit vreg_off_tau_v = %.6f", vreg_r);
  end
endmodule
