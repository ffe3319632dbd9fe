# cp: up/dn mismatch under the specification's device mismatch

**Seen.** Scratch script `mc.py`: `cells/cp.sp` with a seeded delvtrand (σ 10 mV, seeds 1..20) on
every transistor, DC sweep of `dc.sp` (code 22, vctrl 0.20..0.45 V). Worst |Iup − Idn| / mean over
the window: tt 64 % (mean of seeds 25 %), ss 54 % (18 %), ff 77 % (32 %). Iup at 0.30 V spread
12.5..32.5 µA at tt, 14.6..30.0 µA at ss, 10.6..36.4 µA at ff (nominal 22.8..23.0 µA). The
systematic figures of `benches/cp.sp` (≤ 0.45 %) are without mismatch.

**Cause.** Scratch script `sens.py` (tt, code 22, vctrl 0.30 V, +10 mV on one device at a time):
each DAC bit is one instance line (m = 2^k), so the whole bit takes one offset. At 0.5 µA a fin the
sources are in weak inversion, and +10 mV moves a bit by about 33 % (NMOS) or 26 % (PMOS): bit 4 of
the main sink alone moves the mismatch by 23 %, its replica copy by 23 % the other way, bit 4 of the
main and replica sources by 18 % and 16 %. The replica servo equalises the replica's source and sink,
not the main branch against the replica. Everything else is small: reference diode and its mirror
move Iup and Idn together (±25 %, which is Icp's absolute error, not mismatch); A1's devices
±0.5 %; the switches ±0.1 %.

**Fix.** Strong inversion is not available in 0.20 V of headroom; the bits and references became
banks of separate instances, the NMOS side lightly degenerated (cp-bank-averaging.md). The
main-to-replica term now averages over each bit's units: worst |up − dn| over 20 seeds at tt went
from 79.5 % to 18.8 % of the mean (pump and bias mismatch together); a servo on the main branch
itself, or a trim, would remove it and is not built.
Note: at the time `benches/mismatch.py` appended delvtrand after an inline `$` comment, where ngspice
ignores it; these runs stripped the comments first (the tool now puts it before the comment).
