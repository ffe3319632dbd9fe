# jitter at tt, attempt 1: a larger bias filter (Rpb 6 MOhm, Cpb 2 pF)

**Row.** `jitter_stretch` (4 ps at tt, stretch), `stretch-jitter-tt` in `signoff/pending`; and the
8.43 ps estimate at ff, which no row binds. In the clean-clone CI run of 51273ee the budget reads
5.71 ps at tt and 8.43 ps at ff, its largest line the bias filter's own resistor Rpb (4.64 / 7.68 ps;
`doc/notes/noise-bias-filter-resistor.md`).

**Tried.** Above the Rpb-Cpb pole the resistor's noise at the fixed leg's gate has a density of
4kT/(Rpb (2 pi f Cpb)^2), so four times the resistor and twice the capacitor cut its power by 16.
A copy of the cells with `Rpb` 6 MOhm and `Cpb` 2 pF (everything else as in 51273ee), run with
`signoff sim signoff/ocaclk7.toml model --corner tt` and `startup` at tt, ss and ff:

| Figure | 51273ee | attempt 1 |
|---|---:|---:|
| jitter at tt (estimate) | 5.71 ps | 3.31 ps |
| its Rpb line / bias line | 4.64 / 0.61 ps | 1.06 / 0.07 ps |
| `ring_start` tt / ss / ff | 0.12 / 0.42 / 0.03 % | 0.13 / **0.56** / 0.02 % |
| ring at code 8, hold's level, tt | 3.397 GHz | 3.509 GHz |

**Why it falls short.** At ss the ring at the first search window is 0.56 % from its final frequency,
over DR-15's 0.5 %: with `hold` high the bypass ties `Cpb` to the bias's `pbias` node, whose slew from
vdd is the bias's few µA into it, and the hold amplifier that it biases settles later (vctrl 313.0 mV
at the window against 306.6 mV final; 311.1 mV in 51273ee). The ring also ran 3.3 % faster at the same
code, which would move the band table, the end stops and the pump table. And a four-times resistor
carries four times the DC drop that leakage at `pbf` makes with `hold` low (1.4 mV today, DR-19's
0.9 % faster ring in lock), a shift that the window budget does not carry yet. Not kept.

**Next.** Keep Rpb and raise Cpb alone only together with a start-up path that slews `pbias` faster
while `hold` is high, or lower the fixed leg's gain from `pbf` (degeneration, against its headroom at
ss), then regenerate the tables (`make tables`).
