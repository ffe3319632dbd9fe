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

The results below are from `signoff sim signoff/ocaclk7.toml half --corner C` on commit a4c61a6 of
branch `half42`, with the crossing run by `--corner ss --at temp=-40 --at vdd=0.735`. The lead is
how long before the `clk_local` rise `half_en` crosses vdd/2 in the enable run. Both brackets are
0.19 ps wide. The enable run lands on either side of the decision. Where `r1` took the move on the
searched edge, its clock to `r1q` is longer than on the next edge (rise / fall about 20 / 16 ps at
tt, 29 / 24 at ss, 14 / 12 at ff and 23 / 19 at the crossing, from the search runs) by 5 ps (ff,
fall) to 26 ps (the crossing, rise), as the flop resolves out of its window.

| Corner | Rise lead | Fall lead | Taken on, rise / fall | r1 clock to q, rise / fall | Clear after fall | Shortest pulse | Skew |
|---|---:|---:|---|---:|---:|---:|---:|
| tt | 22.9 ps | 5.8 ps | edge / next | 39.1 / 16.9 ps | 3.21 ns | 99.62 % | 0.62 ps |
| ss | 32.2 ps | 9.0 ps | next / edge | 29.1 / 40.8 ps | 4.52 ns | 99.91 % | 0.59 ps |
| ff | 16.6 ps | 4.4 ps | next / edge | 12.8 / 16.6 ps | 2.12 ns | 99.51 % | 0.64 ps |
| ss, -40 °C, 0.735 V | 25.5 ps | 6.4 ps | edge / next | 49.1 / 19.0 ps | 4.56 ns | 99.45 % | 0.52 ps |

With every wire load doubled (`-D wire=wire2`, on 8eb2117, whose span was 64 ps before to 32 ps
after) the rise's lead was 45.8 ps at ss and 36.3 ps at the crossing, the shortest pulse 98.97 and
99.78 %, and the skew 0.41 and 0.07 ps.

The bench's ngspice time a corner, from its `half_cpu_s`, went from 0.40 / 0.38 / 0.46 minutes at
tt / ss / ff (on bad243a) to 0.68 / 0.63 / 0.86, and 0.77 at the crossing. The machine was shared
with other runs, so the later figures are high. Of the new time, the eight search runs take about
0.3 minutes and the enable run's tail past the clear about 0.1. The crossing is kept as the rows
`half_pulse_cold` and `half_skew_cold`.
