# half bench: the enable missed the retiming flop's window

**Seen.** At ss, 0.735 V, -40 °C the `half` bench stopped on its first operating point ("timestep
too small", node `xbuf.gb`). At every corner its enable run moved `half_en` (20 ps edges) on the
instant at which `clk_local` rises through vdd/2, taken as the instant at which `div2`'s first
retiming flop `r1` samples. The run ended 0.9 ns after `half_en` fell, before `div2`'s
delayed clear.

**Cause.** The bench carried the output stage without the `.nodeset` that the other decks keep
(`doc/notes/half-stage-start.md`), so the receivers' self-bias left the solver with several near
solutions at that crossing. `r1`'s master cannot take a rising `half_en` until the clear has let go
of it, so its decision lies well before `clk_local`'s crossing. A rise placed on the crossing was
always taken on the next edge, far from the flop's window. The fall has no clear in its path and
is decided a few ps before the crossing.

**Fix.** The half deck takes the stage's `.nodeset` and the `.ic` on `clkbuf`'s cross-coupled
pair (`outstage.guess`). `half_en` has 10 ps edges, as a flop on `ref_clk` gives. A bisection over
nine runs moves the rise and the fall of `half_en` together, each against its own `clk_local`
rise, between 72 ps before and 24 ps after the crossing. The answer of each run is `r1q`'s level
at the next rise, where `r2` samples it. The ninth run is the enable run itself. It goes on 6 ns
after the fall, past the clear, and `clk_half` must stay parked to its end. The bench fails where
a span never gives both answers. The search and enable runs leave out the divider on `clk_out`.
With it put back, the enable run at tt moved `clk_local` by 2 fs, `r1q`'s edges by 16 fs and the
pulses by under 0.01 ps. The skew runs keep the divider. At 5 GHz `half_en` rises half a period
after a `clk_local` rise, so that `clk_half` meets the same phase of the divider's divide-by-2 as
before. `clk_out`'s delay alternates by about 0.1 ps with that phase, and the other phase reads
0.06 ps less at tt.

The results below are from `signoff sim signoff/ocaclk7.toml half --corner C` on commit 8eb2117 of
branch `half42`, with the crossing run by `--corner ss --at temp=-40 --at vdd=0.735`. The lead is
how long before the `clk_local` rise `half_en` crosses vdd/2 in the enable run. Both brackets are
0.19 ps wide. The enable run lands on either side of the decision, and where `r1` took the move on
the searched edge its clock to `r1q` is longest (55.4 ps for the rise at ss).

| Corner | Rise lead | Fall lead | Taken on, rise / fall | r1 clock to q, rise / fall | Clear after fall | Shortest pulse | Skew |
|---|---:|---:|---|---:|---:|---:|---:|
| tt | 22.8 ps | 6.0 ps | next / edge | 19.1 / 26.9 ps | 3.21 ns | 99.65 % | 0.62 ps |
| ss | 32.5 ps | 8.9 ps | edge / next | 55.4 / 24.6 ps | 4.52 ns | 99.88 % | 0.59 ps |
| ff | 16.8 ps | 4.3 ps | edge / next | 21.6 / 12.0 ps | 2.12 ns | 99.48 % | 0.64 ps |
| ss, -40 °C, 0.735 V | 25.4 ps | 6.3 ps | next / next | 21.3 / 18.6 ps | 4.56 ns | 99.49 % | 0.52 ps |

The bench's ngspice time a corner, from its `half_cpu_s`, went from 0.40 / 0.38 / 0.46 minutes at
tt / ss / ff (on bad243a) to 0.89 / 0.70 / 0.95, and 0.82 at the crossing. The machine was shared with other
runs, so the later figures are high. Of the new time, the eight search runs take about 0.3 minutes
and the enable run's tail past the clear about 0.1. The crossing is kept as the rows
`half_pulse_cold` and `half_skew_cold`.
