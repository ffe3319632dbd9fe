# plots: `make plots` failed after benches/measure.py was split

**Seen.** `python3 doc/tools/plots.py build/runs doc` (the `plots` target) stopped with
`AttributeError: module 'measure' has no attribute 'WINDOW'` as soon as it had read the vco table.

**Cause.** Commit 64a8ecd split `benches/measure.py` into `spice.py` (runs and readers), `ring.py` and
`loopruns.py`; `plots.py` still took `WINDOW`, `cubic_through`, `cubic`, `wrdata`, `rises` and
`phase_errors` from `measure`, which keeps only the benches' entry. No test imported `plots.py`, so
nothing ran it after the split; the plots in `doc/` then were those drawn before it.

**Fix.** `plots.py` imports each name from the module that holds it (`spice`, `ring`, `loopruns`),
and gains the datasheet's mode (`--signoff FOLDER --run RUN`), which draws every plot from a sign-off
run's folder; `tests/test_datasheet.py` draws a tuning plot, so the module is imported by the tests.
