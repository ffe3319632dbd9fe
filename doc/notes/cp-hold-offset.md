# cp: hold's level carried A3's offset of four single devices

**Seen.** The design review of the first loop (DR-19, amended) found `hold`'s amplifier A3 in
`cells/cp.sp` built of four single devices (input pair and mirror load), so the level at which the
band search counts had a σ of about 20 mV under the specification's mismatch: at ss an N midway
between bands then keeps 1.65σ of window, and about 5 % of slow dies would lock under 0.20 V.

**Cause.** The mismatch tool gives each transistor line one 10 mV offset whatever its size; the
level's offset is about the root sum of the pair's two offsets and the loads' two, referred by
their gm ratio (near 1 in weak inversion).

**Fix.** The pair is two banks of 12 separate one-fin units, the loads two banks of 4 units over
70 kΩ each (70 mV), which divides the loads' offsets by about 3: σ² ≈ (10 mV)²·(2/12 + 2·0.15/4).
`python3 benches/pump.py` (hold_sigma, 20 seeds, one operating point a seed; runs
build/pump/final-spread-*): σ 4.4 mV at tt, 4.7 mV at ss, 4.2 mV at ff. The degenerated loads sit 70 mV higher than the output stage's gate wants, so the level's
systematic part moved from 0.3251 V to 0.3217 V at tt (0.3066 V at ss, 0.3378 V at ff); the search counts at the measured level
(`pump.hold_level`), as DR-19 asks.
