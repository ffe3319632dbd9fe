# Ring runs: the ring was timed before its supply node settled

**Seen.** Every run of the ring alone (`benches/ring.py`, `ring_deck`: the `vco` bench's band table and
top, the `vcomm` seeds, the `model` bench's hold and lock points and temperature runs, the searches and
fits of the `loop` and `pump` benches, `model/supply.py`) let one period go after its start and timed
the next four. The periods still grew over the first five to ten, so the runs read the ring fast. Run
for 60 ns from the same start, band 0 at 0.20 V gave 152.9, 160.5, 163.8, 165.0 ps over the four timed
periods at tt and settled at 165.75 ps: the old band table read that point 3.2 % fast at tt, 2.9 % at
ss, and 0.1..1.5 % elsewhere, most at band 0 and the window's bottom. `benches/vco_ends.sp` and the
ISF run's free start in `model/noise.py` started the same way.

**Cause.** The start holds the ring's six nodes through the operating point at a snapshot of the
running cycle, scaled to 0.7 `vdd`, and leaves `vring` to the operating point, which puts it 28..35 mV
above its running level (tt: 475.5 mV against 440.1 mV). It falls on `Cdec` with a time constant of
0.22..0.35 ns, while the ring runs fast. The running level depends on the corner, `vctrl`, `pbias` and
hold, and by under 0.1 mV on the band (tt, 0.20 V: 440.1 mV at bands 0, 8 and 15). A slower second
settling remains: the bank's off units start with their switch nodes level with their ring nodes and
are pumped down over some 30 ns (`doc/notes/loop-run-b-bank-drift.md`), which speeds the ring up by
0.14 % at ss (125 °C) and by under 0.04 % at tt and ff.

**Fix.** Each ring run starts `vring` at its running level, with the snapshot and the bank's off
units scaled to it (`start_levels(..., vring=)`). The level comes from the runs already settled on
the same bench (same bias point, hold and supply, interpolated in `vctrl`); the first run of a bench
starts from the operating point as before. Every run prints its five timed rises and `vring`'s mean
over each timed period. A point whose four periods spread by more than 0.08 % of their mean
(`SETTLED`) is run again from the level its run measured (the last mean, carried on along the
geometric tail of the last three); a third run lets 2.5 ns go before it times, and a point still
spread then fails the bench. From the operating point the spread is 2.3..8.5 %; from the running
level 0.01..0.06 %. The third run is for a state slower than `vring`'s: at ss, `vcomm`'s seed 6
(fastest band, 0.45 V) started at its measured level still spread its periods by 0.13 %
(171.755..171.974 ps). No point of the tables took a third run. The `model` bench's
temperature runs go through the same `ring_pairs`. `benches/vco_ends.sp` cannot know the level of
its corner, so it times four periods from 2.5 ns on and prints no figure where they spread by more
than 0.08 %. The ISF free run starts at the level its bench's fit measured. The tables were made again
(`make tables`' commands, commit ba20b3e).

**Check.** One point a corner, band 0 at 0.20 V, run for 60 ns from the operating point's start and
timed over its last eight periods, against the new band table (`make ring-check`, that is
`python3 benches/ringcheck.py --corner C --table build/tables/vco-C/vco_table.csv --dir build/ringcheck-C`,
on commit 7670122 with the tables of ba20b3e, 2026-12-23):

| Corner | Table (GHz) | 60 ns run, last 8 periods (GHz) | Table against it | Periods 2 to 5 of the same run (old timing) |
|---|---:|---:|---:|---:|
| tt | 6.03256 | 6.03290 | -0.006 % | 6.22906 (+3.25 %) |
| ss | 4.68927 | 4.69821 | -0.190 % | 4.83216 (+2.85 %) |
| ff | 8.09850 | 8.09547 | +0.037 % | 8.35165 (+3.16 %) |

At ss the difference is the bank's drift (the same run read 4.69177 GHz at 3 ns, 4.69661 at 20 ns and
4.69822 at 59 ns); it sits just inside the 0.2 % that the check allows. Starting the off units at
their settled offsets, as the loop bench's run B does (`bank_offsets`), would take three 3 ns runs on
every bench that times the ring, and was not done.

**Supply pushing.** `make supply` (`model/supply.py --corners tt ss ff`, branch settle, commit
41e6c95 with the tables of ba20b3e, 2026-12-23) times the ring at N = 20's lock point with the supply
10 mV either side. The old runs read its pushing 1.3..1.8 times high:

| Corner | Band, vctrl (V) | Pushing (MHz/V) | Jitter per mV rms, loop closed (ps) | Before (MHz/V, ps) |
|---|---|---:|---:|---|
| tt | 4, 0.3366 | 1992 | 3.70 | 3063, 5.63 |
| ss | 0, 0.2657 | 2577 | 4.53 | 4572, 8.23 |
| ff | 8, 0.3075 | 1577 | 3.19 | 2113, 4.30 |

The datasheet's section on supply noise still gives the figures before.

**Cost.** Side by side on the same machine at tt (`python3 benches/measure.py vco`), the `vco` bench's
ring runs took 284 s of wall time against 259 s before (the whole bench 372 s of user time against
352 s): band 0 and the top are run twice, once from the operating point and once from the level,
and every later band once. The runs of the tables took 290 / 268 / 370 s of ring runs at tt / ss /
ff; at ff five of the sixteen bands stopped short at 4 ps on node `xvco.pbf` and ran again at 2 ps.
`vco_ends` at ss took 55 s of user time against 40 s, its fastest band's run now 5 ns long.
