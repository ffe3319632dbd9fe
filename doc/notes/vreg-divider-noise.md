# vreg: the feedback divider's noise takes the jitter budget

The regulator compares 0.75 of `vreg` with `vref` through a 100 kΩ / 300 kΩ divider. Its Thevenin
resistance of 75 kΩ has 35 nV/√Hz of thermal noise at the pair's input, which the loop puts on
`vreg` times 4/3 across its whole bandwidth (tens to hundreds of MHz). With `vref` ideal, `vreg`
carries 38 to 60 nV/√Hz, flat from 100 kHz to beyond 10 MHz, or 383 to 481 µV rms over the jitter
band. The ring on the rail moves 4.5 to 5.1 GHz per volt of it, so this noise alone gives 3.5 to
4.8 ps of jitter, against 5 ps for the whole budget.

Runs: `make rail` on branch rnm21 (`model/railnoise.py`, `.noise` of `cells/vreg.sp` at N = 20's
lock-point load, legs as a noiseless sink, folded through the sampled loop with the rail), and the
same script's what-ifs, which edit the cell's copy in the run folder:

| Case | tt (ps) | ss, 125 °C (ps) | ff, −40 °C (ps) | vreg's noise at 10 MHz, tt (nV/√Hz) |
|---|---|---|---|---|
| the cell as built | 4.64 | 4.80 | 3.51 | 47.5 |
| the divider noiseless (`--quiet-divider`) | 0.85 | 0.97 | 0.61 | 8.6 |
| 10 pF across `Rfa` (`--cff 10p`) | 0.71 | 0.78 | 0.56 | 6.5 |

The amplifier's own devices then leave 0.6 to 1.0 ps, still a large line for a budget whose
remaining sources sum to about 3.6 ps.

The capacitor across `Rfa` is not a fix as it stands. With it the `vreg` bench (a copy of the
worktree with `Cff` added, `python3 benches/measure.py vreg --corner ff` and `--corner tt`) fails at
start-up: the run ends with `vreg` still moving 5.7 mV (ff) and 4.8 mV (tt) over the last 52 ns of its 520 ns,
because at the step the capacitor gives the pair all of `vreg`, so the rail first settles near
`vref` and then climbs to 4/3 of it with the divider's 75 kΩ on 10 pF (about 0.75 µs). That would
fail the logic bench's rail check before the first search window. Its loop margin cannot be read
either, since the capacitor bypasses the bench's probe in series with `Rfa`.

Not mended. The cell needs a divider of much lower resistance (noise falls as √R, so 7.5 kΩ gives
3.2 times less for about 15 µA more), a `vreg` compared with `vref` directly at 0.590 V with the
pair's headroom found another way, or a capacitor across `Rfa` precharged while `hold` is high,
with the bench's probe moved to a point that the capacitor does not bypass. Each needs the `vreg`
bench at every corner and temperature again.
