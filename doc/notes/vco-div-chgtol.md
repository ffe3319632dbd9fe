# vco bench: the divider's headroom runs at the charge tolerance of the other divider runs

**Seen.** The headroom search (twelve runs a corner of `clkbuf`, the output stage and two `div23`,
gear at `chgtol=1e-18`) took 222, 245 and 309 ngspice seconds at tt, ss and ff in the CI run of
b3849aa, a third to a half of the bench. Each run only counts edges, as `mmd_slow` and the half bench
do at 1e-16.

**Measured.** Four of that run's tt decks by hand, side by side (2026-12-23): at 1e-18 11.7, 11.2,
17.0 and 24.5 s, at 1e-16 5.2, 6.8, 7.5 and 15.6 s. Each gave the same verdict (the div2 output
failing at 19.609 GHz, both ratios passing at 19.055 and 8.795 GHz), with `co`'s edges within 0.4 ps.

**Fix.** The runs take gear at 1e-16, and a run that stops short is made again at 1e-18
(`benches/ring.py`, `DIV_OPTIONS`), as in the half bench.

**Result.** `signoff sim signoff/ocaclk7.toml vco --corner tt` on the working tree: the twelve runs in
79 s, the same bisection and `div_fmax_ghz` 19.0552 (116.65 % headroom), no run made again.
