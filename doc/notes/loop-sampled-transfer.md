# Supply and noise integrals through the sampled loop

**Seen.** The supply-noise figure (`model/supply.py`) and every line of the jitter budget
(`model/noise.py`) folded their sources through the continuous loop G, whose sampler is a delay of half
a reference period. At the ss lock point of N = 20 (Kv 3.927 GHz/V, Icp 21.67 µA, R 9.6 kΩ, C1 26.4 pF,
C2 0.528 pF) that loop gives |1/(1 + G)| = 1.222 at 20 MHz. The sampled loop, whose step response
meets run A within 0.74 % at ss, gives 1.139 there, and the whole transistor core under a 10 mV,
20 MHz supply tone moved clk_out by 50.8 ps where the sampled loop gives 50.6 ps (design review,
"The IP's jitter holds only on a clean supply").

**Cause.** The pump lands its charge as a short pulse at each reference edge. The train of charges
reaches the output through the filter and ring with no delay of its own (Gc, which is G without its
delay), and seen at the edges the loop G* has only 1.9° more lag than Gc at 20 MHz, where the delay
takes 14.4°. The half-period delay therefore puts too much peaking into the ring's high-pass between
the crossover and 30 MHz.

**Fix.** `model/loop.py` gives the sampled loop's transfers from the matrices of the step response:
1 − Gc/(1 + G*) for the ring's own phase and a disturbance of its frequency, N Gc/(1 + G*) for the
reference, PFD, divider and pump. The supply integral and the budget fold through them. Bandwidth and
phase margin are still read from G. Far below the reference the two loops agree within 2 % for the
ring (the alias sum of Gc, a constant near −0.011, lowers the sampled one by about 1 %) and within
0.3 % for the reference (`tests/test_sampled_loop.py`, which also runs the sampled loop in time
under a 20 MHz frequency tone and meets the transfer within 1e-4).
With the settled ss pushing of 2.82 GHz/V, a 10 mV tone at 20 MHz gives 51.1 ps through the
sampled transfer and 54.8 ps through G on the loop above, against the core's 50.8 ps.

**Result.** `signoff sim signoff/ocaclk7.toml model --corner X` before (commit bad243a) and after
(commit 2232924), 2026-12-23:

| Corner | Jitter before (ps) | Jitter after (ps) | Ring line before, after (ps) | -3 dB least, greatest (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 3.598 | 3.442 | 3.110, 2.960 | 6.237, 10.191 | 69.08 |
| ss | 3.321 | 3.163 | 3.045, 2.894 | 5.955, 10.760 | 67.66 |
| ff | 4.374 | 4.214 | 3.218, 3.077 | 5.971, 10.357 | 65.60 |

The bandwidth and phase-margin rows, and every other row of the bench, are the same before and after.
The jitter row binds at ss and the stretch row at tt; at ff no row binds the estimate.

After the merge of the settled ring runs and their pump table (branch settle, commit ba20b3e), on
commit 82e1e82: the bench gave 3.588 ps at tt and 3.579 ps at ss, every row met, and stopped at ff
at the pumps' DC operating point (`cp_dc_nom`, node `xbias.ng`), so no row there has a figure. `make
supply` on the same commit gives 3.53 / 4.29 / 3.05 ps per mV rms at tt / ss / ff (datasheet,
section 5), where G's delay would give 3.70 / 4.53 / 3.19.
