# Loop bench: runs A and B started at equilibrium, and N a setting of the bench

**Seen.** With the settled ring's tables, run A at ss (band 0, 0.260 V) drifted −2.20 ps over the
twelve edges read before its step (0.5 ps allowed). Run A started with no phase error and its front
(bias, PFD, pump, filter) at the idle operating point, and spent 30 edges letting the static error
build before the edges it reads. Run B at ss climbed by about 2 ps an edge before its step. At N = 12
and 15 at ss, run B's first free pass (3.5 ns) saw 8 or 9 `clk_out` rises after its first nanosecond
where it needs 10, so the bench stopped.

**Cause.** Run A's drift came from the behavioural ring (`doc/notes/loop-run-a-ring-cubic-sign.md`),
not from the front: by hand at ss, from the old start with the ring mended, the front's slow nodes
moved by under 0.1 mV (`xc`, `o1`, `dump`) and the error rose to 2.99 ps by edge 22. It then crept
down to 2.82 ps by edge 149, the tail of its own build-up through R·C1 (about 250 ns at ss). So the
old start read a figure 0.2 ps off the settled one, 30 edges in. Run B's climb came from its free
passes, whose ring started with `vring` at 0.7 `vdd` and was timed while that node settled
(DR-40), so they read the core's ring fast and set vctrl 0.05 % low. The free passes were sized in
nanoseconds for 5 GHz.

**Fix** (`benches/loopruns.py`).
1. Two pre-runs of the front, three reference cycles each, with vctrl held at the lock point by a
   source and the divided clock an ideal one at N fref (`front_lock`, `front_pass`). The first,
   from the operating point, runs with no phase error and the second, from the first's state, 5 ps
   later. The pump's charge a cycle (the held source's current over the last cycle) at the two
   errors gives the line whose zero is the expected static error (`spe_expected_ps`). The second's
   state 1 ns before its next edge, every node of the front to the microvolt, starts run A by `.ic`,
   with vctrl and `vz` at the lock point and the PFD cleared over it. Run A's divided clock starts
   at the expected error, less the offset between the ideal clock's set and measured error.
2. Run A reads the twelve edges after two lead-in edges (step after edge 14, 465 ns in all, 409 ns
   after the step as before), prints every edge before the step, and keeps the 0.5 ps test.
3. Run B's front starts from two such pre-runs at run B's vctrl and run A's static error, held through
   the core's operating point. Run B's whole state with `uic`, which would spare the operating point
   (about 20 s), gave 6 of its 10 divided edges at N = 12, ss, and was taken out.
4. The free passes and the bank's drift runs start `vring` at its running level from the fit runs
   (`set_running_vring`, ring.py's `level_guess`). At ff the second free pass's operating point then
   failed on the bias's gate node `ng` (the first pass's had converged), and the joined start gave 7
   `clk_out` rises. The same deck without `vring`'s `.ic` converges, so a held start that fails is
   tried once more with `vring` left to the operating point (`_held_op`).
5. Run B's last move of vctrl takes the fit's slope where the two free passes lie under 1.5 mV apart
   (`SLOPE_SPAN_V`). The passes read the core's ring to about 1e-4, so a slope over a small span
   scatters. At ff, from the start of item 4, two passes 0.7 mV apart gave 1.9 GHz/V against the
   fit's 5, vctrl landed 0.9 mV low, and run B drifted 16.9 ps over its four edges before the step,
   a start error of 17.9 ps against 20 (still `locked` = 1).
6. N is a bench argument (`python3 benches/measure.py loop --n 12`, 12..20, anything else refused). The
   first free pass lasts 1 ns and 11 `clk_out` periods, the second a reference period and 10 periods,
   each bank drift run 15 periods. Run A's windows are counted in reference edges, as before.

**Result.** `signoff sim signoff/ocaclk7.toml loop --corner X --out build/sim-loop-X` (and `loop12`
at ss) on branch loopeq after its merge of the tables of branch settle (commit ba20b3e), 2026-12-23
and 24, two benches at a time beside other designers' runs. tt, ss and loop12 ran on 51aa674, whose
code differs from the final branch only in the `_held_op` start, which they never reached, and in the
slope rule, which takes the same slope there (passes 0.02 mV apart at tt, 2.6 and 2.0 mV at ss). ff
and the doubled wire loads ran on the final branch. Every loop row is met.

| Bench, corner | Band, vctrl (V) | Expected, read SPE (ps) | Drift over the 12 edges (ps) | Run B start error, drift (ps) | Locked | Step agreement | CPU (s) |
|---|---|---|---|---|---|---|---:|
| loop, tt | 4, 0.3368 | 2.024, 2.008 | −0.018 | 3.31, −3.00 | 1 | 0.90 % | 768 |
| loop, ss | 0, 0.2656 | 2.866, 2.860 | −0.007 | 2.20, 2.31 | 1 | 0.73 % | 659 |
| loop, ff | 8, 0.3076 | −0.023, 0.031 | −0.013 | 6.09, 5.92 | 1 | 0.85 % | 889 |
| loop12, ss | 6, 0.3053 | 3.269, 3.247 | −0.022 | 1.28, 1.31 | 1 | 0.73 % | 650 |
| loop, tt, wire2 | 3, 0.2982 | 2.384, 2.413 | 0.037 | 3.94, −3.61 | 1 | 0.84 % | 669 |
| loop, ff, wire2 | 8, 0.3233 | 1.024, 1.027 | 0.001 | 0.06, −0.01 | 1 | 0.85 % | 825 |

Run A's edges before the step at ss read 2.86, 2.87, 2.87, 2.86, 2.86 … 2.86 ps (all fourteen within
0.01 ps). The expected error from the pre-runs lies within 0.03 ps of the one read at every corner. At
ss, before the `vring` start, run B drifted 6.20 ps over its four edges before the step (2.96 to
9.17 ps) and now 2.31 ps. At tt it moved from −0.56 to −3.00 ps. Both passes there sat at the same
vctrl and read 4.9997 and 5.0003 GHz, so the free passes read the core's ring to about 1e-4, which
is 0.5 ps an edge. Run B's start error is at most 6.1 ps (ff) against its 20.

The ff run's second free pass found no start held with `vring` (49 s lost) and ran from `_held_op`.
With every wire load doubled (`-D wire=wire2`) both corners that had no figure in the doubled-load
run of b3849aa now have one. At tt that run had stopped on run A's settling check (−0.89 ps, band 3
with its lock point at 0.298 V, under `vm`), which was the behavioural ring's sign of x³. At ff run B
had found no start, the second free pass's held start failing on the bias and the joined start giving
too few ring edges, the failure item 4 now meets with `_held_op`. In this run both passes started
held.

**CPU.** Before the change, `signoff sim ... loop --corner tt` on bad243a took 835 CPU-s (13.9
CPU-minutes, user and system; 13:56 wall), of which run A 260 s (530 ns), the free passes 57 and 73 s
and run B 380 s. The final branch took 768 CPU-s (12.8 CPU-minutes, 12:47 wall) at tt: run A 207 s
(465 ns), the front's four pre-runs 24 s, the free passes 48 and 74 s, run B 338 s. That is 8 % less,
well short of the 30 % DR-44 asks. Run A's floor is DR-17's 450 ns and run B's ten cycles are the
specification's, and together they are 72 % of the bench. The free passes and the core's operating
points (about 17..20 s each, three a corner) are what is left to win, and a `uic` start of run B
from its whole state did not hold the divider's count. No run of bad243a was made at ss or ff: there
the bench took 659 and 889 CPU-s, against 563 and 793 s of ngspice in the runs of
`doc/notes/loop-core-chgtol.md` (before the settled tables, another load on the machine), so no
saving is claimed at those corners.
