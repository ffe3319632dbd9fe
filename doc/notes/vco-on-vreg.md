# vco: the ring's legs on vreg

The ring's legs now draw from the regulated rail `vreg` (`cells/vreg.sp`), and the ring itself is
the headroom study's recommended candidate, `fins2d-r8k-split` (`doc/notes/ring-headroom-study.md`).
The cell's ports are `vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd vss`.

## What moved

| Part | On main | Now |
|---|---|---|
| Fixed leg's gate | `pbias` from the bias, through Rpb/Cpb (Cpb to `vdd`) | made again on `vreg`: 16 separate copies of the bias's nbias diode (nmos_lvt nfin=2 l=40n, 4 µA each) into a diode bank of 32 one-fin pmos_lvt units on `vreg` (2 µA a fin), then Rpb/Cpb with Cpb to `vreg` and the hold bypass |
| `Nfix`, `Npd`, `Npm` | source and bulk on `vdd` | on `vreg` |
| `Ngm`, `Rdeg` | on `vss`, Rdeg 7 kΩ | on `vss`, Rdeg 8 kΩ |
| Stage devices | one instance each (nfin 72 / 88 / 22) | two instances of that size each |
| Fixed node capacitors | 14.0 / 12.0 fF | 8.8 / 6.8 fF |
| Bank units and switches | 2.939..10.743 fF, nfin 11..43 | ×1.113: 3.271..11.957 fF, nfin 12..48 |
| `Cdec` | `vring` to `vss` | unchanged |
| Decoder | on `vdd` | unchanged |

The new diode carries 64 µA from `vreg`, and the fixed leg copies it 7.5 times (about 480 µA). The
pbias output of the bias has no user in the ring; the pump still takes pbias and nbias. In the core
(`cells/ocaclk7_core.sp`) the front exports `nbias` and `vref` in place of `pbias`, and `xvreg` takes
its `en` from `bias_en` and its `vref` from the bias. `vreg` is a cell of signoff's library and of
every ring bench's cell list.

Every deck that holds the ring (`benches/ring.py`, `duty.py`, `startup.py`, `loopruns.py`,
`modelbench.py`, `ringcheck.py`, `headroom.py`, `vreg.py`, `vco_ends.sp`, `model/noise.py`,
`model/supply.py`) runs the vreg cell beside it. The ring-only benches hold `nbias` and `vref` at the
bias's operating point (`ring.bias_point`, which returns both), as they held pbias before. The start
snapshot takes `vring` at 0.57 of `vdd`, the doubled stage's running level on `vreg` (0.39..0.41 V at
tt). The noise budget takes the bias's noise at `nbias`, its path into `vring` through the copies and
the filter, and Rpb's noise from the diode's node. The regulator's own noise reaches `vring` through
the legs and is part of the ring's line there. The headroom study's script now edits the built cell;
its candidates from the study, which edited the ring before it moved, are in its note.

## Figures

Each run is `signoff sim signoff/ocaclk7.toml BENCH --corner C [--at ...] --out build/sim-BENCH-C`
on branch vco21. The bias is bias21's first cut with its own `vref` (merged at 6d2514f).

| Figure | tt | ss | ff | Main (CI run of 9dd02f4, worst) |
|---|---|---|---|---|
| Slowest band at 0.20 V (GHz) | 1.5674 | 1.1885 | 2.1888 | 2.4617 at ff |
| Fastest band at 0.45 V (GHz) | 7.0481 | 5.8333 | 8.6245 | 5.8486 at ss |
| Least overlap (%) | 66.42 | 59.47 | 71.06 | 61.60 at ss |
| Largest step (%) | 9.33 | 9.74 | 8.66 | |
| Kv/f at 0.20 V (1/V) | 0.978..1.028 | 0.929..0.966 | 1.011..1.063 | |
| Kv/f at 0.45 V (1/V) | 0.775..0.817 | 0.630..0.659 | 0.825..0.874 | |
| Ring's top, vctrl at the rail (GHz) | 7.468 | 6.095 | 9.065 | |
| First divider over the top (%) | 150 | 136.1 | 150 | 122.9 at ss |

The tt and ss columns are from 0640086 and the ff column from ed51dc8, whose ring and benches are
the same but for the start's `vring` guess (every point is still refused until settled). Each took
5..8 minutes of one core.

Other benches on 0640086 (tt, ss, ff unless stated):

| Bench | Figures | Main |
|---|---|---|
| `vcomm` (ed51dc8) | fastest band under mismatch 5.3387 GHz at ss (σ 5.28 %), 4.6124 at ss, −40 °C; slowest 2.8291 GHz at ff (σ 13.15 %) | 5.6097, 2.5886 |
| `duty`, ss | clk_out 48.146..53.416 % (σ 1.24 %), clk_half 49.126..50.418 % | 48.061..52.717, 49.073..50.662 |
| `half` | skew at most 0.693 ps, shortest pulse at least 99.45 % (ss, −40 °C, 0.735 V) | 0.692, 99.457 |
| `loop`, tt | locked, static phase error 1.883 ps, step agreement 0.885 %, power 0.770 mW | locked, 0.714 mW |
| `model`, tt | bandwidth 5.54..9.08 MHz, margin 69.1°, jitter **5.06 ps** (ring 4.62, Rpb 1.76), bandwidth under mismatch 5.12..**12.04 MHz** | jitter 3.59 ps (ring 3.08, Rpb 1.49) |
| `startup`, tt (by hand, `benches/measure.py startup`) | 0.098 % | 0.096 % |
| `vco_ends`, ss, −40 °C | 1.0716..5.6379 GHz; ss, 125 °C and ff at both ends stopped short ("timestep too small" at 2 ps) | |

## Rows against main

Three rows that were met on main fail with the new ring at tt: `jitter` (5.06 ps against 5, main
3.59), `jitter_stretch` (against 4) and `bandwidth_mm_high` (12.04 MHz against 12, main 11.29 at ss).
The ring's own line rose from 3.08 to 4.62 ps. Its cause is not yet separated: the regulator's noise
reaches `vring` through the legs' output conductance in that line, and the doubled stage swings
lower. The bandwidth under mismatch follows the wider spread of the fixed leg (below) through Kv/f,
with main's pump table. `vco_ends` stops short at ss, 125 °C and at ff on this ring. Every other
row run is met. Two figures moved against main for reasons worth knowing.

- The top under mismatch is thinner. The fastest band at ss under mismatch is 5.339 GHz against
  5.610 on main, and at ss, −40 °C (not a row) it falls to 4.612 GHz, under the 5.0 GHz limit. The
  slowest band at ff under mismatch is 2.829 GHz against 2.589. The spread comes from the bias's
  single nbias diode, whose offset every copy in the ring carries
  (`doc/notes/vco-nbias-interface-mismatch.md`). It is not mended in the ring's sizes, because the
  two ends of the range then pull against each other.
- Kv/f at the window's top at ss fell from 0.71..0.74 to 0.63..0.66 /V. On `vreg` the fine leg's
  diode sits about 75 mV lower than on `vdd` at ss, so `Ngm` nears triode at vctrl 0.45 V. DR-3's
  target (0.8 /V ± 15 %) was already missed there (`vco-kvf` in `signoff/pending`).

## Not run

The pump table (`make tables`) was not made again on this ring, so the loop and model benches take
main's table. The loop and model benches were run at tt only, `vcomm` at ss and ff (and ss, −40 °C),
`duty` at ss, `startup` and `vco_ends` as listed above. The `vreg` bench was not run with the new
legs, and no `supply` bench exists yet. The headroom over the `vcomm` seeds (DR-35, `vreg-headroom`)
is not printed by any bench.
