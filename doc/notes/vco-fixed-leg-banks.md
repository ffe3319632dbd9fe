# vco: single-instance mirrors set the range under mismatch (DR-16)

**Seen.** The fixed leg (`m=165` on one line) against the bias's one pbias diode, and the fine leg's
single slvt mirror pair, each took one 10 mV offset: under mismatch the slowest band at ff moved by
19.9 % (sigma) and reached 3.747 GHz (`vco-range-mismatch-ff.md`).

**Cause.** Near weak inversion 10 mV moves a mirror's ratio by tens of percent, and `m=` is one device
to the offset draw: one line, one offset.

**Fix.** Every mirror device is a bank of separate instances (one line each), on both sides of the pair:
the bias's pbias diode 8 units, the fixed leg 12, the fine leg 8 / 6 / 12. Degeneration was left out on
purpose: at ss, 0.665 V, vctrl 0.45 V the legs have ~0.12 V, about the 4 VT a weak-inversion mirror
needs, and a resistor there would push them into triode (DR-16, amended). Sigma of the slowest band at
ff fell to 6.7 % (build/ring/mm.py, 20 seeds).
