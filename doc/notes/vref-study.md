# vref from the bias: a study of the obvious branch

The regulator copies 4/3 of `vref` onto `vreg`, so `vref` must be flat over temperature, quiet and
blind to `vdd`. This study adds a `vref` output to a copy of the bias
(`benches/vref_study/bias_vref.sp`, ports `en hold pbias nbias vref vdd vss`) and measures it at tt,
ss and ff. The branch sums a PTAT copy of the beta multiplier's current and a CTAT copy of the
weakly inverted bank's Vgs/Rc current into one ground-referenced resistor. `cells/bias.sp` is not
changed, because the branch misses its supply budget at every corner (below).

## Circuit

The added devices, as they stand in the copy:

```
* PTAT share: 6 units' worth of PB, the same source drop as Rpb
Npr vsum pg spr vdd pmos_lvt nfin=1 l=40n m=6
Rpr vdd spr {40k*18/6*rscale}
* CTAT share: 7 units' worth of QB, the same source drop as Rqb
Nqr vsum pcc sqr vdd pmos_slvt nfin=1 l=40n m=7
Rqr vdd sqr {40k*12/7*rscale}
* the element: both shares scale as 1/rscale, so the level holds over corners
Rref vsum vss {138k*rscale}
* filter: 133 kHz at tt, 207 kHz at ff; kT/C of 3 pF is 37 uV rms
Rfl vsum vref {400k*rscale}
Cfl vref vss {3p*cscale}
* hold bypass of Rfl, a transmission gate as in the ring's bias filter
Nbyn vsum hold vref vss nmos_lvt nfin=4 l=20n
Nbyp vsum holdb vref vdd pmos_lvt nfin=4 l=20n
```

plus the local `holdb` inverter and a wire load on every new net. The 6:7 split of units sets the
temperature slope. It gives 1.44 µA PTAT and 1.76 µA CTAT at tt, 25 °C, and 138 kΩ sets the level.
The branch adds 3.2 µA (2.2 µW) to the bias. In the study the copies are single devices with `m`;
the cell would hold them as separate units, as the rest of the bias does.

## Figures

Commands (branch `vref20` at f1f09e3, by hand, one thread a run): `python3 benches/vref_study.py C dc --dir
build/vref-study`, the same with `ac`, `startup` (`en` at 20 ns, `hold` high until 2 µs) and
`startup-low` (`hold` low throughout), for C = tt, ss, ff at the corner's own supply. The dc figure
sweeps −40..125 °C in 5 °C steps at `vdd` and `vdd` ± 10 mV. Each run took 1 to 5 s (dc, ac),
about 70 s (`startup`) or 3 to 5 min (`startup-low`).

| Figure | tt (0.70 V) | ss (0.665 V) | ff (0.735 V) | Budget |
|---|---|---|---|---|
| `vref` at −40 / 25 / 125 °C (mV) | 436.6 / 441.2 / 434.4 | 442.1 / 443.0 / 426.9 | 431.7 / 437.9 / 440.3 | about 442.5 at tt |
| largest move over any 20 °C (mV) | 2.43 | 3.97 | 2.23 | ≤ 5.2 |
| span over −40..125 °C (mV) | 6.83 | 17.15 | 8.99 | |
| `vref` for `vdd` +10 mV, at −40 °C (mV) | +0.77 | +1.56 | +0.59 | ≤ 0.1 |
| the same at 25 °C (mV) | +1.38 | +2.84 | +0.87 | ≤ 0.1 |
| the same at 125 °C (mV) | +3.55 | +4.57 | +2.48 | ≤ 0.1 |
| `vref`/`vdd` at 1 kHz, corner temperature (dB) | −16.6 | −6.7 | −24.4 | ≤ −40 |
| filter pole (kHz) | 132.6 | 92.1 | 207.2 | ≤ 300 |
| `nbias` within 1 % after `en` (ns) | 11.3 | 12.3 | 9.1 | |
| `vref` at the first search window, `hold` high (mV) | 204.3 | 169.0 | 267.1 | near the level (DR-15) |
| `vref` within 1 %, `hold` low (µs) | 7.25 | 9.55 | 4.72 | |
| `vref` move after `hold` falls at 2 µs (mV) | 1.97 | 2.84 | 0.18 | |

The corner temperatures are 25 °C (tt), 125 °C (ss) and −40 °C (ff). The `vdd` − 10 mV moves are of
the same size with the opposite sign. The first search window is 256 ns after `en`.

## What is met

The level is 441.2 mV at tt, 25 °C and stays within 426.9..443.0 mV at every corner and
temperature, because both shares and the element follow `rscale`. The worst move over 20 °C is
3.97 mV (ss), 5.3 mV on `vreg`, inside DR-37's 7 mV. The filter's pole is under 300 kHz at ff.

## What is not met

The cell's later attempts at the supply budget are in doc/notes/bias-supply-attempt-1.md to -3.md.

**Supply.** At its corner temperature `vref` moves 1.38 (tt), 4.57 (ss) and 0.59 mV (ff) for
10 mV of `vdd`, 6 to 46 times the 0.1 mV budget. Carried onto `vreg` (× 4/3), this alone limits the
rail's low-frequency rejection to about 15 dB at tt and 4 dB at ss, 125 °C, against 26 dB. The
filter does not help, because the error is at DC.

The per-share currents show where it comes from. For 10 mV of `vdd` the core current itself rises
0.17 % (tt, 25 °C), 0.71 % (ss, 125 °C) and 0.11 % (ff, −40 °C). The budget is 0.023 %, so the
core alone is 5 to 30 times over, before any copy. The core has no room for a cascode. M2's drain
(`pg`) rides one Vsg under `vdd`, with about 0.14 V across M2 at tt, and M2 (l = 40 nm, weak
inversion) moves with it through its drain-induced threshold shift. The PTAT copy moves 0.47 % at
tt and 1.67 % at ss, 125 °C, nearly three times the core, because its drain sits at `vref`. That
leaves it about 86 mV across (an operating point of the study cell at tt, 25 °C) and less at ss. The CTAT copy is
a little better than the core (0.19 % at tt).

**Start-up.** With `hold` high the bypass puts `Cfl` straight onto `Rref`, so `vref` still charges
with τ = `Rref`·`Cfl` (414 ns at tt, 596 ns at ss). At the first search window it has reached
204 mV of 441 mV at tt and 169 mV of 425 mV at ss, so the band search would run on a starved
rail, which is DR-15's failing case again. The bias itself is up within 13 ns.

**Not run.** Mismatch of the branch (its σ on `vreg` for DR-38), its noise from `.noise`, the
supply crossings (ss at 0.735 V and so on), and any run with the regulator and the ring on the
bias's `vref`.

## A replica for the start

One variant was tried for the start (`benches/vref_study/bias_vref_replica.sp`, run with
`python3 benches/vref_study.py tt startup --replica --dir build/vref-study-replica`). A replica of
the branch at 16 times the current (96 and 112 units into `Rref`/16), switched on only while `hold`
is high, drives `Cfl` through a second transmission gate. At tt it brings `vref` to 397.2 mV by the
first search window, but that is its own settled level, 10 % under the branch's 440 mV, and `vref`
then moves 42.6 mV after `hold` falls. `nbias` also settles only when `hold` falls (1981 ns after
`en`, against 11.3 ns without the replica), so the replica disturbs the core while it runs. The cause
was not found within the study, and the variant was not run at ss or ff. Its operating point also
did not converge in the dc sweep below −25 °C.

## What the next cut needs

The supply budget cannot be met by copying today's core, however the copies are built. The core
would need about thirty times its present rejection at ss, 125 °C. That means holding M2's and
PA's drain voltages against `vdd` (an amplifier-regulated beta multiplier, or a local
pre-regulated rail for the core and the `vref` copies, both with headroom still to be found at
0.665 V), or taking the level from an element that does not carry a `vdd`-dependent current.
Lowering the level (a divider in the regulator nearer 0.5 than 0.75) would give the PTAT copy
drain room and remove its excess, but not the core's share. The start needs `Cfl` precharged from
a low impedance while `hold` is high, or a much smaller `Rref`·`Cfl` product.
