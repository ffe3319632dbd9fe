# bias supply rejection, attempt 2: `nd` brought down to the references' drain level

**Tried.** On attempt 1, Rnd and Rno were cut from 37k and 9.25k to 15k and 3.75k, so `nd` drops by
about 0.09 V to near `ng` and PC and QD copy at their references' drain voltage. The ND/NO ratio and
so the `pbias` current are unchanged. As an alternative, A2 held `qd0` at `nd` instead of `ng`, so
that QD matches QB exactly. The copy is `benches/vref_study/bias_attempt2.sp`.

**Figures.** `python3 benches/vref_study.py C dc --dir build/vs-a2 --cell benches/vref_study/bias_attempt2.sp`
(branch bias21, by hand), worst over −40..125 °C and both signs:

| 10 mV of `vdd` | tt | ss | ff |
|---|---|---|---|
| current into `nd` (%) | 0.015 | 0.079 | 0.005 |
| current into `nbias` (%) | 0.015 | 0.075 | 0.005 |
| `vref` (mV) | 2.74 | 3.90 | 1.48 |
| the same with `qd0` held at `nd`: `nd` / `nbias` (%) | 0.054 / 0.046 | 0.22 / 0.26 | 0.020 / 0.015 |

Holding `qd0` at `nd` moves the error onto QN, which carries three quarters of `nbias`, and was
dropped.

**Cause of what is left.** At ss the error is no longer in the core, whose current holds to 1 part
in 10⁵. It is PQ, CA's feed. Its drain is `cd`, one CB gate-source voltage above `cg`, which left
0.068 V across PQ at ss, 15 °C. Its current moved +0.51 % for 10 mV, `cg` moved 0.14 mV, and the
CTAT share followed by 0.07 %. `vref`'s copies are unchanged and still short of drain room.

**Kept.** The lower `nd`, carried into attempt 3.
