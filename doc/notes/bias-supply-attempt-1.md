# bias supply rejection, attempt 1: amplifiers on the core and the CTAT reference

**Tried.** In the cell of the first `vref` study the core current moved 0.17 to 0.71 % for 10 mV of
`vdd`, because PB was a diode whose drain rode on `vdd` while M2 and every PMOS copy saw their
drain-source voltage change with it. Two one-stage amplifiers were added, each an nmos_lvt pair on a
tail of four M1 units with a pmos_lvt mirror load. A1 holds PB's and M2's drain (`m2d`) at M1's
(`ng`) by driving `pg`, so PA and PB see the same terminal voltages at every `vdd`. A2 holds CB's
drain (`qd0`) at `ng` by driving `pcc`, so QB is no longer a diode. Every PMOS reference then has a
ground-referenced drain, as its copies have. The copy is `benches/vref_study/bias_attempt1.sp`.

**Figures.** `python3 benches/vref_study.py C dc --dir build/vs-a1 --cell benches/vref_study/bias_attempt1.sp`
for C = tt, ss, ff (branch bias21, by hand), worst over −40..125 °C and both signs of the step:

| 10 mV of `vdd` | tt | ss | ff | Target |
|---|---|---|---|---|
| current into `nd` (%) | 0.074 | 0.362 | 0.026 | ≤ 0.02 |
| current into `nbias` (%) | 0.015 | 0.076 | 0.005 | ≤ 0.02 |
| `vref` (mV) | 2.74 | 3.90 | 1.48 | ≤ 0.1 |

**Cause of what is left.** A copy now tracks its reference to the extent that both have the same
drain voltage. `nbias` (0.29..0.34 V) sits near `ng` (0.29..0.32 V) and is nearly met. `nd`
(0.33..0.44 V) and `vref`'s sum node (0.43..0.44 V) sit higher, so PC, QD, PR and QR run with less
drain room than their references, down to about 0.08 V for QD at ss, −40 °C and 15 mV for PR at ss,
125 °C. A second cost is the temperature shape. The old copies carried more current than their diode
references hot, and with equal drains that gain is gone: `nbias` fell by up to 3.7 % at ff, 125 °C
against the cell on main.

**Kept.** The two amplifiers, carried into attempts 2 and 3.
