# half bench: runs stopped short at ff at 4 and 6.7 ps steps

**Seen.** At ff, with the largest step at a fiftieth of the period (4 ps at 5 GHz, 6.7 ps at
3 GHz) and gear at a charge tolerance of 1e-16, both skew runs stopped short ("timestep too
small ... trouble with node outp", at 1.67 and 2.41 ns). Made again at 1e-18 they ran, at 41 and
28 s. Trapezoidal integration failed the same way.

**Cause.** Not found in the circuit. As with the divider's aborts (doc/notes/div-trap-abort.md),
only the largest step moved the abort.

**Fix.** The bench steps at most 2 ps: 23 s for the whole bench at ff, every run at 1e-16.
