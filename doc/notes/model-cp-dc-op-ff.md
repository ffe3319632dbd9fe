# model bench: the pumps' DC operating point at ff found by gmin stepping alone failed

**Seen.** The clean-clone CI run of 59e3041 (2026-12-22) ended SIGNOFF FAIL: the `model` bench at ff
stopped at its run `cp_dc_nom` (the bias, the two matched pumps of N = 12 and 20 at their lock points,
and hold's pump, one DC operating point) with "Timestep too small; trouble with node xbias.ng", so
seven rows had no figure at ff. The same cells had passed the same bench at ff by hand an hour
before (`make tables`' own command); between the two, `make tables` had written a new pump table, and
the deck's pump codes became 12 and 12.

**Cause.** The deck has no starting point of its own (it is the one that makes the nodeset for the
twenty mismatch seeds), and with `.options noopiter` ngspice skips the plain Newton start and goes
straight to gmin stepping, which here stalls on the bias's start-up node. The comment beside
`noopiter` said the plain start fails on the pump's devices anyway; it no longer does.

**Fix.** `operating_points` (benches/modelbench.py) runs a deck with no nodeset that finds no operating
point once more without `noopiter`, under the name `<name>_plain`; any other failure, and a second
one, still fails the bench (tests/test_model.py). By hand, on the CI run's own deck at ff with the
run's header and cells (ngspice 45, 2026-12-22): without `noopiter` it converges to iu0 = 15.930 uA,
id0 = 15.940 uA, iu1 = 15.739 uA, id1 = 15.746 uA, vhold = 337.78 mV; with a 1 TOhm shunt on every
node instead, to the same figures within 0.03 nA and 0.01 uV. The plain start needs no change to the
circuit, so it is the one kept.

**Then (2026-12-23).** The retry cost more than the run it saved: at ff the gmin-only start spent 136 s
before it failed, the plain start 14 s (the `model` bench at ff by `signoff sim`, commit ea851b9,
build/base/build/sim-model-ff). ngspice's plain start already goes on to gmin and source stepping where
Newton fails, so every deck without a nodeset now takes it, `noopiter` is gone from `dc_deck`, and a
deck that still finds no operating point fails the bench with no second run. The same bench on the
working tree of branch loop: `cp_dc_nom` 10 s, the bench's ngspice time 321 s against 461 s, and every
figure as before but the three that rest on the ring's DC sweep from the plain start
(`ring_f_current_exponent` 0.889051 -> 0.889059, `bw_mm_min_mhz` 4.4855 -> 4.48562, `bw_mm_max_mhz`
7.11436 -> 7.11489).
At tt and ss the gmin-only start had converged (`cp_dc_nom` 3 and 4 s before, 3 s after); there the
figures move in the fifth or sixth digit alone (`bw_mm_max_mhz` 9.11888 -> 9.11968 at tt, 11.1917 ->
11.1918 at ss).

**Again with the settled ring's tables (2026-12-23).** With the tables of ba20b3e the `model` bench at
ff (`signoff sim signoff/ocaclk7.toml model --corner ff`, branch settle, commit 8661e0e) stopped at
`cp_dc_nom` once more, "Timestep too small" on `xbias.ng` after gmin and source stepping, so its ten
rows at ff had no figure. The deck holds the pumps at codes 12 and 12 and at the new lock points of
N = 12 and 20 (0.298321 and 0.307555 V). Run by hand, it converges with N = 12's point moved to
0.2984 V or with `.options rshunt=1e9`, so the failure is the solver's at that point. The same deck
started from the bias's nodes of the first pump deck (`cp_icp_c12_n20`) converges in 7 s (iu0
15.73 uA, vhold 337.78 mV), while started from the bias's and both pumps' nodes it fails as before
after 142 s. `cp_dc_nom` now starts from the bias's nodes alone (`modelbench.bias_nodes`). The bench
at ff by `signoff sim` on commit f20ba6c gave every row a figure: bandwidth 6.13..10.27 MHz, phase
margin 65.8°, jitter 4.38 ps, cold lock 2.51 us.
