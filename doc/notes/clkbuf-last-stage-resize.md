# clkbuf: a last stage sized for clk_local saved no simulation time

**Seen.** clkbuf's last stage (N9 40 fins, N10 42 fins) and its taper (N7a/N8a and the dummy
N7b/N8b, 10 fins each) were sized for the 23 fF tree, but out now drives only div2's and clkdly's
clock pins and the 0.5 fF wire of clk_local (about 1.6 fF at tt). A stage at fan-out about 3 was
tried: N7/N8 2 fins each on both sides, N9 6 fins, N10 5 or 6 fins. Every figure below comes from
`signoff sim signoff/ocaclk7.toml BENCH --corner C --out build/sim-BENCH-C`, the resized cell in the
working tree of branch clkbuf against an export of 7692729 (the unchanged cell), one or two runs at
a time on the shared machine.

| Bench, corner | Figure | 7692729 | N10 5 fins | N10 6 fins |
|---|---|---|---|---|
| half, tt | CPU (s) | 23.9 | 23.1 | 20.8 |
| half, tt | time points (three runs) | 5141 | 4803 | 4814 |
| half, tt | skew (ps), shortest pulse (%) | 0.62, 99.69 | 0.67, 99.55 | 0.67, 99.57 |
| half, ss | CPU (s), time points | 17.5, 4748 | | 19.0, 4580 |
| half, ss | skew (ps), shortest pulse (%) | 0.59, 99.88 | | 0.80, 99.80 |
| half, ff | CPU (s), time points | 26.8, 5668 | | 26.5, 5253 |
| half, ff | skew (ps), shortest pulse (%) | 0.64, 99.58 | | 0.61, 99.53 |
| duty, ss | CPU (s) | 307, 322 | 268 | 333, 301 |
| duty, ss | time points (21 runs) | 16982 | 15247 | 15303 |
| duty, ss | clk_out duty (%), matched | 48.34..52.98, 50.64 | 47.20..51.80, 49.42 | 48.13..52.62, 50.21 |
| duty, ss | clk_half duty (%) | 49.21..50.69 | 49.36..50.80 | 49.33..50.77 |

With N10 at 6 fins every row holds with more margin than before (clk_out's maximum 52.62 % against
52.98 %), and 5 fins moved clk_out's duty 1.2 % low, past its centre. The time points (rows written
by `wrdata`) fell by 4..10 %, but the CPU time did not follow: the repeated duty runs spread by 10 %
and the two cells' means differ by under 1 %. On the load of clk_local with the clkbuf bench's
ideal trapezoids, clkbuf's own power fell from 37.3 to 15.8 µW at tt (34.4 to 14.6 µW at ss, 44.9 to
18.3 µW at ff), and out's duty stayed 50.3..50.4 % at every corner.

One loop run at tt with N10 at 6 fins took 18.4 CPU-minutes (run B 534 s, free passes 34, 84 and
119 s) and gave lock 1, power 0.695 mW and a static phase error of 2.02 ps. The same bench on
7692729, run at another time and not made again here, gave 19.4 CPU-minutes (run B 580 s, free passes 32,
76 and 115 s), lock 1, 0.716 mW and 2.01 ps.

**Cause.** The transient's cost is the BSIM-CMG evaluation of every transistor at every step, and
the resize leaves the number of transistors unchanged. The sharp edges on clk_local were not what
set the step: the ring, div2 and the halfbufs into their trees keep setting it.

**Outcome.** The cell is left as it was, because the resize did not cut the CPU time of the half
and duty benches. If the resize is taken for its power, the clkbuf bench and `benches/vco_ends.sp`
must move to clk_local's load first: with 6/6 fins into the clkbuf bench's 23 fF, the duty read
46.0 % at tt, 34.1 % at ss and 49.4 % at ff.
