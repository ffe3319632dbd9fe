# Loop bench, run A: a looser charge or truncation tolerance does not buy the time back

**Seen.** Run A costs about 18 minutes of CPU a corner (ss, build/loop/runs/loop-ss: `settle`
1 069 s), most of it in the device loads at the pump events (doc/notes/loop-run-a-steps.md). Looser
tolerances were tried on a slice of that run's own deck: the same start, bias, ring fit and
reference, 20 ps largest step, cut to 60 ns (15 reference edges, the 100 ps step after the tenth),
ss, one ngspice at a time (build/loopcost/, `slice.sh`, compared by `compare.py` against the full
run's first 60 ns). In the baseline 88 % of the CPU is the device load (135 of 151 s).

| `.options method=gear ...` | CPU (s) | accepted / rejected steps | Newton iterations | edge errors against the full run | result |
|---|---|---|---|---|---|
| chgtol=1e-18 (today) | 150.8 | 6 967 / 1 713 | 23 534 | identical (0.000 ps) | runs |
| chgtol=1e-17 | 114.2 (1.32x) | 5 191 / 1 060 | 17 594 | within 0.059 ps, vctrl within 0.012 mV | runs |
| chgtol=3e-17 | 110.3 (1.37x) | 4 501 / 815 | 15 012 | within 0.118 ps, vctrl within 0.018 mV | runs |
| chgtol=1e-18 trtol=10 | 135.8 (1.11x) | 6 297 / 1 513 | 21 381 | within 0.042 ps, vctrl within 0.004 mV | runs |
| chgtol=1e-17 trtol=10 | (72.9 to the abort) | 2 651 / 463 | 19 962 | within 0.088 ps over the 9 edges it reached | aborted at 35.0 ns, "timestep too small" at node `ref_in` |
| chgtol=1e-16 | (32.9 to the abort) | - | - | - | aborted at 21.0 ns, "timestep too small" at node `ref_in` |

**Cause.** The step count at the events is set by the charge tolerance, but the margin to the abort
is small: a tenfold looser floor (1e-17) cuts the steps by a quarter and keeps the figures, 3e-17 by a third
(edges within 0.12 ps), but the CPU falls only by 1.32x and 1.37x (the Newton iterations by 1.34x and 1.57x, on a machine
shared with other runs); a hundredfold
(1e-16) loses the step control at the reference pin's 50 Ohm edge again, as with ngspice's 1e-14
(doc/notes/loop-chgtol.md). A looser truncation test (trtol 10 against 7) saves a tenth alone and
aborts when joined with 1e-17. The aborts are what the ladder meets: an aborted rung is rerun at the
next smaller step, which costs more than it saved.

**Fix.** None taken: no setting won the 1.5x asked for with a safe margin. chgtol=1e-17 and 3e-17 (1.32x
and 1.37x on the slice, edge errors within 0.06 and 0.12 ps) were not run over a whole run A at ss nor on run B, and they
sit within a decade from an abort, so run A keeps `chgtol=1e-18`. The cost has to come from the front's
device count in run A (the bias at its operating point, or fewer pump banks), which the load time
points at.
