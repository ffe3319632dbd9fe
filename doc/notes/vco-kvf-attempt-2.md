# vco: Kv/f against DR-3, attempt 2: a long narrow transconductor, recentred (met, kept)

**Row.** `vco-kvf` in `signoff/pending` (the project's own key): Kv/f 0.8 /V +-15 % (0.68..0.92 /V)
at both window edges, least and greatest over the 16 bands, at every corner (DR-3). Attempt 1
(`vco-kvf-attempt-1.md`) reached a spread of 1.343 against the window's 1.353, 1.5 % too low.

**Tried.** The same shaping (the transconductor's own 1/gm, large at 0.20 V and small at 0.45 V,
makes the slope rise with the current), with a knee spread over more of the window: `Ngm` 16
separate one-fin slvt at l=80n (was 8 x nfin=4 m=2 at l=40n), `Rdeg` 7k -> 12.3k, the copy `Npm` 12
-> 20 instances of 4 (x8 -> x13.3); the fixed leg, the diode `Npd` and the ring unchanged. Sizes from
DC sweeps of the legs with the ring as a load fitted to its own runs, corrected by attempt 1's bench
figures (the prediction for tt and ss came within 0.01 /V of the bench).

Runs: `taskset -c 4,5 signoff sim signoff/ocaclk7.toml vco --corner {tt,ss,ff} --out build/k2-vco-<corner>`,
on 655d2a3 with cells/vco.sp changed as above, 2026-12-22 (the cell's comments were reworded after
the runs; no device line changed). Not run: `vcomm`, `vco_ends`, `startup`, `model`, `pump`,
`duty`, `loop`.

| Corner | Kv/f at 0.20 V | Kv/f at 0.45 V | range ends (GHz) | overlap / step / div headroom |
|---|---|---|---|---|
| tt, 038cdf7 (CI) | 0.955..1.074 | 0.780..0.876 | 1.637..7.824 | 65.8 % / 9.53 % / 77.3 % |
| ss, 038cdf7 (CI) | 0.877..1.015 | 0.649..0.734 | 1.170..5.883 | 55.7 % / 9.88 % / 72.3 % |
| ff, 038cdf7 (CI) | 0.986..1.097 | 0.842..0.945 | 2.470..10.681 | 70.9 % / 9.05 % / 77.3 % |
| tt, attempt 2 | 0.752..0.852 | 0.771..0.871 | 1.571..7.421 | 62.1 % / 9.55 % / 77.3 % |
| ss, attempt 2 | 0.733..0.854 | **0.684**..0.783 | 1.109..5.581 | 53.2 % / 9.96 % / 53.7 % |
| ff, attempt 2 | 0.763..0.837 | 0.819..**0.914** | 2.395..10.176 | 67.4 % / 9.09 % / 82.5 % |

**Met.** 0.684..0.914 /V over corners, edges and bands, inside 0.68..0.92 at all three corners,
with every vco row met (range_low 2.395 GHz at ff, range_high 5.581 GHz at ss, overlap >= 53.2 %,
steps <= 9.96 %, the ring's top 12.2 GHz at ff with the divider 82 % above it; 53.7 % at ss, where
the bisection's grid moved with the ring's top). Kept in cells/vco.sp.

**What the margin is.** 0.6 % at each end: the least figure is code 0 at 0.45 V at ss, the greatest
code 15 at 0.45 V at ff. The ring's own exponent sets most of the spread: n = 0.62 / 0.68 / 0.71 at
code 0 and 0.72 / 0.77 / 0.79 at code 15 (ss / tt / ff), so the slowest band reads 1.12..1.16x the
fastest at every corner and edge, and the transconductor's knee, earlier at ss (125 C) than at ff
(-40 C), tilts Kv/f down across the window at ss and up at ff. With the window's 1.353 the legs have
1.17..1.20 left for shape and corner together; this fine leg uses 1.336 / 1.14 of it. So the target
is reachable with this ring, but only just: a change that moves the ring's exponent or the knee by a
percent (the doubled wire loads, a bias temperature share moved for DR-6/DR-20) can take it out again.

**Still to do (not done here).** The pump table, the loop's tables and the datasheet follow Kv/f
and must be regenerated (`make tables`, DR-18): against 038cdf7, Kv/f moved by -16..-24 % at
0.20 V, -3..+5 % at 0.45 V and -2..-8 % at mid-window, so each lock point's entry moves differently. Then the
rows that this leg can move and that were not run: `vcomm` (the fastest band at ss now 5.58 GHz
matched, against 5.88 GHz with 5.62 GHz least over the seeds before), `vco_ends` at both
temperature ends, `startup`, `duty`, and `model` (bandwidth over N and bands, and the jitter budget,
whose fine-leg line now comes from a smaller, longer device at 1.8x the resistor).
