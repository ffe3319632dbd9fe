# mmd_slow bench: over its time-out, then aborts at larger steps

**Seen.** The first `mmd_slow` (ff, 125 °C, 0.735 V) drove the divider from clkbuf, whose inputs
took complementary pulses at band 15's frequency (3.03 GHz), and ran at a 1 ps largest step with
`chgtol=1e-18`, as `tests/cases/mmd_count.sp` does. `signoff sim` stopped it at the bench's 10-minute
limit: 10 ns of that deck took 35 s of CPU, and the run is about 250 ns long. Larger steps aborted
("timestep too small"): at 5 ps with `chgtol` 1e-15 and 1e-14 at clkbuf's coupled gate `xbuf.ga`
after 1.4 and 2.2 ns; with clkbuf replaced by a source resistor, at 5 ps and `chgtol=1e-14` at `clk`
after 1.0 ns; at 10 ps with `trtol=20`, at `clk` after 21 ns (the whole-length run). The bench also
printed its per-N lines as `N = 12: ...`, which `signoff sim` read as a figure `n` with no value.

**Cause.** The cost is the BSIM-CMG evaluation of about 200 transistors at every step (3..4 ms a
step); clkbuf's coupled receivers took the most steps against ideal input edges. The aborts follow the
step and the error controls, as in `doc/notes/div-trap-abort.md`; the cause inside the integrator
was not looked for.

**Fix.** clk is fed from a 200 Ω source with 20 ps edges, about clkbuf's 40- and 42-fin last stage,
into the same 2 fF wire and 20 fF tree; the run uses gear with `chgtol=1e-16` and a 5 ps largest step
(2 and 1 ps behind it), about 60 steps a clock period; above 5 ps the steps are set by the error
control, not the limit, so 10 ps saved little and aborted once at ff, 125 °C, 0.735 V (at `clk`,
3.7 ns). A run made again at 2 ps took 271 s. A bench line that quotes ngspice's abort is read by
`signoff sim` as a failed command, so the bench names the run's log instead, as the other benches
do. The per-N lines read `at N 12, ...`. One divided period is let go after each change of N: with a
quarter, the change from 15 to 16 (four of the five program bits move) left one period of 8 in the count. The
whole run is still about 3.8 CPU-minutes a crossing, against the 1 minute aimed at: three divided
periods at each of N = 12..20 from a 3 GHz clock are about 750 clock periods, which sets that cost.
