# ocaclk7 control logic: what is to be built here

Not built yet: this page is the description the logic will be written to, and `signoff/pending`
lists it (`logic`). The logic is synthesisable SystemVerilog, `ocaclk7_ctrl`, run in Verilator and
Icarus and taken through the stock OpenROAD flow on asap7.

## Ports and clocks
Clocked by `ref_clk`; only a free-running Gray-coded edge counter and a reference watchdog run on
`fb_clk`. In: `ref_clk fb_clk rst_n wr_en wr_addr[2:0] wr_data[7:0]`. Out: `band[3:0] icode[5:0]
p[3:0] ext cp_en hold bias_en lock lol cal_fail`. Registers (write only; state comes out on pins):
0 control (enable, auto relock, band override), 1 N (12..20; other values are refused and leave N
as it was), 2 Icp override, 3 band override, 4 lock tolerance.

## Sequence
reset → `bias_en`, 64 cycles → `hold` (vctrl parked at 0.325 V, pump off) → band search →
release `hold`, `cp_en` → lock detection. A write of N restarts the sequence.

## Counting (DR-1)
`ref_clk` samples the Gray count on its falling edge, 2 ns from any `fb` edge in lock, through two
flops; a window's count is the difference of two samples, so errors never add up over windows.

## Band search (DR-2, DR-7)
Binary, MSB first, 4 steps, each 8 cycles to settle and a window of W = 32 reference cycles; a
count above W is too fast, so the bit stays set (more capacitance). Then both bracketing bands are
counted over 128 cycles and the nearer kept, ties to the lower code. End stops are judged on that
128-cycle count against the measured reach: `cal_fail` rises only when N is beyond it, and is
sticky until reset or a write of N; it parks the code at the end stop, holds `lock` low and stops
auto relock. A search whose `fb` side never answers ends in `cal_fail`. The pump code `icode`
comes from a table of N and the found band, made from the `vco` bench at tt (DR-10).

## Lock and loss of lock
- Lock: four windows summing within ±1 of 4W.
- Loss of lock, each of which clears `lock`, sets `lol` and, with auto relock, reruns the search:
  - two successive window sums off by more than 2;
  - **a running phase account (from the second review of the plan, case 1):** from the moment
    `lock` rises, the logic accumulates the `fb` count minus the reference count without
    restarting it at window boundaries; when that account moves by more than 2 from its value at
    lock, `lock` clears and `lol` rises. Per-window sums start again from zero each window, so a
    steady error of up to 2/128 (1.56 %, 78 MHz at 5 GHz) would otherwise never be seen: a ring
    pinned 1 % slow at 4.95 GHz gives sums of 126 and 127 for ever while slipping 2.5 million
    reference cycles a second. The logic bench gets a case with a steady 1 % error that must raise
    `lol` (listed in `signoff/pending` as `case-steady-error` until the logic exists);
  - the reference watchdog: a `ref_clk`/2 toggle watched on `fb_clk` that stops for 8 `fb`
    cycles (DR-5).
- No lock within 512 cycles of release also reruns the search.

## Tests it will carry
The self-checking bench closes the loop around the real-number models (`rnm/`, `tb/`), with
assertions for both invariants (the fine control stays in its window after the search; the search
is binary over a fixed window, never wraps, and raises `cal_fail` when N is out of reach), and the
cases of DR-1 (the `fb` edge swept through ±50 ps of `ref`, 10 000 cycles in lock, no `lol`), DR-5
(reference stops in lock; divided clock absent during the search), DR-7 (N beyond reach at both
ends, flags steady for 20 µs; a reachable N just inside each end) and case 1 above (a steady 1 %
frequency error in lock raises `lol`).
