# jitter at tt, attempt 3: Cpb 2 pF, with the pump's hold amplifier biased off pbias

**Row.** `jitter_stretch` (4 ps at tt, stretch; `stretch-jitter-tt` in `signoff/pending`), and the
estimate at ff that no row binds (`jitter-ff`). In the clean-clone CI run of 038cdf7: 5.32 ps at tt
and 8.64 ps at ff, the bias filter's resistor Rpb the largest line (4.22 / 7.90 ps). Attempt 2
(`doc/notes/noise-cpb-attempt-2.md`: Cpb 2 pF alone) met the 4 ps but took `ring_start` at ss to 0.59 %.

**Cause of attempt 2's slow start.** A transient of the `startup` bench's circuit at ss with more nodes
saved (by hand, build/explore, 2026-12-22) showed that the fixed leg's gate is not the issue: `pbf`
reaches its final level by 200 ns with 2 pF. vctrl is. A3's tail and its 32 µA pull-up took their
gate from `pbias` through Nhbp, and with `hold` high the ring's bypass hangs Cpb on `pbias`, which falls
from vdd at the bias's 16 µA (pbias 440 mV at 30 ns with 1 pF, 517 mV with 2 pF): vctrl started later,
and at the window the filter's C1, charged through R (R C1 = 254 ns at ss), still drew about 15 µA,
which A3's finite gain turns into an offset (vctrl 313.0 mV against 306.6 mV final).

**Tried (kept).** `cells/cp.sp`: A3's bias `pbh` is a local PMOS diode, 8 one-fin units at 2 µA a fin
(the pbias bank's density, so Na3t and Nhld carry what they did), fed by 8 one-fin copies of the nbias
diode through a switch that is on in hold only; Nhbp is gone. nbias carries no filter, so `pbh` settles
within 20 ns of `bias_en` whatever Cpb is (ss, by hand: 365.5 mV, where pbias ends at 366.6 mV). In lock
the switch is open and Nhbo holds `pbh` at vdd as before: no noise or offset, and no current but leakage
(the `cp` bench's idle power at ss 42.85 against 42.80 µW). `cells/vco.sp`: Cpb 2 pF (commit 35b6699;
b83a50a adds the pump table and logic-bench parameters that `make tables` made from these cells). Runs
by hand on 2026-12-22, each `signoff sim signoff/ocaclk7.toml BENCH --corner C --out build/...` under
`taskset` on core 2 or 3: `startup` and `model` at tt, ss and ff on b83a50a (the same figures on
35b6699), `vco` at tt and `cp` at tt, ss and ff on 35b6699 (neither reads the table), `logic` on
b83a50a; the baseline column is the CI run of 038cdf7 unless marked:

| Figure | 038cdf7 (CI) | attempt 2 | attempt 3 (b83a50a) |
|---|---:|---:|---:|
| jitter at tt (estimate) / its Rpb line | 5.32 / 4.22 ps | 3.91 / 2.17 ps | **3.92** / 2.17 ps |
| jitter at ss (estimate; `jitter`, 5 ps) / its Rpb line | 3.96 / 2.30 ps | not run | 3.52 / 1.17 ps |
| jitter at ff (estimate) / its Rpb line | 8.64 / 7.90 ps | 5.30 / 4.09 ps | 5.30 / 4.09 ps |
| `ring_start` tt / ss / ff | 0.118 / 0.416 / 0.019 % | 0.14 / **0.59** / 0.02 % | 0.100 / **0.276** / 0.028 % |
| vctrl at the first window, ss (final) | 311.1 (306.6) mV | 313.0 (306.6) mV | 309.6 (306.55) mV |
| ring at code 8, hold's level, tt (final; `startup`) | 3.507 GHz | 3.506 GHz | 3.506 GHz |
| `vco` at tt: range ends, least overlap, Kv/f at 0.20 V | 1.637..7.824 GHz, 65.8 %, 0.955..1.074 /V | not run | 1.637..7.823 GHz, 65.8 %, 0.956..1.076 /V |
| `model` at tt / ss / ff: `fine_window` | 71.8 / 45.9 / 63.3 mV | not given | 60.2 / 42.0 / 58.0 mV |
| `model` at tt / ss / ff: `fine_window_drift` | 67.3 / 55.3 / 65.5 mV | not given | 54.7 / 51.4 / 60.4 mV |
| `model` at tt / ss / ff: mismatch bandwidths | 6.15..9.34 / 8.14..11.62 / 5.14..7.66 MHz | not given | 6.50..9.78 / 8.56..11.48 / 5.18..7.20 MHz |
| `model` at tt / ss / ff: `cold_lock` | 2.61 / 3.00 / 2.51 µs | not given | 2.71 / 2.98 / 2.51 µs |
| `cp` tt / ss / ff: vctrl 200 ns into hold, above its end level (mV) | 1.88 / 2.31 / 0.91 (by hand on 655d2a3) | not run | 1.87 / 2.42 / 0.87 |
| `cp` tt / ss / ff: charge into vctrl at hold's release (fC) | −0.37 / −0.89 / 0.39 (by hand on 655d2a3) | not run | −0.34 / −0.89 / 0.36 |
| `logic`: failures, reset unknowns | 0, 0 | not run | 0, 0 |

Every other row of `model` (bandwidth, margin, both mismatch bandwidths) and `vco` at tt is met;
`signoff sim` also prints `jitter` and `jitter_stretch` as missed at ff, rows that bind ss and tt only
(038cdf7: 8.64 ps there). The window and lock figures moved for reasons that are not the circuit's. At
tt the real-number search at N = 16, which sits midway between bands 6 and 7 (4.185 and 3.831 GHz at
hold's level, unchanged to 0.03 %), now keeps band 6 as the transistor search does (vctrl 0.278 V, 77.8
mV from the edge; lock 2.71 µs) where 038cdf7's kept band 7 (0.365 V, 84.9 mV; 2.61 µs; a `model` run at
tt on 655d2a3 by hand gives the CI's figures). At every corner the 20-seed σ of hold's level rose (tt
4.36 → 5.89 mV; 6.00 at ss, 5.82 at ff) because the seeds draw in netlist order and the 17 new devices
stand before A3's pair, so each seed gives A3 other offsets. The same 50 seeds with every device common
to both netlists given the same offset (by hand, build/explore/paired.py, tt) give σ 4.33 mV before and
4.38 mV after, the new devices adding 0.35 mV rms; over 100 seeds drawn as the bench draws them, 4.41
and 5.26 mV. The mismatch bandwidths moved the same way (the ring's devices stand after the pump's),
each still met.

**Met.** jitter 3.92 ps at tt with `ring_start` at most 0.28 % at every corner; the ring at a code did
not move (3.506 GHz). `make tables` was rerun all the same, since Cpb enters the logic bench's
parameters (BIAS_TAU_S 1.5 → 3.0 µs, BYPASS_TAU_S 2.1 → 4.1 ns): the end stops stay 114 / 150 and one
pump-table entry, a near tie that no corner's search keeps (N = 19, band 8), moves from code 14 to 13.
Not run: the `loop`, `pump`, `duty`, `vcomm` and `vco_ends` benches, `vco` at ss and ff, `signoff run`,
and the doubled wire loads (`make wire2`; there 038cdf7 read 5.74 ps at tt).

**Next.** ff (5.30 ps, no row) is still led by Rpb (4.09 ps): a larger Cpb now costs the start
nothing through A3, but `pbf`'s own settling into it (slewed by the bias's 16 µA) reaches the window at
ss near 3 pF (0.28 mV short at 290 ns in a 3 pF transient by hand).
