# vreg: the first cut of the ring supply regulator

The regulator (`cells/vreg.sp`) is a PMOS pass device from `vdd` under a single-stage error
amplifier. The amplifier is a five-transistor OTA: an `nmos_lvt` pair (32 one-fin units a
side) and a `pmos_slvt` mirror load (16 one-fin units a side) on `vdd`, with a switched 2 kΩ tail.
It compares 0.75 of `vreg` (a 100k/300k divider) with `vref`. The feedback side sits on the mirror's diode, so the pass
device's inversion closes the loop negative. Its output drives the gate of the pass device
(`pmos_lvt`, 960 fins, l = 20 nm), which runs in deep weak inversion, where its gm/gds is best at a
small drop. The mirror load ties the gate to `vdd` above the crossover. 150 pF on `vreg` is the
dominant pole. A 6 Ω series resistor puts a zero near 180 MHz, which gives back the phase that the
gate's pole takes at the cold corners, where the crossover reaches 330..420 MHz. While `en` is low,
the tail is open, the gate is pulled to `vdd` and `vreg` is pulled to `vss`.

The level is `vreg` = 0.590 V (`vref` 0.4425 V, ideal at this stage), the same at every corner. It
was set by the supply rejection at ss, 125 °C, not by the dropout. There the cell gives 29.1 dB at
0.593 V and 24.96 dB at 0.6045 V (the run under "Headroom").

## Load

The ring's legs draw from the rail as current sources. The bench models them as copies of `Nfix`,
`Ngm`/`Rdeg`, `Npd` and `Npm` of `cells/vco.sp` on the regulator's output. The fixed leg's gate is
held at the bias's Vsg under the rail, as the planned diode on `vreg` will hold it. The drains go into
`vring`, held at the running level that the bench's own ring runs measure at the corner (the fastest
and slowest band at `vctrl` 0.20 and 0.45 V, `benches/ring.py`). `hold` parks `vctrl` inside that
range, and the margin falls steadily as the load rises. The start-up run replaces the held `vring`
with the ring's large-signal resistance and 1 pF, because a held `vring` would drive the legs
backwards while `vreg` is low.

The legs' current on the present ring (from `vdd`) is 0.43..1.02 mA over tt, ss and ff at −40 and
125 °C and 0.54..0.78 mA at tt, 25 °C. From `vreg` it is 0.40..0.88 mA, because the legs lose
drain voltage.

## Figures

`signoff sim signoff/ocaclk7.toml vreg --corner C --at temp=T --out build/simf-vreg-C-T` on
commit 6c56e08, two at a time on four cores, 43..95 s of wall time each. The figures are worst over
the four load points.

| Figure | tt −40 | tt 125 | ss −40 | ss 125 | ff −40 | ff 125 |
|---|---|---|---|---|---|---|
| phase margin, least (deg) | 63.95 | 91.33 | 70.28 | 96.63 | 56.28 | 82.38 |
| crossover (MHz) | 287..331 | 88..126 | 216..245 | 57..79 | 368..422 | 139..191 |
| \|Z\| at 5 MHz (Ω) | 2.07 | 12.03 | 2.76 | 14.87 | 1.59 | 9.32 |
| \|Z\| peak (Ω) | 7.00 | 12.05 | 7.97 | 14.94 | 6.29 | 9.33 |
| Kv cost of \|Z\| at 5 MHz (%) | 0.25 | 1.41 | 0.34 | 1.70 | 0.22 | 1.30 |
| PSR at DC / 10 / 100 MHz (dB) | 53.5 / 52.6 / 38.8 | 38.9 / 39.0 / 42.4 | 45.7 / 45.6 / 41.2 | 29.1 / 29.1 / 32.1 | 56.6 / 55.1 / 39.6 | 46.3 / 46.3 / 46.5 |
| PSR, least to 100 MHz (dB) | 38.80 | 38.94 | 41.24 | 29.07 | 39.62 | 46.28 |
| quiescent (µW) | 41.0 | 49.7 | 30.8 | 37.4 | 55.1 | 66.3 |
| start-up to 1 % (ns) | 4.3 | 6.4 | 7.9 | 12.1 | 3.5 | 3.4 |
| `vreg` at the largest load (V) | 0.5899 | 0.5937 | 0.5898 | 0.5928 | 0.5900 | 0.5939 |
| dropout, 1 % fall (mV) | 13.1 | 28.8 | 12.8 | 27.1 | 13.5 | 29.5 |
| σ(`vreg`), 20 seeds (mV) | 5.39 | 4.65 | 5.33 | 4.51 | 5.44 | 4.74 |
| legs' current from `vreg` (mA) | 0.49..0.69 | 0.52..0.70 | 0.40..0.56 | 0.42..0.57 | 0.61..0.87 | 0.65..0.88 |
| legs' current on `vdd` today (mA) | 0.53..0.77 | 0.56..0.80 | 0.43..0.63 | 0.45..0.64 | 0.67..0.98 | 0.71..1.02 |

The Kv cost is |Z(5 MHz)| times the legs' dI/d`vreg`, the share of the fine leg's current that
comes back through the rail (DR-39). `vreg` while `en` is low stays under 4.8 mV (ff, 125 °C, the
pass device's leakage). A by-hand run at tt, 25 °C (`python3 benches/measure.py vreg --corner tt
--dir build/runs/vreg-tt`, on ea11354, whose nominal figures equal 6c56e08's) gave a margin of
69.37°, PSR of at least 41.96 dB and 3.72 Ω.

Twenty seeds estimate σ(`vreg`) only to about ±16 %. Over 100 seeds at the largest load, from DC
operating points (decks built like the bench's, outside the project), the one-fin units give 3.96 mV
at ss, 125 °C and 4.35 mV at ff, −40 °C. The two-fin units of ea11354 (16 and 8 a side, the same
fins and the same nominal figures to five digits) gave 5.58 and 6.22 mV there, although their
first 20 seeds read 4.03 and 4.45 mV.

## Headroom at ss, 0.665 V (DR-35)

| | −40 °C | 125 °C |
|---|---|---|
| `vdd` − `vring`, fastest band, 0.45 V | 179.9 mV | 203.0 mV |
| 4·VT | 80.4 mV | 137.2 mV |
| dropout (1 % fall) + 3σ (20 seeds) | 12.8 + 16.0 mV | 27.1 + 13.5 mV |
| left under DR-35's sum | 70.7 mV | 25.2 mV |
| across the legs at `vreg` as built | 104.7 mV | 130.8 mV |
| the same with `vreg` 3σ low | 88.7 mV | 117.3 mV |

DR-35's sum fits with the 1 % dropout, but that dropout is not what the supply rejection needs.
At ss, 125 °C the rejection needs about 64 mV across the pass device for 26 dB. A copy of the bench
with `vref` raised to 0.4516 V (`vreg` 0.6045 V, 60.5 mV across the pass device, `signoff sim ...
--corner ss --at temp=125` in a copy of the worktree at ea11354) gave 24.96 dB. With the legs at
4·VT after a 3σ low offset and the pass device at 64 mV after a 3σ high one, `vdd` − `vring` would
have to be about 228 mV. The present ring leaves 203 mV, so ss, 125 °C is about 25 mV short. At the
level as built, the legs there hold 6 mV under 4·VT before any offset.

## Found while sizing

Without the series resistor the cell had a margin of 13.4° at tt, −40 °C (`signoff sim` on an
uncommitted state between dc8861d and ebc18cf, whose cell had 150 pF straight to `vss`). Cold, the
pass device's gm/gds and the pair's gm/I rise together, so the loop gain rises (PSR 53.5 dB at DC)
and the crossover reached 207..230 MHz, above the pole at the pass device's gate. The 6 Ω resistor alone, with nothing else changed, gave 63.96°
there (ebc18cf). A tail of 1 kΩ with 4 Ω gave 59.67° at 60 µW and was not kept. Doubling the
pair and loads (64 and 32 one-fin units a side) raised the gain (PSR 31.0 dB at ss, 125 °C) and the
cold crossover with it, to 46.4° at ff, −40 °C (49.7° with 8 Ω), and was not kept.

## Not met or not done

- PSR with `vreg` 12 mV high (under 3σ), ss, 125 °C: 24.96 dB against 26 dB. Together with the legs'
  headroom it needs the ring's devices to gain fins (more current at the same `vring`), as DR-35 says,
  or a second gain stage so that the rejection holds at a smaller drop.
- The decoupling is 150 pF. At the area estimate's 11 fF/µm² that is about 13 600 µm², four times the
  present IP. A thin-oxide MOS capacitor would be several times denser, and its gate leakage only
  adds load current. It sets PSR above 30 MHz and the crossover at the cold corners.
- `vref` is an ideal source. The bias's `vref`, its filter and its noise are not built (DR-36, DR-37).
- The ring is not on `vreg`. The load is copies of the legs into a held `vring` whose level comes from
  the ring on `vdd` today. `vreg_pm` stays pending, and `vreg` is not in the library's cells (the bench
  includes `cells/vreg.sp` until it is).
- The ring's legs in the start-up run are a resistor and 1 pF, not the ring itself.
- No `.noise` of the amplifier and divider has been run.
