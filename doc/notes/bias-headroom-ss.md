# bias: core devices out of saturation at ss

**Seen.** Hand operating-point decks at ss (process ss, 0.665 V, 125 °C) on the first degenerated
cell (PMOS banks over 35k, NMOS core banks over 25k, the core resistor 28.5k in series with M2's 25k):
M2's drain-source voltage was 46 mV (32 mV with longer M1), with weak-inversion saturation needing
about 4·VT ≈ 0.14 V at 125 °C. Mismatch figures of those variants looked better only because the
devices sat in triode.

**Cause.** M2's branch stacks the PMOS degeneration, the PMOS diode, M2, the matching NMOS
degeneration and the core resistor; at 0.665 V the 0.12 V of NMOS degeneration left M2 nothing.

**Fix.** The core NMOS pair is no longer degenerated (it needs no mirror match: its offset only moves
the core voltage); pbias, which had copied M1, now comes through a separate degenerated pair ND/NO fed
by its own PMOS copy PC. At ss M2 now has 66 mV and PC 55 mV (hand deck, ss): better, still short of
saturation, and the reason pbias reads 3.90 µA against nbias 4.17 µA at ss (benches/bias.sp). Open.
