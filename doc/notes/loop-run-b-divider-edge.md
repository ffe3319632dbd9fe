# Loop bench, run B at tt: the divider's first edge fired the pump before the reference, and `locked` read 0

**Seen.** In the clean-clone CI run of commit 17124a5 the loop bench at tt read `locked = 0`. Run by hand
at tt on the same cells (`signoff sim ... loop --corner tt`, 2026-12-22, `build/sim-loop-tt`): run A
locked (99.6 % of the step taken back), but run B started 117.5 ps off run A's mean
(`tran_start_err_ps`, limit 20) and took back 0.4 ps over its six edges after the step, against 64.6 ps
in run A. Its waveforms: `fb` rose at 0.04 ns, before the first reference edge at 0.82 ns; `vctrl`
fell from 0.3022 V to 0.270 V by 1.2 ns; the ring ran at 4.84 GHz then and reached 5.00 GHz only after
6 ns, so the divided edges came late.

**Cause.** Run B's core started with the divider's inner nodes held at 0 V or at the operating point
(doc/notes/loop-core-op.md). From there the divider puts out one early edge within 40 ps of the start.
The PFD, cleared by `.ic` (DR-14), takes that edge as `fb` leading: `dn` stays on for the 0.8 ns to
the first reference edge, 22 uA on C2 (0.44 pF) is 32 mV off `vctrl`, and the filter gives it back over
R·C2 = 3.5 ns. The free pass that sets the reference's phase has the pump off, so it never showed it.

**Fix.** Run B starts from the free pass's own state of the ring, buffer and divider (every node inside
`vco`, `clkbuf` and `mmd`, and the nets between them), taken 0.5 ns after the pass's first full divided
edge: the divider is then mid-count and its next edge is a true one. The front (bias, PFD cleared,
pump, filter at run A's locked `vctrl`) comes from the operating point as before
(`benches/loopruns.py`, `free_run`, `state_nodes`). The reference's first edge goes where the pass's next
divided edge falls, rescaled to the frequency at the new `vctrl`, less run A's mean error.

**Result** (by hand at tt, `build/try/loop-tt`, 2026-12-22): run B started within 10.1 ps of run A's
mean, counted 20 in every period, took back 60.3 ps over its six edges after the step against run A's
64.4 ps, and moved the integrating capacitor 0.457 mV down against run A's 0.356 mV: `locked = 1`.

**Then, at ss** (by hand, `build/try/loop-ss`): with that start and one free pass, run B started 19.94 ps off
run A's mean, against the 20 allowed: the pass's move of `vctrl` by the fitted slope left the core's ring
at 5.0088 GHz, 0.18 % fast, 7 ps a reference cycle. **Fix:** a second free pass at the moved `vctrl` gives
the core's own slope (the core's ring at ss rose 12 % more steeply than its bench's fit), and `vctrl`
takes its last move by it; run B starts from the second pass's state. At ss (`build/try/loop2-ss`): passes
at 4.9274 GHz (0.3221 V) and 5.0057 GHz (0.3399 V), run B at 0.3386 V started within 9.1 ps, took back
38.4 ps against run A's 50.7 ps over the same edges: `locked = 1`. Each pass costs 40..90 s of CPU.
