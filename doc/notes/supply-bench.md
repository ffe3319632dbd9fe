# Supply bench: pushing and jitter per mV from the transistor core

The `supply` bench (`benches/supplybench.py`, `python3 benches/measure.py supply`) takes N = 20's lock
point as the search finds it and holds `vctrl` there. The static pushing comes from two ring runs at
`vdd` ∓ 10 mV, each from its own operating point with the bias, `vref` and `vreg` on transistors, timed
as the `vco` bench times the ring. A pair with `nbias` and `vref` held at the bias's operating point
is printed beside it (`push_held_pct_per_v`), so the bias's own share is the difference. A 10 mV step
of `vdd` (10 ps edge) is then applied to the bias, regulator, ring, output stage and `clk_out`'s first
div23, 120 periods after the start and 120 before the end. The ring's frequency is read period by
period, and `clk_out`'s delay is traced back through `dly_local` and `clk_local` to the ring edge that
starts it. The 20 periods before the step must be flat and the last 20 settled, within 3 % of the
step's own move or three standard errors of the readings, whichever is larger. The step's response is
written to `supply_step.csv` in the run folder.

`model/supply.py` folds the result. The frequency response is the step's response, joined below the
highest pole of the bias's filters (from `.ac` at `vref` and at the fixed leg's gate) to the static
pushing. The delay response enters as a phase inside the loop through the ring's high-pass. Both go
through the sampled loop at the lock point with 1 mV rms of white noise over 100 kHz..100 MHz.

The module is not named `supply.py` because `model/supply.py` is imported under that name from the
same path.

## Figures

By hand, `python3 benches/measure.py supply --corner C --dir build/runs/...`, branch supply21. The
regulated ring is from 5c26f00 (vco21 merged), with the bias before e03e177. Runs at tt and ff let 60
periods go before the step and 80 after it. The ss run let 120 go on each side.

| Corner | Push (%/V) | Held (%/V) | Step, settled (%/V) | Delay (ps/V) | Slow pole (kHz) | Jitter (ps per mV) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 24.23 | -0.60 | 0.44 | -98.0 | 101.5 | 0.129 |
| ss | 79.64 | 1.68 | 1.22 | -138.7 | 76.0 | 0.259 |
| ff | 13.69 | -1.00 | 0.31 | -65.6 | 155.7 | 0.084 |

The static pushing misses 5 %/V at every corner, and the bias causes it. With `nbias` and `vref`
held, the regulated ring pushes 0.6..1.7 %/V, so `vref`'s move with `vdd`, copied onto `vreg`, is the
pushing. The jitter row is met at these runs because that share passes the bias's filters, whose
poles lie under the loop's bandwidth. None of these figures has been run on the bias of e03e177 that
this branch now holds (bias21 merged after them).

On the cells before the regulated ring (116d48c), tt gave 53.0 %/V with the bias on transistors and
39.8 %/V with `pbias` held at its operating point ∓ 10 mV. At ss the held figure was 51.54 %/V, equal
to `model/supply.py` on the same commit (2577 MHz/V, 51.5 %/V), and 8 % under DR-34's 2.82 GHz/V.
That difference was not traced.

## Run length

At ss on the regulated ring, the bench refused a run that let 60 periods go, because the frequency
still fell 0.25 MHz over periods 40..60. With 120 it passed. On the earlier cells at tt, a run of 100
periods either side at a 2 ps step and `reltol` 1e-4 gave a step of 17.93 MHz and a delay of -0.979 ps.
A run of 60 and 80 periods at 4 ps gave 17.95 MHz and -0.980 ps. The tt and ff figures above have not
been checked by a longer run on the regulated ring.

The step run is most of the bench's time: 371 s at tt and 487 s at ff at 60/80 periods, and 389 s at
ss at 120/120. The whole bench took 8 to 10 ngspice-minutes a corner, with other runs beside it.
