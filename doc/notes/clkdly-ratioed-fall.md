# clkdly: clk_out's fall was won against the keeper

**Seen.** The `duty` bench at ss on bad243a (`signoff sim signoff/ocaclk7.toml duty --corner ss`) gave
clk_out 48.34..52.98 % and clk_half 49.21..50.69 % over its 20 seeds. The bench printed no spread
then. Computed from each seed's mean duty in that run's folder, the standard deviation is 1.03 % for
clk_out and 0.30 % for clk_half. Around clk_out's mean of 50.43 %, 3σ spans 47.3..53.5 %, which is
outside clkbuf's ± 3 % budget.

**Cause.** While clk was low, tb rose through `Nup` (one slvt fin) against the keeper's nmos leg
(`Ntkn1` on clkb, `Ntkn2` on tq). That leg held tb low until tb passed the trip point of the nor and
tq fell. The fall of clk_out was therefore set by a ratio, by the nor's trip and by the offset between
the slvt and lvt flavours. To measure this, each transistor of the cell was shifted alone by 10 mV,
with the `half` bench's 5 GHz clock at ss. The ratioed devices (`Nup`, `Ntkn1`, `Ntkn2`, `Nthn1`) moved
clk_out's duty by 0.33 % root-sum-square, out of 0.63 % for the whole cell.

**Fix.** The keeper's nmos leg is held off (`Ntkn2`'s gate on vss). Its drain stays on tb and `Ntkn1`'s
gate stays on clkb, so the loads of div2's slave are kept. The pull-up is now `Nup` (one lvt fin,
gate on clk) in series with `Nus` (four lvt fins, gate on vss). With that sizing, clk_out's fall comes
as late after clk_local as its rise does. tb is driven in both phases: through the slave gate onto tab
while clk is high, and through `Nup` and `Nus` while clk is low. Every device is lvt. The rising edge
still goes through div2's path (clkb, slave gate, tab's stack, tb's loads, output inverter). The two
off pull-ups of the nand on tab are drawn as one 4-fin device with the same drain load, so the cell
keeps 23 transistors. Seed n therefore draws the same offsets for every other cell as before.

| Device | Role | Before (%/10 mV) | After (%/10 mV) |
|---|---|---:|---:|
| `Nup` (`Nus`) | tb's pull-up | -0.27 | -0.16 (-0.02) |
| `Ntkn1`, `Ntkn2` | keeper, nmos leg | +0.15, +0.06 | 0.00, 0.00 |
| `Nthn1` | nor's trip | -0.12 | -0.02 |
| `Nckp` | clkb's pull-up | +0.10 | 0.00 |
| `Ntsn` | slave gate | +0.11 | +0.11 |
| `Nop`, `Non` | output inverter | +0.34, -0.38 | +0.32, -0.31 |
| whole cell | root-sum-square | 0.63 | 0.49 |

## Figures

"By hand" means `duty.duty_bench` run with 60 seeds, with the same netlist order before and after,
so the two runs differ only in clkdly's own offsets. Before is bad243a's cell and after is this
branch's. Every run is at ss unless the table says otherwise.

| Figure | Before | After | Run |
|---|---|---|---|
| clk_out duty, 20 seeds | 48.34..52.98 %, σ 1.03 % | 47.97..52.52 %, σ 1.10 % | `duty`, signoff sim |
| clk_out duty, matched netlist | 50.64 % | 50.17 % | the same |
| clk_half duty, 20 seeds | 49.21..50.69 %, σ 0.30 % | 49.21..50.68 %, σ 0.30 % | the same |
| clk_out duty, 60 seeds | 47.50..52.86 %, mean 50.70 %, σ 1.07 % | 47.64..52.07 %, mean 50.25 %, σ 0.99 % | by hand |
| clk_out, mean ± 3σ over 60 seeds | 47.49..53.90 % | 47.26..53.23 % | the same |
| clk_half duty, 60 seeds | σ 0.38 % | σ 0.38 % | the same |
| `half_skew` at tt / ss / ff | 0.62 / 0.59 / 0.64 ps | 0.69 / 0.63 / 0.69 ps | `half`, signoff sim |
| `half_pulse` at tt / ss / ff | 99.69 / 99.88 / 99.58 % | 99.70 / 99.88 / 99.59 % | the same |
| clkdly's clock pin at tt / ss / ff, charge per rising edge | 0.327 / 0.277 / 0.404 fC | 0.325 / 0.275 / 0.400 fC | ideal 5 GHz clock, 10 ps edges |
| ring's top at tt | 8.795 GHz | 8.795 GHz | `vco`, CI run of def5331 / signoff sim |
| first div23 and div2 from clk_out at tt | 19.06 GHz (116.7 %) | 20.76 GHz (136.1 %) | the same |
| `Nup`'s threshold 30 mV up / down, clk_out at ss | +0.91 / -0.74 % | +0.51 / -0.45 % | `make case-clkdly_fall_vt CORNER=ss` |
| the same at tt | +0.53 / -0.42 % | +0.35 / -0.30 % | `make case-clkdly_fall_vt CORNER=tt` |

The clock pin's input charge fell by under 1 %. The ring runs keep their 1.1 fF for the pins of div2
and clkdly (`benches/outstage.py`).

The divider figure rose because of the `vco` bench's bisection, not because the divider got faster.
The bench's third point is 19.61 GHz. With the old cell, that point failed on clk_half's first counted
period (three clk_out edges fell in it), while 19.60 and 20.76 GHz both passed. With the new cell the
point passes.

The case deck (`tests/cases/clkdly_fall_vt.sp`) clocks three copies of clk_out's path from clkbuf,
as the `half` bench does. One copy is left as drawn. The other two have `Nup`'s delvtrand set to -30
and +30 mV. delvtrand is BSIM-CMG's threshold shift and is taken off |vt| for either type, so a
positive value gives a stronger device. Before the fix, the same deck was run on bad243a's cell.

## What is not mended

The σ of clk_out's duty fell only from 1.07 to 0.99 % over 60 seeds. Over the bench's 20 seeds it
reads 1.03 and 1.10 %. A σ from 20 seeds is known only to about ± 16 %: clk_half's path was not
touched, yet its σ reads 0.30 % over 20 seeds and 0.38 % over 60.

The ratio was a small part of the spread. With the same 10 mV device-by-device shifts at ss, clkbuf
gives 0.54 % and halfbuf 0.47 %. Both halfbufs share their offsets, because a seed draws one offset
for each device line of a subcircuit. clkdly now gives 0.49 %, and 0.45 % of that comes from the
output inverter copied from div2: two fins into halfbuf's 8-fin input, 16 ps at ss. The ring's own
offsets come on top.

clk_half's 0.30 % does not compare like for like. Both of its edges come on rising clk edges, so
clkbuf's duty never reaches it, and at 2.5 GHz a picosecond of edge is half the share of the period.

The inverter's share follows tb's slow edge, not the inverter's size. Two by-hand trials at ss,
each changing div2 and clkdly together so that the skew stays matched, were not kept:

- Output inverters of 4 fins left clkdly's share at 0.50 % (`Nop` and `Non` at 0.30 and 0.32 %).
- The slave gate and tab's stack doubled, with the pull-up doubled with them, brought clkdly's share to
  0.37 %, moved the skew to 0.94 ps and added clocked fins on clk_local.

A 3σ clk_out duty within ± 3 % therefore rests mostly on clkbuf and halfbuf. Neither was changed here.

The rows are met: `duty` 47.97..52.52 % against 44..56 %, and `half_duty` 49.21..50.68 % against
47..53 %.
