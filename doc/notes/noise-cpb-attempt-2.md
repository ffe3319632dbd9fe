# jitter at tt, attempt 2: the bias filter's capacitor alone doubled (Cpb 2 pF, Rpb 1.5 MOhm)

**Row.** `jitter_stretch` (4 ps at tt, stretch; `stretch-jitter-tt` in `signoff/pending`), and the
estimate at ff that no row binds (`jitter-ff`). In the clean-clone CI run of 8cd99c5: 5.32 ps at tt
and 8.64 ps at ff, the bias filter's resistor Rpb the largest line (4.22 / 7.90 ps).

**Tried.** Above the Rpb-Cpb pole the resistor's noise at the fixed leg's gate goes as
4kT/(Rpb (2 pi f Cpb)^2): doubling Cpb alone cuts its power by four and, unlike attempt 1
(`doc/notes/noise-rpb-cpb-attempt-1.md`), leaves the DC drop that leakage makes across Rpb with `hold`
low as it is. A clone of 8cd99c5 with `Cpb` 2 pF, nothing else changed, by hand on 2026-12-22
(`signoff sim signoff/ocaclk7.toml model --corner tt` and `--corner ff`; `startup` at tt, ss, ff):

| Figure | 8cd99c5 (CI) | attempt 2 |
|---|---:|---:|
| jitter at tt (estimate) / its Rpb line | 5.32 / 4.22 ps | **3.91** / 2.17 ps |
| jitter at ff (estimate) / its Rpb line | 8.64 / 7.90 ps | 5.30 / 4.09 ps |
| `ring_start` tt / ss / ff | 0.12 / 0.42 / 0.02 % | 0.14 / **0.59** / 0.02 % |
| ring at code 8, hold's level, tt (final) | 3.507 GHz | 3.506 GHz |
| other `model` rows at tt and ff | met | met (bandwidth 6.07..10.30 MHz, margin >= 65.7 deg) |

**Why it falls short.** The stretch row is met at tt, but `ring_start` at ss (DR-15, at most 0.5 %)
is not: with `hold` high the bypass puts `Cpb` on the bias's `pbias` node, whose fall from vdd at
`bias_en` is the bias's few µA into twice the capacitance, and the hold amplifier that the bias feeds
settles later (vctrl 313.0 mV at the first window against 306.6 mV final; 311.1 mV with 1 pF). The
ring's frequency does not move with Cpb (3.506 against 3.507 GHz), so the 3.3 % of attempt 1 came with
its 6 MOhm resistor, not with the capacitor. Not kept.

**Next (attempt 3).** Keep Cpb at 2 pF or more and give `pbias` a faster start while `hold` is high
(a start-up current into the bias's output for the first tens of ns), or move the hold amplifier's
bias off `pbias`; then `startup` at every corner and `make tables`.
