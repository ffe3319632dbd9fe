# vco: Kv/f against DR-3, attempt 2: a long narrow transconductor, recentred (met at the vco bench, not kept)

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
the runs and committed as 401efd4; no device line changed). Not run: `model`, `pump`, `loop`.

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
the bisection's grid moved with the ring's top). Committed on its own branch as 401efd4; taken out
again after the runs below (see "Why not kept").

The range rows that the leg moves, on 401efd4 (the kept cell), 2026-12-22, by
`taskset -c 4,5 signoff sim signoff/ocaclk7.toml vcomm --corner {ss,ff} --out build/k2-vcomm-<corner>` and
`... vco_ends --corner {ss,ff} --at temp={-40,125} --out build/k2-ends-<corner><temp>`:

| Row | 038cdf7 (CI) | attempt 2 |
|---|---:|---:|
| `range_high_mismatch`, ss, least of 20 seeds (>= 5.0 GHz) | 5.623 | 5.288 (sigma 2.5 %) |
| `range_low_mismatch`, ff, greatest of 20 seeds (<= 3.0 GHz) | 2.596 | 2.495 (sigma 5.5 %) |
| `range_high_temp`, ss, -40 / 125 C (>= 5.0 GHz) | 5.884 / 5.964 | 5.608 / 5.671 |
| `range_low_temp`, ff, -40 / 125 C (<= 3.0 GHz) | 2.461 / 2.641 | 2.385 / 2.495 |
| `ring_start`, tt / ss / ff (<= 0.5 %) | 0.118 / 0.416 / 0.019 | 0.112 / 0.402 / 0.015 |
| `duty_low` / `duty_high`, ss, 20 seeds (44..56 %) | 48.71 / 51.73 | 48.02 / 51.61 |

(`startup` at tt, ss, ff and `duty` at ss, the same way, into build/k2-startup-<corner>, build/k2-duty-ss.)

**What the margin is.** 0.6 % at each end: the least figure is code 0 at 0.45 V at ss, the greatest
code 15 at 0.45 V at ff. The ring's own exponent sets most of the spread: n = 0.62 / 0.68 / 0.71 at
code 0 and 0.72 / 0.77 / 0.79 at code 15 (ss / tt / ff), so the slowest band reads 1.12..1.16x the
fastest at every corner and edge, and the transconductor's knee, earlier at ss (125 C) than at ff
(-40 C), tilts Kv/f down across the window at ss and up at ff. Of the window's 1.353 the bands take
1.12..1.16, leaving 1.17..1.20 for the window's shape and the corners together; the whole spread here
is 1.336. So the target is reachable with this ring, but only just: a change that moves the ring's
exponent or the knee by a percent (the doubled wire loads, a bias temperature share moved for
DR-6/DR-20) can take it out again; the doubled loads were not run.

**What the leg would have needed.** The pump table, the loop's tables and the datasheet follow Kv/f
and must be regenerated (`make tables`, DR-18): against 038cdf7, Kv/f moved by -16..-24 % at
0.20 V, -3..+5 % at 0.45 V and -2..-8 % at mid-window, so each lock point's entry moves
differently. Then the rows that this leg can move and that were not run: `model` (bandwidth over N and bands, and the
jitter budget, whose fine-leg line now comes from a smaller, longer device at 1.8x the
resistor).

**Why not kept.** With the leg merged beside the other changes of the day (the pump's hold amplifier
off pbias, Cpb 3 pF, the PFD's reset path: the cells of commit b36a3b9), the `model` bench by `make
tables`' own commands (`python3 benches/measure.py model --corner C --dir build/tables/model-C`, cores
1..3, 2026-12-22) and `vcomm` at ss with every wire load doubled (`signoff sim signoff/ocaclk7.toml
vcomm --corner ss -D wire=wire2`) gave, against the same cells with the former fine leg (4dc76ba's
cells with Cpb 3 pF: `signoff sim ... model` at tt and ff, make tables' command at ss, the same day;
doc/notes/noise-cpb-3p-ff-attempt-3.md):

| Figure | former fine leg | attempt 2's leg |
|---|---:|---:|
| jitter at tt (estimate; `jitter_stretch` at most 4 ps) / its ring line | 3.65 / 3.17 ps | **5.00** / 4.50 ps |
| jitter at ff (estimate) / its ring line | 4.30 / 3.12 ps | 4.88 / 3.69 ps |
| jitter at ss (`jitter`, at most 5 ps) / its ring line | 3.46 / 3.19 ps | 3.86 / 3.59 ps |
| `range_high_mismatch` at ss, doubled wire loads (at least 5 GHz) | 5.214 (8cd99c5, make wire2) | **4.8925** |

The ring line is the ISF budget of the whole vco cell's device noise with vctrl held, and it takes
in the fine leg: sixteen one-fin devices at 0.2..1.1 uA each, near weak inversion, copied 13.3 times
into vring (8 times before) put more current noise on the ring's supply than the former wide leg.
The stretch row at tt, met since attempt 3 of the jitter rows, would be missed again (5.00 against
4 ps), and the ring's top at ss under mismatch with doubled wire loads falls under 5 GHz (the ring's
top lost 5 % at ss to the smaller fine current at 0.45 V; the fixed node capacitors cannot give it
back, since the band steps at ss are already 9.96 % against DR-3's 10 %). DR-3's target bounds the
loop gain's spread, which the pump table already absorbs (DR-18); the jitter and the range are the
user's figures. So cells/vco.sp keeps the former fine leg, and `vco-kvf` stays in `signoff/pending`
with its three attempts.
