# logic: lol's flop needed a reset and a set, which yosys's SystemVerilog reader refuses

**Seen.** The first `rtl/ocaclk7_ctrl.sv` gave `lock` and `lol` one flop each with two asynchronous
controls, `rst_n` (to 0) and the reference watchdog's flag (`lock` to 0, `lol` to 1), as DR-5 asks
("through the pins' flops"). Verilator and Icarus ran it; `yosys -p "read_slang ...; synth"` stopped
at elaboration: `multiple asynchronous loads unsupported`. The next try, one asynchronous load whose
value is the flag (`if (load) lol_q <= value`), elaborated, but its simulation is wrong: with the
flag set (reference lost) a reset keeps `load` high, so no edge wakes the process and `lol` stays 1
in the simulators while the synthesised flop clears.

**Cause.** A flop with both a set and a reset is two asynchronous loads; read_slang takes one, and an
asynchronous load of a changing value is only simulated on the load's edge.

**Fix.** `lock`'s flop keeps a single asynchronous clear, reset or flag (`lock_clr_n = rrst_n &
~wd_pin`); `lol` is its own flop (reset only) ORed with the flag's flop. The flag rises only in lock
and falls only after `ref_clk` has acknowledged it through two flops, by which time `lock_d` is low
and `lol`'s flop is set: the clear releases an unchanged flop and the OR never moves its two inputs
in opposite directions. The flag has a flop of its own (`wd_pin`) that only drives these pins, so
no net is both an asynchronous control and flopped data (Verilator's `SYNCASYNCNET`). Lint clean,
yosys synthesises it, and the reset test and the ideal-ring cases (`tests/test_rtl.py`) pass,
`ref_stops_in_lock` among them (lock low, lol high 100 ns after the reference stops, while it is
still stopped).
