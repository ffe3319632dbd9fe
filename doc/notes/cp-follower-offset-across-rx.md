# cp: a follower's offset across Rx set the mismatch at low codes

**Seen.** Second cut: Rx from the replica node X to `xr`, the output of an unloaded copy of the
dump-node follower A2. Scratch decks `op.sp` (DC, code 22) and `step.sp` (code steps 22 → 63 → 1 →
22, vctrl held), run by hand: the follower's output sat 0.5..8.2 mV (tt), 2.5..11.6 mV (ss) and
0.05..7.8 mV (ff) below vctrl, rising with vctrl; X − xr was 6.7 mV at 0.45 V (tt), 67 nA through
Rx. `benches/cp.sp` gave mismatch8_pct 0.70 / 0.79 / 0.91 % at tt / ss / ff, and the step deck
implied about 7 % at code 1. Comparing X with xr instead of vctrl moved the replica 13 mV (tt) to
20 mV (ss) below vctrl, which is no better at codes 22 and 63.

**Cause.** A five-transistor follower's systematic offset: its output branch sits at vctrl while
the diode branch sits at the load's Vgs (≈ 0.17 V), and the short-channel loads and inputs do not
hold their currents across that difference. Any offset across Rx is a fixed current error
(offset/Rx), large against a 1 µA LSB.

**Fix.** No follower at the far end: Rx in series with Cs (2 pF) to vss. The servo's loop is then
two integrators with a zero at 0.8 MHz, stable at every code (step deck: no ringing at tt/ss/ff,
settling within 0.2 µs at tt/ff and 0.5 µs at ss, where A1 slews). X − vctrl is now A1's offset
alone, −0.6..−2.7 mV over corners; bench mismatch8_pct 0.07 / 0.07 / 0.06 %. Five devices and 2 µA
fewer.
