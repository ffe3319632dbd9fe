# Loop decks: transient aborts just after the PFD fires

**Seen.** The second step of closing the loop (transistor `pfd` and `cp` with an ideal 4 µA bias
stand-in, the behavioural ring and divider, `cells/lpf.sp`; tt, N = 20, 600 ns, trapezoidal
integration, 5 ps largest step) aborted with "Timestep too small" 20..40 ps after a reference edge:
at 1.03 ns (node `ref`), at 5.03 ns (node `pbias`, with the reference's phase-step source taken out)
and at 45.0 ns (node `ref`, with 5 fF on the reference pin). With a 2 ps largest step it ran to
17 ns and aborted at a supply source's branch. `rshunt = 1e9`, gear integration and `itl4 = 100`,
each tried alone or together, aborted at the same 1.03 ns. The first `vco` bench run (real `bias`,
`vco`, `clkbuf`) aborted at node `xbias.ng` after 1.47 ns in the same way.

**Cause.** ngspice's default charge tolerance, `chgtol` = 1e-14 C, is the floor of its
truncation-error test. An ASAP7 node holds 0.1..1 fF, so 0.07..0.7 fC at 0.7 V: the floor is 10 to
100 times the charge being integrated, the test never cuts the step, and a step taken across a
switching edge is accepted with a wrong state, from which no smaller step converges.

**Fix.** `.options chgtol=1e-18` in every deck that benches/measure.py writes (its OPTIONS line).
The same swap-2 deck then ran the full 600 ns at the 5 ps ceiling and locked: mean phase error
3.05 ps, spread 0.73 ps over the last 40 cycles, vctrl still to 0.01 mV (8.6 min of CPU); with
`chgtol=1e-17`, 3.23 ps, 0.64 ps, 7.9 min. The deck is kept as `tests/cases/loop_swap2_pfd_cp.sp`
(`make case-loop_swap2_pfd_cp CORNER=tt`, about 9 minutes of CPU).
