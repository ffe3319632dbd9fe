# Ring on vreg: the single nbias diode sets the range's spread under mismatch

**Seen.** With the fixed leg's gate made again on `vreg` from `nbias` (`doc/notes/vco-on-vreg.md`),
the `vcomm` bench spreads the range about twice as far as on main:

| Run | Range end | Least or greatest of 20 seeds (GHz) | σ | On main |
|---|---|---|---|---|
| ss, 125 °C (the row's corner) | fastest band, 0.45 V | 5.3387 (limit ≥ 5.0) | 5.28 % | 5.6097 |
| ss, −40 °C | fastest band, 0.45 V | **4.6124** (seed 9) | 9.34 % | not a row |
| ff, −40 °C (the row's corner) | slowest band, 0.20 V | 2.8291 (limit ≤ 3.0) | 13.15 % | 2.5886 |

The runs are `signoff sim signoff/ocaclk7.toml vcomm --corner C [--at temp=-40] --out build/sim-vcomm-...`
on ed51dc8. Over the seeds at ss, −40 °C the fastest band follows the fixed leg's gate under `vreg`
(0.3496 V in seed 9 at 4.61 GHz, 0.3813 V in seed 7 at 6.80 GHz, 0.3625 V matched at 5.64 GHz), and
that gate follows `nbias` within a few mV.

**Cause.** `nbias` is the bias's one interface diode (`Nnb`, nmos_lvt nfin=2 l=40n at I_REF). Its
threshold offset moves `nbias`, and every copy in the ring carries it in full, so no bank on the
ring's side can average it. The ring's own copies (16 NMOS copies, a 32-unit diode on `vreg`) are
not the cause. With the same seeds and only `Nnb`'s offset set to zero (seeds drawn as `vcomm` draws them, by a
script outside the project on ed51dc8), the fastest band at ss, −40 °C became 5.933 GHz in seed 9 (was 4.612),
5.988 in seed 6 (4.832), 5.892 in seed 4 (5.311) and 5.327 in seed 13 (5.065). Seed 13 stays low
because its `vreg` is 0.575 V: the bias's `vref` spreads 0.425..0.461 V over these seeds, so `vreg`
spreads 0.558..0.625 V, about three times DR-38's 5 mV.

On main the same failure was mended on the pbias side by a bank of 8 pbias diodes
(`doc/notes/vco-range-mismatch-ff.md`). The nbias interface is the one left single.

**Fix (not done).** `nbias` from a bank of separate diodes in the bias, as pbias is, and `vref`'s
element banked to DR-38's 5 mV. Both are cells of the bias. The ring's sizes cannot take it: the
fastest band at ss, −40 °C would need about 6.1 GHz matched for its least seed, and the slowest band
at ff, under mismatch, already sits within 0.17 GHz of its 3.0 GHz limit.
