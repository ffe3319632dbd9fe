# model bench: the ISF's kicks covered a third of the ring's cycle

**Seen.** The design review (section "Review of the built design and of the new modes") read the
`model` bench's ISF run of the CI run of 954818c at tt. The ring at the 5 GHz lock point (band 4,
vctrl 0.3249 V) settles at 202.1 ps, so the 24 kicks, spaced for 5 GHz, landed on phases between
0.33 and 2.07 rad. The fit then interpolated the ISF across a 4.2 rad gap. The rank test passed, so the
bench gave a figure. The second spacing, by the period timed before the first kick, covered only
0.33 to 5.2 rad.

**Cause.** The kicks advance (3 + 1/24) periods of the spacing each. An error δ in the spacing
period moves the last kick by about 70·δ of a cycle against the first, so 0.06 % is already a gap of
twice the design's. The run started from the balanced DC point with a 30 ps pull on both phases. The
bank's off units then start with no charge and pump up over nanoseconds, so the period was still
growing during the kicks. In a run of that deck by hand at tt (band 4, vctrl 0.3249 V, no kicks,
working tree of branch `noise`) the period read 201.6 ps at 1.8 ns and 202.09 ps at 16 ns.

**Fix.** `ring_noise` (model/noise.py) starts the ring inside its cycle with the ring bench's own
start (`ring.ring_start`). The same deck, run by hand, read 202.37 ps from 1.2 ns on, steady within
10 fs to 16 ns. A free run of the same start up to the first kick (`noise_isf_free`, 2 ns) gives the
settled period from its last four periods. It fails if those four differ by more than 0.2 % (at ss
they differ by 0.1 %, the slowest settling of the three corners). The kicks are spaced by that
period. `isf_steps` refuses kick phases that leave a gap wider than 2π/12 before it fits, and the
bench prints `isf_gap_rad` and `isf_span_rad` at every corner. The second spacing is gone, since the
new spacing covers the cycle at every corner.
`signoff sim signoff/ocaclk7.toml model --corner C` on 3f94a7b gave gaps of 0.352 rad (tt),
0.369 rad (ss) and 0.341 rad (ff), and ss gave the same figures again on d2125a6. The jitter
estimate moved from 3.65 to 3.60 ps at tt, from 3.46 to 3.32 ps at ss and from 4.30 to 4.38 ps at ff
(against the CI run of 954818c). The free run costs 3.7 to 5.7 CPU-seconds a corner. The old and new
ISF decks of these runs, timed by hand one after the other, took 39.9 and 43.9 CPU-seconds at tt,
32.7 and 36.1 at ss, and 50.8 and 62.1 at ff. Timed side by side, the two ff decks took 54.0 and
58.4 CPU-seconds without the free run, so these timings on the shared machine vary by about 10 %.
With every wire load doubled, the case of doc/notes/noise-isf-kick-phases.md (`signoff sim
signoff/ocaclk7.toml model --corner tt -D wire=wire2` on d2125a6), the ring settles at 4.927 GHz, the
widest gap is 0.357 rad and the estimate 3.78 ps.
