# Flow: fb_clk was timed at an old ring

**Seen.** Review of the built design, DR-24: `flow/constraints.sdc` created `fb_clk` at 1185.6 ps,
12 over a ring top of 10.121 GHz, while the `vco` bench of today's ring gives 12.414 GHz at ff with
`vctrl` at the rail (966.7 ps over 12), 23 % faster. The same period bounds the Gray count's skew and
the single-bit synchronisers, so the flow signed the logic off at a divided clock slower than the
ring can deliver.

**Cause.** The period was typed into the constraints by hand from an early `vco` run, and the ring
was changed several times after it. Nothing tied the constraint to the bench. The search's end stops
had a generator, but it read the band table at tt and the model bench's fits at ss and ff, not the
`vco` bench at every corner.

**Fix.** `model/icp_table.py` (`make tables`) now reads the `vco` bench's run folder at tt, ss and ff
(band table, printed figures, corner header) and writes both the end stops in
`rtl/ocaclk7_tables.svh` and `fb_period` between marker lines of `flow/constraints.sdc`. The period
is 12 over the fastest corner's ring top, rounded down to 0.1 ps, and `create_clock`, the Gray
bound and the synchroniser bounds all use it. A missing corner, a garbled figure or a folder of
another corner stops the generator before anything is written.

**Runs.** `python3 benches/measure.py vco` at tt, ss and ff (ring tops 8.795, 6.363 and 12.414 GHz)
and `model` at ss and ff, on the cells of ea851b9, then the generator with `--stops-only` (the pump
table kept): `fb_period` 966.6 ps; the end stops stay at 114 and 150, so the former generator had
reached the same bounds. `signoff sim signoff/ocaclk7.toml flow` on the working tree of branch
`logic` at 966.6 ps: 0 routing violations, worst setup slack 0.3195 ns (slow corner; fast 0.652 ns),
worst hold slack 0.0236 ns. This compares with 0.538 ns of setup slack at 1185.6 ps in the CI run
of 954818c.

The flow fault `flow_watchdog_toggle_undeclared` is still caught at the new period: `flow/run.py`
in a copy with the patch applied gives -0.2392 ns at the slow corner (`ref_tgl` to `wd_tgl[0]`) and
-0.1179 ns at the fast one, hold and routing met.
