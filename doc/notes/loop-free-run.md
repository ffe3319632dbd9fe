# Loop bench, run B: the ring in the core runs 0.65 % slower than in its bench, and the first correction went the wrong way

**Seen.** Run B's first pass (the whole transistor core, pump off, vctrl held at 0.2925 V by the
filter, tt) gave divided periods of 4026 ps: the ring ran at 4.967 GHz (clock periods 201.3 ps),
where the cubic fitted to the `vco` bench's ring at the same band (pbias held at the bias's
operating point, the buffer into 20 fF) gave 5.000 GHz at that vctrl. The divider counted 20 clocks
a period. The pass then moved vctrl to 0.2858 V, away from 5 GHz.

**Cause.** (1) The ring in the core is loaded and fed a little differently from its bench (the
divider's input on `clk_out`, the bias cell running rather than held, the wire loads of the core),
which is worth 0.65 % at tt; the fit is a bench figure, not the core's. (2) The correction in
`free_run` added `(1/period - fref) N / slope` to vctrl: a slow ring gives a negative term, so
vctrl went down, where it must go up.

**Fix.** The correction is `(fref - 1/period) N / slope`, with a test of its direction
(tests/test_measure.py); the pass is repeated until the divided period is within 2 ps of 4 ns (at
most three passes), so run B starts from the core's own frequency, not the fit's. Each pass is
three reference cycles after the start.

**Then (DR-13, 2026-12-22).** Run B makes one free pass, not up to three: 6 ns of the core with the
pump off, the ring started inside its cycle (doc/notes/loop-ring-start.md). The ring's own
frequency comes from its clock over the last 5 ns (about 25 periods, where the divided period gave
one number a pass), vctrl is moved once by the fitted slope, and the divided edges of the pass,
rescaled to the corrected frequency, place the reference (benches/loopruns.py, `free_run`). Part of
the 0.65 % above was the kick start itself: the kick pulled the ring's filtered bias node and the
bench's ring read fast, so the core looked slow against it.
