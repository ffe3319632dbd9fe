# bias supply rejection, attempt 3: room for CA's feed, the mix retuned, the faster vref filter (kept)

**Tried.** On attempt 2, CB went from 4 to 32 fins, which lowers `cd` by about 60 mV and gives PQ
its drain room at ss. With equal drains the copies lost the gain that had shaped the output over
temperature, so Rgm (33k to 31k) and Rc (63k to 65k) were set again to bring back the PTAT:CTAT mix,
and Rref (137.2k) the level of `vref`. For `vref`'s start, Rfl and Cfl became 4 MΩ and 0.25 pF.
With `hold` high the bypass leaves Rref·Cfl, 49 ns at ss, and the pole with `hold` low stays under
300 kHz. Pull-downs on `m2d` and `qd0` while `en` is low were needed for the stopped state's
operating point at ff, −40 °C. The cell is `cells/bias.sp` at commit e03e177.

**Figures.** `python3 benches/vref_study.py C dc|ac|startup --dir build/vs-final` for C = tt, ss, ff
(commit e03e177, by hand). The supply figures are the worst over −40..125 °C and both signs of the
step. The level and shape are against the cell on main, by the same bench.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| current into `nd` for 10 mV of `vdd` (%) | 0.023 | 0.054 | 0.011 | ≤ 0.02 |
| current into `nbias` for 10 mV of `vdd` (%) | 0.010 | 0.018 | 0.005 | ≤ 0.02 |
| `vref` for 10 mV of `vdd` (mV) | 3.49 | 4.23 | 2.42 | ≤ 0.1 |
| the same at 25 °C (mV) | 0.39 / −0.49 | 3.01 / −3.36 | 1.17 / −1.47 | |
| `vref` at 25 °C (mV) | 446.3 | 447.6 | 441.6 | |
| `vref`'s largest move over 20 °C (mV) | 3.77 | 4.47 | 3.18 | ≤ 5.2 |
| `nd` current against main, −40..125 °C (%) | +0.31..+1.09 | +1.46..+3.29 | −0.58..+0.20 | within 1 |
| `nbias` current against main, −40..125 °C (%) | −0.48..+0.23 | +0.06..+1.81 | −1.29..−0.49 | within 1 |
| largest bias power over temperature (µW) | 33.8 (31.1 on main) | 27.4 (24.9) | 43.9 (40.6) | ≤ 20 more |
| filter pole, `hold` low (kHz) | 159.0 | 110.7 | 248.4 | ≤ 300 |
| `vref`/`vdd` at 1 kHz (dB) | −17.7 | −7.6 | −38.5 | |
| `nbias` within 1 % after `en` (ns) | 13.5 | 15.5 | 12.2 | 11.3 / 12.3 / 9.1 on the study cell |
| `vref` at the first search window against its final level, `hold` high (%) | −0.03 | −0.03 | 0.00 | within 1 |
| `vref`'s move after `hold` falls (mV) | 0.100 | 0.067 | 0.160 | ≤ 1 |

The `bias` bench at tt (`signoff sim signoff/ocaclk7.toml bias --corner tt`, on e03e177 and on main)
reads I_REF 4.077 µA on `nbias` and 4.073 µA on `pbias` against 4.076 and 4.008 µA, power 30.4
against 26.0 µW, and start-up from `en` 15.3 against 11.5 ns.

**Cause of what is left.** `nbias` meets its target. `nd` misses by a little at tt and ss, where
the residual follows the drain room that PC and QD still have below their references'. `vref` misses
by 24 to 42 times. Its copies PR and QR drive a 0.44 V node from sources held 0.12 to 0.18 V under
`vdd`, so at ss they are left with 15 to 80 mV and behave partly as resistors. Fewer, denser copy
units with smaller source resistors would give them room, and a trial with two units each halved
the error (1.6 / 2.7 / 0.85 mV), but the copies then no longer match their references' density and
`vref` fell by about 10 % over −40..125 °C (5.7 to 5.9 mV over 20 °C), so that trial was dropped.
A lower `vref` level would also do it, but the regulator's input pair needs its common mode near
0.44 V for its tail's room at ss. The temperature shape at ss is up to 3.3 % off main's on `nd`,
because the old copies' gain over their diode references differed by corner, which two resistors
cannot follow at every corner. The start-up is 2 to 3 ns slower, since A1 and A2 need their output
capacitors (without Cpcc the CTAT loop rings and does not settle).

**Not run.** Mismatch of the new devices (the amplifiers' pairs are single nfin=2 devices, whose
offset moves a held drain voltage and reaches the currents only through DIBL), `.noise` of
`vref` (kT/C of 0.25 pF is 129 µV rms before the filter), and the supply crossings.
