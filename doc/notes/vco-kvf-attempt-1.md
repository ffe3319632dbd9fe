# vco: Kv/f against DR-3, attempt 1: less degeneration (a narrow transconductor)

**Row.** `vco-kvf` in `signoff/pending` (the project's own key; signoff does not gate it): DR-3's
target, Kv/f 0.8 /V +-15 % (0.68..0.92 /V) at both window edges, least and greatest over the 16
bands, at every corner. The CI run of 038cdf7 gives 0.65..1.10 /V over corners (table below).

**Seen first (legs measured apart, scratch decks, not committed).** The earlier note's headroom term
has shrunk: with the rvt ring the supply node sits at 0.43..0.46 V at ss, not 0.51..0.545 V, and the
fixed leg loses 10 uA (3 %) over the window there. What remains is the shape of a linear leg: the
ring's f goes as I^n, so Kv/f = n (dI/dV) / I, and a constant-gm leg holds dI/dV while I rises by
1.37..1.41x across the window, so the 0.20 V edge reads that much above the 0.45 V edge.

**Tried.** The fine leg's transconductor made narrow, so that its own 1/gm (weak to moderate
inversion over the window) adds to Rdeg and the slope rises with the current: `Ngm` from 8 x
(nfin=4, m=2) to 8 separate one-fin slvt (l=40n), `Rdeg` 7k -> 9k, the mirror copy `Npm` from 12 to
15 instances of 4 (x8 -> x10) to hold the level. Chosen from DC sweeps of the two legs with the ring
as a load fitted to its own runs (its current against vring, and f against current, codes 0 and 15).

Runs: `taskset -c 4,5 signoff sim signoff/ocaclk7.toml vco --corner {tt,ss,ff} --out build/k1-vco-<corner>`,
on 655d2a3 with only cells/vco.sp changed as above (not committed), 2026-12-22. Not run: `vcomm`,
`vco_ends`, `startup`, `model`, `pump`, `duty`.

| Corner | Kv/f at 0.20 V | Kv/f at 0.45 V | range ends (GHz) | overlap / step / div headroom |
|---|---|---|---|---|
| tt, 038cdf7 (CI) | 0.955..1.074 | 0.780..0.876 | 1.637..7.824 | 65.8 % / 9.53 % / 77.3 % |
| ss, 038cdf7 (CI) | 0.877..1.015 | **0.649**..0.734 | 1.170..5.883 | 55.7 % / 9.88 % / 72.3 % |
| ff, 038cdf7 (CI) | 0.986..**1.097** | 0.842..0.945 | 2.470..10.681 | 70.9 % / 9.05 % / 77.3 % |
| tt, attempt 1 | 0.691..0.777 | 0.763..0.855 | 1.557..7.304 | 60.6 % / 9.55 % / 82.5 % |
| ss, attempt 1 | **0.679**..0.790 | **0.670**..0.767 | 1.094..5.475 | 51.3 % / 9.97 % / 77.3 % |
| ff, attempt 1 | **0.680**..0.756 | 0.806..0.900 | 2.379..10.029 | 66.1 % / 9.09 % / 82.5 % |

Over corners 0.670..0.900 /V (was 0.65..1.10), a spread of 1.343 against the target's 1.353. Every
vco row is met at every corner (range_low, range_high, band_overlap, steps <= 10 %, divider headroom).

**Why it falls short.** The spread fits the window, but not its place: the least figures sit 1.5 %
under 0.68 at ss (both edges, code 0) and at the 0.20 V edge at ff (0.67991). What fills the window
is the ring, not the leg: its exponent n (f against current, ring fed by an ideal current) is 0.62 /
0.68 / 0.71 at code 0 and 0.72 / 0.77 / 0.79 at code 15 (ss / tt / ff), so the slowest band reads
1.12..1.16x the fastest at every corner and edge, whatever the legs do; and the transconductor's
knee moves with temperature (earlier at ss, 125 C; later at ff, -40 C), so at ss Kv/f falls across
the window and at ff it rises (0.806 -> 0.900 at code 15). Not kept.

**Next.** Recentre by 2 % with a transconductor whose knee shapes the slope over a wider stretch of
vctrl (longer channel, more degeneration, a larger copy): attempt 2.
