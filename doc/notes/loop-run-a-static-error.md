# Loop bench, run A: the static phase error was read on the step's tail

**Seen.** Run A stepped after its tenth reference edge and lasted 450 ns; the static phase error was the
mean of fb minus ref over its last 40 cycles. In the runs of commit ea851b9 (2026-12-23, `signoff sim
... loop`, build/base/build/sim-loop-*) that mean was 7.61 / 4.26 / 1.61 ps at ss / tt / ff, while the
error was still falling through the window: at ss from 9.34 to 6.38 ps, about 0.06 ps an edge at the
end. A constant plus one exponential fitted to the last 30 to 60 edges gives a time constant of 200 to
270 ns at ss and 145 ns at tt, and an end value near 2.6..3.8 ps at ss and 1.9 ps at tt: the figure was
about twice the static error.

**Cause.** The 100 ps step excites the loop's slow pole (near R·C1, 176 ns at tt and 253 ns at ss),
whose tail overshoots to about +12 ps at ss and decays over several hundred nanoseconds. 409 ns after
the step it still holds a few picoseconds, as DR-17 said. Reading the settled value there would need
run A to last about 900 ns at ss. The error that the preset builds before the step settles much faster:
from no error at the start it rises with a ratio of 0.78 to 0.87 an edge and is settled within
30 edges.

**Fix.** Run A steps after its 30th edge and lasts 530 ns, so the 409 ns after the step are as before
and the lock test (spread and vctrl over the last 40 cycles, at least 75 % of the step taken back) reads
the same stretch of the response. The static phase error is the mean over the twelve edges before
the step, and the bench fails unless a straight line through them moves by at most 0.5 ps
(`benches/loopruns.py`, `static_error`). Run B's reference is placed by that error and its start is held
to it, within the same 20 ps. Run A's tail mean is still printed (`settle_tail_mean_ps`).

**Result** (working tree of branch loop, `signoff sim signoff/ocaclk7.toml loop --corner ss`,
2026-12-23, pump code 26, the logic's for band 1, where the runs above used 22): the error before the
step rises 0.31, 0.78, ..., 3.71 ps by edge 18 and holds 3.72..3.76 ps from edge 19 to 29; `spe_ps`
3.75, its drift over the window 0.04 ps, the tail mean 6.67 ps.

At tt (pump code 18) `spe_ps` 2.02 ps, drift 0.05 ps, tail mean 4.95 ps. At ff (pump code 12) the error
rises to 1.29 ps by edge 14 and then falls by about 0.03 ps an edge up to the step, a slow mode of the
preset's own build-up: `spe_ps` 1.09 ps with a drift of -0.36 ps over the window, inside the bench's
test but not flat, so the ff figure may sit some tenths of a picosecond above the settled one. The row
is judged at ss, where the window is flat.
