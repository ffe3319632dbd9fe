# model: a pump table made from tt alone overdrives the loop at ff

**Seen.** The first table (`model/icp_table.py` from the ring's band table at tt alone) gave every
band the code that puts tt's loop at 8 MHz, taking tt's Kv/f at N's lock point, or at the nearer
window edge for a band that tt never keeps for that N. The `model` bench then gave, with the cells
of commit 466e0a2 (runs `build/model/model-ff`, `build/model/model-ss`, by hand):
- ff: N = 12..20 keep bands 8..14, three to four codes slower than tt's; those bands sit at tt's
  window top, where tt's Kv/f is 0.77 /V, so they got code 23; at ff the ring's Kv/f there is
  1.06..1.12 /V and the pump's unit 1.31 uA, so the loop gain was 1.9x its aim: -3 dB 12.0..12.7 MHz
  at the corner's R and C and 21.8 MHz with R +20 %, C -20 % (limit 12).
- ss: bands 0..5, code 19, Kv/f 0.73..0.93 /V and a pump unit of 0.82 uA: 4.18 MHz at N = 20 with
  R -20 %, C +20 % (limit 4).

**Cause.** The loop gain Icp R (Kv/f) fref depends on the corner through both Kv/f and the pump's
unit, and a table indexed by N and band can only tell the corners apart through the band's offset
from tt's band for that N (DR-10, DR-18). Built from tt alone it has no figure for the offset bands.

**Fix.** `icp_table.py` takes the `model` bench's parameter files of ss and ff as well
(`--corner-params`): for each N, the band each corner's search keeps carries that corner's loop gain
a code unit (its Kv/f at the lock point times its measured pump unit), the bands between tt's band
and it take that gain interpolated in the offset, and the code follows it. The end stops take the
most lenient bound over the corners, so that no corner raises a false `cal_fail` (DR-7). The
regenerated table's source line names the runs it came from.

**Then (2026-12-22).** At ss the model bench gave `bandwidth_mm_high` 12.60 MHz (seed 12, N = 20,
band 0, code 29; limit 12) and 11.31 MHz at the corner's R and C without mismatch. The table's ss and ff
entries came from parameter files of older cells (work tree of about 831dd37 and 466e0a2): band 0 at
N = 20 carried an ss Kv/f of 0.607 /V at the window's bottom, where today's ss ring locks at 0.322 V with
0.815 /V, so its code was a third too high. Regenerated with `make tables` from today's cells (the `vco`
bench at tt, the `model` bench at tt, ss and ff; `--tt-params` now takes hold's level and the pump unit
from the tt file), codes 12..26: (20, 0) went to 25, (12, 6) to 26. The model bench then gave at ss
bandwidth 5.96..10.70 MHz, `bandwidth_mm` 8.33..10.61 MHz, margin 67.7 degrees; at tt 6.20..10.24 and
6.79..9.29 MHz; at ff 5.92..10.25 and 5.61..7.30 MHz (by hand, `build/try/model2-*`). Aiming the corners'
codes at their own R and C instead was tried on paper: it centres ss but lifts ff's codes by a quarter,
and ff's crossed extreme (R +20 %, C -20 %) would then pass 12 MHz; the parts spread apart from the
transistors, so every code keeps aiming at tt's R and C.
