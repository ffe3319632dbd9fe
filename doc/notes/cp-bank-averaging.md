# cp: one-line DAC bits and references set Icp's spread under mismatch

**Seen.** `benches/pump.py` (icp_seeds: code 22, vctrl 0.325 V, seeds 1..20 of the specification's
mismatch on every transistor, one operating point a seed) on the first cut of `cells/cp.sp`, tt:
Icp (mean of up and dn) 13.6..49.0 µA, σ 30.5 %; worst |up − dn| 79.5 % of the mean. The earlier
scratch runs (cp-random-mismatch.md) gave 10.6..36.4 µA at ff.

**Cause.** The mismatch tool gives each transistor line one offset, whatever its size (the
specification's 10 mV per device); a bit written as one line with m = 2^k keeps one offset for the
whole bit, and the reference copy and diode were single lines too. In weak inversion 10 mV moves a
device's current by 26 % (PMOS) to 33 % (NMOS).

**Fix.** Every DAC bit and reference is a bank of separate unit instances: the NMOS reference is a
copy of pbias by 8 stacked pairs (16 offsets) into a 15-unit diode bank (a 1.02 µA step at tt);
bit k of each of the four branches (main and replica, source and sink) is 2^k separate 1 µA units.
The NMOS diode and sink bits are degenerated (per bit R = 25k/2^k, 25 mV), which divides their
offsets by about 1.7; the PMOS bits have about 0.13 V at ss, vctrl 0.45 V, and no resistor.

A first cut had 30 mV there with the 8-fin NMOS steering switch: a scratch deck of `benches/pump.py`'s
front at ss, code 63, dn on, vctrl 0.20 V gave each sink unit V_DS 0.113 V, under 4·VT (0.137 V at
125 °C), since the switch dropped 60 mV at 63 µA. The NMOS switches (main, dump and replica) are now
16 fins, their drivers 1.5 times wider, and the drop 25 mV: V_DS 0.145 V (main) and 0.141 V
(replica) at code 63, 0.165 V at code 22.

`pump.icp_seeds`, tt, with the 16-unit diode, 30 mV and 8-fin switches: Icp 18.1..27.8 µA, σ 11.9 %, of which the pump's
own devices gave 7.7 % (only cp's lines given offsets) and the bias 10.0 % (only the bias's lines:
then its single interface diodes). With the bias's pbias diode a bank too (the bias cell's own
change, in the work tree at the time of the runs) and the kept cell, `python3 benches/pump.py` (code 22,
0.325 V, seeds 1..20, runs build/pump/final-spread-*) gives Icp 18.6..25.7 µA (σ 7.6 %) at tt,
15.6..20.2 µA (σ 6.3 %) at ss and 23.0..33.5 µA (σ 8.9 %) at ff; the corners' means follow 1/rscale,
as the filter's R does, so Icp·R holds.

**Left.** Up/dn mismatch under mismatch (main branch against the replica, through the bit
banks) stays: its worst over 20 seeds is 11.5 % (ss) to 19.4 % (ff) of the mean; it moves the
static phase offset, not the loop gain.
