# Loop bench, run A: the behavioural ring ran slow below the middle of the window

**Seen.** With the settled ring's tables (branch ring-settling-fix), run A at ss kept band 0 with its
lock point at 0.2598 V and failed its settling check: the error before the step drifted −2.20 ps over
the twelve edges read. Run by hand on those tables at ss (band 0, pump code 23), from the old start
(no phase error, the front at its idle operating point), the error rose from 0.7 ps to 17.8 ps by
edge 14 and then fell by about 0.2 ps an edge, still 6.4 ps at edge 99. Over the same 400 ns the
integrating capacitor rose from 259.75 mV to 260.35 mV and was still rising, and the mean of vctrl
over a cycle sat near 260.5 mV from 80 ns on. The front's slow nodes moved far less than that (the
servo's `xc` by 0.3 mV, `o1` by 0.04 mV).

**Cause.** `benches/behav/vcodiv_b.sp` wrote the cubic as `(v(vctrl) - vm)^3`, and ngspice's `^`
takes the magnitude of a negative base (`(-0.06525)^3` gives +2.778e-4). Below `vm` = 0.325 V the
x³ term took the wrong sign. At the ss lock point that is 3.6 MHz (0.07 %) slow, as the ring alone
showed at a fixed vctrl (3 ps an edge). The loop then had to move vctrl up 0.75 mV from its
start, a frequency step whose slow R·C1 tail (about 250 ns at ss) ran through the edges read. Lock
points above `vm` (band 1 at ss, 0.350 V, in every run before) kept the sign.

**Fix.** `x` is a node of its own (`Bx`), and its powers are products. The ring alone at 0.2598 V
now drifts 0.014 ps over 100 ns. `tests/test_loop_bench.py` times the ring 65 mV under `vm`
against its cubic.

**Result** (by hand at ss on the settled ring's tables, the same preset). From the old start the error
rises to 2.99 ps by edge 22 and then creeps down to 2.82 ps by edge 149, 600 ns in. From the
locked start (`doc/notes/loop-start-locked.md`) it stays at 2.805..2.798 ps over its first 24 edges.
The old start's twelve edges before a step after edge 30 would have read 2.98 ps, a figure held up by
its own build-up tail.
