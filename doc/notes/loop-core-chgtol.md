# Loop bench: the whole-core runs at a tenfold charge tolerance

**Seen.** In the clean-clone CI run of b3849aa the loop bench's runs of the whole transistor core (the
two free passes and run B) took 975, 1136 and 733 ngspice seconds at tt, ss and ff, 60 to 71 % of the
bench. Every first free pass began with the core's own operating point, which has found no start at
any corner since the output stage is in the core (28 to 35 s lost each), before the start with the
divider held ran.

**Measured.** The tt decks of that run, by hand, one ngspice each, four to six runs at once on this
machine (2026-12-23). 88 to 90 % of every run is the device load.

| Deck | Options changed | CPU (s) | Accepted / rejected steps | Against the run at 1e-18 |
|---|---|---:|---|---|
| run B, first 10 ns | none (chgtol 1e-18) | 140.5 | 8518 / 2930 | |
| run B, first 10 ns | chgtol 1e-17 | 98.1 | 5919 / 1081 | clock edges within 0.96 ps, vctrl within 0.04 mV |
| run B, first 10 ns | reltol 2e-3 | 103.1 | 6357 / 1604 | clock edges within 0.91 ps |
| run B, first 10 ns | KLU solver | 126.7 | 8787 / 3148 | clock edges within 0.14 ps |
| run B, whole (41.5 ns) | none | 458.4 | 31555 / 10047 | |
| run B, whole | chgtol 1e-17, KLU | 291.8 | 23059 / 3139 | counts 20, correction 65.7 against 65.3 ps, power 0.7164 against 0.7163 mW |
| run B, whole | chgtol 1e-17, 4 ps largest step | stopped at 2.83 ns | | "timestep too small" at `ref_in` |
| second free pass (6 ns) | none | 97.6 | 5541 / 2007 | |
| second free pass | chgtol 1e-17, KLU | 50.4 | 3497 / 633 | |

Run B's phase error at 1e-17 moved by up to 2 ps over its 40 ns against the run at 1e-18 from the same
start, because that start came from a free pass at 1e-18 (the ring at 1e-17 runs about 1e-4 faster).
KLU was not taken: with it the `mmd_slow` deck at ff, 125 C, 0.665 V found no operating point (node
`n.xmmd.nno2#di`), where the default solver starts.

**Fix.** The core's runs take `chgtol=1e-17` (`benches/loopruns.py`, `CORE_OPTIONS`): they judge
counts, signs, the correction against run A's and the supply current, and the free passes that set
run B's vctrl run at the same tolerance as run B. Run A and every run of the ring alone keep 1e-18.
The free passes start with the divider held, then from the core's own operating point, then joined.

**Result.** `signoff sim signoff/ocaclk7.toml loop --corner tt` on the working tree (2026-12-23, the
machine otherwise lightly loaded): `free_held` 47 s, `free2_held` 61 s, `transistor` 337 s; run B's
start error 0.70 ps (0.83 in the CI run of b3849aa), drift before the step 0.98 ps (0.96), correction
56.5 ps (56.7), power 0.7165 mW (0.7163), 20 clocks every divided period, locked.

**Then, not kept.** In the clean-clone CI run of 153fbfe (2026-12-23, 8 cores) the second free pass at ff
found no start at 1e-17: the held start and the core's own operating point stopped at their first
time point ("timestep too small", node `xcore.xfront.xbias.ng`) and the joined start gave too few ring
edges, at the same vctrl (0.3070 V) at which the CI run of b3849aa had run it at 1e-18. The core's runs
are back at 1e-18 (`OPTIONS`); the held start first is kept, since it is the start that served every
corner in that run of b3849aa.

**Cause found, kept again.** The deck of that failed pass (`free2_held` at ff from the CI run of 153fbfe)
fails the same way at 1e-18: the operating point's gmin and source stepping both fail on the bias's
gate node `xcore.xfront.xbias.ng`, so the tolerance was not the cause. The bias is self-biased, and
the core's operating point converges on it from some sets of starting values and not from others
(the first free pass at ff failed so in a later run with a `.nodeset` on every bias node, and passed
without one). More gmin or source steps and a larger iteration limit did not help. Held by `.ic` at
the front's own operating point (`bias_levels`, one small operating point a corner), the bias leaves
the core's operating point where it runs, and both failing decks converge. The core's runs are at
`chgtol=1e-17` again.

**Result.** `signoff sim signoff/ocaclk7.toml loop --corner tt|ss|ff` on the working tree after 4c74cf4
(2026-12-23, the three corners at once beside two other jobs), every free pass from the held start:

| Corner | free, free2, run B (s) | Bench (s) | Start error, drift before the step (ps) | Correction (ps) | Power (mW) | Step agreement |
|---|---|---:|---|---:|---:|---:|
| tt | 41, 58, 300 | 670 | 1.11, −0.78 | 55.4 | 0.7166 | 0.89 % |
| ss | 38, 52, 244 | 563 | 2.79, 3.01 | 62.3 | 0.6096 | 0.74 % |
| ff | 51, 76, 344 | 793 | 5.75, 5.53 | 51.8 | 0.8745 | 1.27 % |

The CI run of b3849aa took 975, 1136 and 733 s for the same three runs and gave run B's drift as
0.96 / 2.26 / −1.17 ps. The drift at ff is larger now and is printed, not judged; the start error
stays well inside its 20 ps.
