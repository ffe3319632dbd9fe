# cp: one-line DAC bits and references set Icp's spread under mismatch

**Seen.** `model/pump.py` (icp_seeds: code 22, vctrl 0.325 V, seeds 1..20 of the specification's
mismatch on every transistor, one operating point a seed) on the first cut of `cells/cp.sp`, tt:
Icp (mean of up and dn) 13.6..49.0 µA, σ 30.5 %; worst |up − dn| 79.5 % of the mean. The earlier
scratch runs (cp-random-mismatch.md) gave 10.6..36.4 µA at ff.

**Cause.** The mismatch tool gives each transistor line one offset, whatever its size (the
specification's 10 mV per device); a bit written as one line with m = 2^k keeps one offset for the
whole bit, and the reference copy and diode were single lines too. In weak inversion 10 mV moves a
device's current by 26 % (PMOS) to 33 % (NMOS).

**Fix.** Every DAC bit and reference is a bank of separate unit instances: the NMOS reference is a
copy of pbias by 8 stacked pairs (16 offsets) into a 15-unit diode bank; bit k of each of the four
branches (main and replica, source and sink) is 2^k separate 1 µA units. The NMOS diode and sink
bits carry 30 mV of degeneration (per bit, R = 30k/2^k), which divides their offsets by about 1.9 and
still leaves each sink unit V_DS ≥ 4·VT at ss, vctrl 0.20 V, code 63; the PMOS bits have about
0.115 V there and no resistor. Same script, tt, after the fix (16-unit diode): Icp 18.1..27.8 µA,
σ 11.9 %, of which the pump's own devices gave 7.7 % (only cp's lines given offsets) and the bias
10.0 % (only the bias's lines: then its single interface diodes). With the bias's pbias diode a bank
too (the bias cell's own change) and the 15-unit diode (a 1.02 µA step at tt), `python3
model/pump.py` at code 22, 0.325 V, seeds 1..20 gives Icp 18.8..24.4 µA (σ 6.6 %) at tt,
15.6..19.3 µA (σ 5.4 %) at ss and 23.2..31.8 µA (σ 7.9 %) at ff; the corners' means follow
1/rscale, as the filter's R does, so Icp·R holds.

**Left.** Up/dn mismatch under mismatch (main branch against the replica, through the bit
banks) stays: its worst over 20 seeds is 14 % (ss) to 23 % (ff) of the mean; it moves the static
phase offset, not the loop gain.
