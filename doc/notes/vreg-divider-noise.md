# vreg: the feedback divider's noise takes the jitter budget

The regulator compares 0.75 of `vreg` with `vref` through a 100 kΩ / 300 kΩ divider. Its Thevenin
resistance of 75 kΩ has 35 nV/√Hz of thermal noise at the pair's input, which the loop puts on
`vreg` times 4/3 across its whole bandwidth (tens to hundreds of MHz). With `vref` ideal, `vreg`
carries 38 to 60 nV/√Hz, flat from 100 kHz to beyond 10 MHz, or 383 to 481 µV rms over the jitter
band. The ring on the rail moves 4.5 to 5.1 GHz per volt of it, so this noise alone gives 3.5 to
4.8 ps of jitter, against 5 ps for the whole budget.

Runs: `make rail` on branch rnm21 (`model/railnoise.py`, `.noise` of `cells/vreg.sp` at N = 20's
lock-point load, legs as a noiseless sink, folded through the sampled loop with the rail), and the
same script's what-ifs, which edit the cell's copy in the run folder:

| Case | tt (ps) | ss, 125 °C (ps) | ff, −40 °C (ps) | vreg's noise at 10 MHz, tt (nV/√Hz) |
|---|---|---|---|---|
| the cell as built | 4.64 | 4.80 | 3.51 | 47.5 |
| the divider noiseless (`--quiet-divider`) | 0.85 | 0.97 | 0.61 | 8.6 |
| 10 pF across `Rfa` (`--cff 10p`) | 0.71 | 0.78 | 0.56 | 6.5 |

The amplifier's own devices then leave 0.6 to 1.0 ps, still a large line for a budget whose
remaining sources sum to about 3.6 ps.

The capacitor across `Rfa` is not a fix as it stands. With it the `vreg` bench (a copy of the
worktree with `Cff` added, `python3 benches/measure.py vreg --corner ff` and `--corner tt`) fails at
start-up: the run ends with `vreg` still moving 5.7 mV (ff) and 4.8 mV (tt) over the last 52 ns of its 520 ns,
because at the step the capacitor gives the pair all of `vreg`, so the rail first settles near
`vref` and then climbs to 4/3 of it with the divider's 75 kΩ on 10 pF (about 0.75 µs). That would
fail the logic bench's rail check before the first search window. Its loop margin cannot be read
either, since the capacitor bypasses the bench's probe in series with `Rfa`.

## The redesign

The divider is now compensated. `Cfa` (15 pF) across `Rfa` and `Cfb` (5 pF) across `Rfb` are in the
inverse ratio of the resistors, so the tap is 0.75 of `vreg` at every frequency. The loop and the
start see no pole-zero pair and no slow settling, and the divider's noise is filtered above
106 kHz by its 75 kΩ on 20 pF. The pair has 64 one-fin units a side in place of 32, which puts
it deeper in weak inversion and lowers the amplifier's input noise. The loads and the tail are
unchanged. The bench's loop probe sits between the tap `fb` and the pair's gates, where the
capacitors do not bypass it, and the bench's `.ac` deck gives each output a `.nodeset` of 0.590 V,
without which its operating point failed at tt, −40 °C.

The noise was computed with the `.noise` deck of `model/railnoise.py` on a 0.6 mA sink, through
the N = 20 loop of each corner without the rail (by hand, uncommitted script). The bias's `vref` is
ideal here. `make rail` was not run on the new cell.

| Corner | vreg's noise at 0.1 / 1 / 10 / 100 MHz (nV/√Hz) | Jitter (ps) |
|---|---|---|
| tt | 35.6 / 9.0 / 7.2 / 7.1 | 0.735 |
| ss, 125 °C | 36.7 / 11.1 / 9.7 / 6.2 | 0.831 |
| ff, −40 °C | 32.6 / 8.2 / 5.4 / 5.5 | 0.549 |

The same deck gives 4.64 / 4.82 / 3.50 ps on the old cell, which matches `make rail` to 0.02 ps.
The flicker near 100 kHz rests on BSIM-CMG's default coefficients, because the kit's cards set none.

`signoff sim signoff/ocaclk7.toml vreg --corner C --at temp=T` on the new cell (before the
`.nodeset`, 50 to 95 s each):

| Figure | ss −40 | ss 125 | ff −40 | ff 125 | tt 125 |
|---|---|---|---|---|---|
| phase margin, least (deg) | 81.29 | 103.24 | 71.50 | 92.20 | 99.57 |
| crossover (MHz) | 264..304 | 59..83 | 444..518 | 149..211 | 93..137 |
| \|Z\| at 5 MHz (Ω) | 2.48 | 14.34 | 1.41 | 8.82 | 11.47 |
| PSR, least to 100 MHz (dB) | 35.99 | 30.26 | 41.68 | 38.58 | 36.10 |
| quiescent (µW) | 34.5 | 42.5 | 61.3 | 75.1 | 56.4 |
| start-up to 1 % (ns) | 8.4 | 13.1 | 3.3 | 3.6 | 6.9 |
| σ(`vreg`), 20 seeds (mV) | 3.07 | 2.82 | 3.13 | 2.99 | 2.93 |

The margin rose at the cold corners although the crossover rose too. The old divider's 75 kΩ on
the pair's gate capacitance made a pole in the feedback near 1 GHz, which the compensating
capacitors remove. tt, −40 °C failed its operating point in that run, and the `.nodeset` was added
for it. With the `.nodeset`, the deck of that run gives the same `vreg` levels as the single cell.
The bench was not run again after the change, and tt at 25 °C was not run.

## Not done

- The `vreg` bench at tt, −40 °C and 25 °C, and the five runs above again with the `.nodeset`.
- `make rail` on the new cell (Kv loss and the noise at the lock points with the rail in the loop).
