# cp: replica node tied to the dump node, so a one-sided DC test broke the servo

**Seen.** First cut of `cells/cp.sp`: the replica's middle node X went to the dump node through
Rx = 100 kΩ (to give X a low impedance for the servo's stability). The DC deck of the scratch runs
(`dc.sp`: vctrl an ideal source, 0.20..0.45 V, code 22, up = 1 then dn = 1), run by hand at tt:
Iup 26.3..27.6 µA against Idn 21.8..23.4 µA, mismatch 8.0..16.5 % across the window. With one
side held on, the dump node sat at 0.66 V (dn held: the 22 µA source steered into dump, A2 able to
sink only its 4 µA tail).

**Cause.** In a one-sided state the dump node leaves vctrl by hundreds of mV, and Rx then carries
(X − dump)/Rx = 2..4.6 µA into X; the servo balances the replica with that current included.

**Fix.** Rx no longer goes to the dump node. A first repair took its far end to an unloaded copy of
A2; that follower's own offset then sat across Rx (see cp-follower-offset-across-rx.md). The
kept fix is Rx in series with Cs = 2 pF to vss: X is loaded only above 1/(Rx·Cs) ≈ 0.8 MHz, well
under the servo's crossover, and has no DC path. Same deck at tt after the fix: mismatch ≤ 0.3 %;
`benches/cp.sp` at tt/ss/ff gives mismatch_pct 0.07/0.45/0.06 % over codes 8, 22, 63.
