`timescale 1ns / 1fs
// checks_stimulus: tb/ocaclk7_checks.sv driven by hand-made pin sequences, one a run (+case=NAME):
// a sound search, and searches or locks that break an invariant or start on a rail not yet up (the
// first window opens 6 cycles after 1000 appears), for tests/test_rnm.py. Prints
// `errors = N searches = M`.
module checks_stimulus;
  import ocaclk7_params::*;

  logic ref_clk = 1'b0;
  logic [3:0] band;
  logic hold, bias_en, lock, cal_fail, expect_fail;
  real vctrl, vreg, rail_lead_ns;
  int errors, searches;
  string tcase;

  always #2 ref_clk = ~ref_clk;

  ocaclk7_checks dut (.ref_clk, .band, .hold, .bias_en, .lock, .cal_fail, .vctrl, .vreg, .expect_fail,
                      .searching_ok(1'b1), .errors, .searches, .rail_lead_ns);

  task automatic cycles(input int k);
    repeat (k) @(negedge ref_clk);
  endtask

  // One search as the logic makes it: 1000, three more binary steps of `step` cycles each, the two
  // brackets of 136, then the kept band with hold low (or cal_fail at an end stop).
  task automatic search(input logic [3:0] c2, c3, c4, lo, kept, input int step, input int step4, input logic fail);
    band = 4'b1000;
    cycles(40);
    band = c2;
    cycles(step);
    band = c3;
    cycles(step4);
    band = c4;
    cycles(40);
    band = lo;
    cycles(136);
    band = lo + 4'd1;
    cycles(136);
    band = kept;
    if (fail) cal_fail = 1'b1;
    else hold = 1'b0;
    cycles(4);
  endtask

  // the rail reaches `level` times its level `at` cycles on
  task automatic rail(input int at, input real level);
    cycles(at);
    vreg = level * VREG_GAIN * VREF_LEVEL;
  endtask

  task automatic good_search();
    search(4'b0100, 4'b0110, 4'b0111, 4'd6, 4'd7, 40, 40, 1'b0);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", tcase)) tcase = "good";
    vreg = (tcase.substr(0, 3) == "rail") ? 0.0 : VREG_GAIN * VREF_LEVEL;
    band = 4'd8;
    hold = 1'b1;
    bias_en = 1'b0;
    lock = 1'b0;
    cal_fail = 1'b0;
    expect_fail = 1'b0;
    vctrl = 0.325;
    cycles(4);
    bias_en = 1'b1;
    cycles(64);
    if (tcase == "good") search(4'b0100, 4'b0110, 4'b0111, 4'd6, 4'd7, 40, 40, 1'b0);
    else if (tcase == "uneven") search(4'b0100, 4'b0110, 4'b0111, 4'd6, 4'd7, 40, 48, 1'b0);
    else if (tcase == "notbinary") search(4'b0100, 4'b1010, 4'b1011, 4'd10, 4'd10, 40, 40, 1'b0);
    else if (tcase == "kept") search(4'b0100, 4'b0110, 4'b0111, 4'd6, 4'd9, 40, 40, 1'b0);
    else if (tcase == "wrap") search(4'b1100, 4'b1110, 4'b1111, 4'd15, 4'd15, 40, 40, 1'b0);  // 15 + 1 = 0
    else if (tcase == "failunexpected") search(4'b0100, 4'b0010, 4'b0001, 4'd0, 4'd0, 40, 40, 1'b1);
    else if (tcase == "failmissed") begin
      expect_fail = 1'b1;
      search(4'b0100, 4'b0010, 4'b0001, 4'd0, 4'd0, 40, 40, 1'b0);
    end else if (tcase == "failgood") begin
      expect_fail = 1'b1;
      search(4'b0100, 4'b0010, 4'b0001, 4'd0, 4'd0, 40, 40, 1'b1);
    end else if (tcase == "railjust") fork
      good_search();
      rail(5, 0.995);
    join
    else if (tcase == "raillate") fork
      good_search();
      rail(7, 1.0);
    join
    else if (tcase == "raillow") fork
      good_search();
      rail(1, 0.985);
    join
    else if (tcase == "raildip") fork
      good_search();
      begin
        rail(1, 1.0);
        rail(20, 0.98);
        rail(1, 1.0);
      end
    join
    else if (tcase == "window") begin
      search(4'b0100, 4'b0110, 4'b0111, 4'd6, 4'd7, 40, 40, 1'b0);
      lock = 1'b1;
      vctrl = WINDOW_HI + 0.01;
      cycles(3);
    end
    cycles(4);
    $display("errors = %0d searches = %0d rail_lead_ns = %.1f", errors, searches, rail_lead_ns);
    $finish;
  end
endmodule
