# Benches: the pump's and bias's banks made every nominal run three times dearer

**Seen.** With the pump and bias built of banks of separate unit instances (DR-16), the front of the
loop (bias, PFD, pump, filter) has 676 transistor lines where the first loop had 340. In the CI run of
commit 17124a5 the loop bench cost about 37 CPU-minutes a corner and the whole `.ci/run` 287 CPU-minutes,
against the 218 that DR-13 allows; 88 % of run A's time went to device loads
(doc/notes/loop-run-a-tolerances.md).

**Cause.** The banks are separate instances so that each unit carries its own threshold offset in the
mismatch runs. In a run without mismatch, the units of a bank are identical devices on the same four
nodes, and ngspice still evaluates each of them at every step.

**Fix.** Runs without mismatch take the corner's netlist with each set of identical transistors in
parallel (same subcircuit, same four nodes, model and values) written as one line whose `m` is their
count (`benches/spice.py`, `merge_parallel`; the file `cells_merged.spice` of each run folder says how
many lines it merged). ngspice's OSDI devices scale every current, charge and noise source by `m`:
checked by hand on one `nmos_lvt` (three instances against one with m=3: DC current, output noise and a
transient equal to 10 digits, `/tmp` decks, 2026-12-22). Mismatch runs (the `vcomm`, `duty` and `model`
benches' seeds) take the netlist as written. The netlist of the loop bench's front goes from 809 to 340
transistor lines, the `vco` bench's from 320 to 128.

**Result** (by hand, 2026-12-22, one ngspice a run): run A at tt took 197 s against 697 s on the same
deck and header, its phase errors within 0.007 ps and its integrating capacitor within 0.03 uV of the
unmerged run at every reference edge; the `model` bench at tt gave the same figures to the third digit
(bandwidth 6.18..10.19 MHz, margin 69.08 degrees, jitter 5.71 ps) in 3 CPU-minutes against 7..9; the
`vco` bench at ff took 303 s of ngspice against 10..15 minutes.
