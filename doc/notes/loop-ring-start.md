# Ring runs: the kick start read the ring 0.4..0.6 % fast, and cost three times what it needed

**Seen.** Each ring run of the `vco` bench (and of the loop bench's search and fit) started the
ring from its balanced operating point with a 30 ps current kick, let it run 1 ns and timed eight
periods; at tt a point cost 21..37 s of CPU and the `vco` bench 23..25 minutes a corner (DR-13).
Runs by hand at tt (build/loop/exp-tt, build/loop/cmp/tt, same cells, pbias held at 0.3661 V):
- a kick-started run of 6 ns at code 8, 0.325 V: the period still grew from 241.67 ps at 2 ns to
  241.96 ps at 6 ns, and the filtered bias node `pbf` sat at 0.3639 V, 0.8 mV under its operating
  point of 0.3647 V;
- the same point started inside the cycle (below): 243.3 ps from the third period on, `pbf` at
  0.3647 V throughout;
- at code 0 the periods of an in-cycle start without the bank's nodes preset rose from 119.0 to
  121.6 ps over 40 periods (4.5 ns); with them preset, 121.65..121.7 ps from the second period on.

**Cause.** (1) The ring's supply node `vring` moves when the ring goes from its balanced point to
its cycle, and the fixed leg's large gate capacitance to `vring` (165 copies) couples that step into
`pbf`, whose only path back is Rpb, 1.5 MOhm into 1 pF: it recovers over 1.5 us, and the ring runs
about 1 % fast a millivolt of `pbf` below its level. (2) The bank's units that the code leaves off
hang on their capacitors with their switch nodes at 0 V from the operating point; the ring's swing
pumps them up through the off switch over nanoseconds. Both were in every figure timed from 1 ns.

**Fix.** The ring starts inside its cycle (benches/ring.py, `start_levels`): an `.ic` holds its six
nodes through the operating point where a running ring has them just before `outp - outn` rises
through zero (in parts of `vring`), and each off unit's switch node at its ring node's level, so the
capacitor starts without charge, as it runs. One period is let go and four are timed (a noiseless
run needs no averaging), at a largest step of 4 ps with 2 and 1 ps behind it. Figures against the
8-cycle kick start, tt, same cells and run folder (build/loop/cmp/tt.txt):

| code, vctrl | 8-cycle kick | in-cycle, 4 periods | difference | CPU s (old, new) |
|---|---|---|---|---|
| 0, 0.45 V | 8.2813 GHz | 8.2312 GHz | -0.61 % | 36.5, 21.3 |
| 0, 0.20 V | 6.6387 | 6.6634 | +0.37 % | 30.9, 18.2 |
| 8, 0.325 V | 4.1374 | 4.1163 | -0.51 % | 22.8, 10.3 |
| 15, 0.20 V | 2.1003 | 2.0881 | -0.58 % | 25.0, 13.3 |
| 15, 0.45 V | 2.6442 | 2.6315 | -0.48 % | 28.5, 17.5 |
| 5, 0.29 V | 5.0330 | 5.0143 | -0.37 % | 20.8, 8.6 |

The new figures are not within 0.3 % of the old ones, and should not be: the old ones carried the
start. The guesses of those runs were loose (3 and 1.5 GHz); the benches size each run from the last
band's figures, which roughly halves the times in the last column.

**Still open (not changed here).** (a) `hold` bypasses Rpb: run the same kick start with `hold`
high and `pbf` cannot be pulled, but it also sits at `pbias` instead of 1.4 mV under it (code 8,
0.325 V: 4.0810 GHz, 0.9 % under the in-cycle figure with `hold` low). The 1.4 mV is the filter
node's leakage across Rpb, of which the benches' own `rshunt` of 1 GOhm is 0.37 nA, 0.55 mV: about
half a percent of every ring figure is the shunt. The band search runs with `hold` high (as the logic
counts), the tuning curves and the loop with it low. The ring's jump when `hold` falls after the
search (about 1 % at tt from this leakage) belongs in the window budget (DR-19) and is the ring
cell's to size. (b) A 40-period in-cycle run at code 0, 0.20 V, stopped at 11.5 ns at a 4 ps step
(node `pbf`, "timestep too small"); the short runs of the benches held at 4 ps, and the ladder
takes any that do not.
