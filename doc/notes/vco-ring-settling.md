# Ring runs: the ring is timed before it settles

**Seen.** Every run of the ring alone (`model/ring.py`, `ring_deck`: the `vco` bench's band table and
top, the `vcomm` seeds, the `model` bench's hold and lock points, the searches and fits of the `loop`
and `pump` benches) lets one period go after its start and times the next four. Run by hand for eleven
periods (decks of the CI run of b3849aa with their stop doubled, 2026-12-23), the periods still grow
over the first five to ten:

| Corner, band, vctrl | Periods after the start (ps) | Frequency the deck reads, against the settled one |
|---|---|---:|
| tt, band 5, 0.20 V | 213.2, 240.6, 248.9, 251.0, 251.5, 251.6, 251.6 | +1.47 % |
| tt, band 5, 0.45 V | 182.6, 192.1, 194.6, 195.3, 195.5, 195.6, 195.6 | +0.61 % |
| tt, band 0, 0.20 V | 136.9, 152.9, 160.5, 163.8, 165.0, 165.5, 165.6, 165.7 | +3.2 % |
| tt, band 0, 0.45 V | 119.7, 125.4, 127.8, 128.8, 129.2, 129.3, 129.4, 129.5 | +1.3 % |
| ss, band 0, 0.20 V | 186.9, 199.7, 206.6, 210.0, 211.7, 212.5, 212.9, 213.1, 213.2 | +3.0 % |
| ss, band 0, 0.45 V | 165.9, 168.7, 169.9, 170.5, 170.8, 170.9, 171.0 | +0.60 % |
| ss, band 8, hold's level, hold high | 376.0, 394.9, 399.5, 400.5, 400.8, 400.8 | +0.47 % |
| ff, band 15, 0.20 V | 353.8, 404.0, 405.9, 406.0, 406.0 | +0.13 % |

**Cause.** Two settlings after the start. The ring's supply node `vring` starts at the operating
point's level and falls to its running level within about four periods (tt, band 5, 0.20 V: 0.461
to 0.440 V). The bank's off units start with no charge (`start_levels`) and pump down over the first
periods and then over some 30 ns (doc/notes/loop-run-b-bank-drift.md), which is why band 0, with 15
off units, settles slowest. The loop's free passes show the same offset: at tt the core's ring ran
1.15 % slower than the fit at the same vctrl.

**Effect.** The band table reads the fast bands fast, most at the window's bottom, so the tuning
range, the overlap and Kv of the fast bands are read too: at ss, band 0's Kv over the window is read
about 10 % low, and the pump table (DR-18), which takes Kv from the same runs, sets its code for those
bands about 10 % high. The rows keep their margins on the figures as read (range_high 5.88 GHz at ss
against 5.0, overlap 55.8 % against 20), but the loop gain of the fast bands is then above the
model's by up to a tenth. With the settled ring and its tables (attempt 1 below) the model's bandwidth
stayed within its rows: 6.11..10.14, 6.24..10.67 and 5.97..10.25 MHz at tt, ss and ff.

**Not mended yet.** The ring runs need a start at the settled supply and bank levels, or more
periods let go (five leave under 0.3 % at ss, band 0), and then the tables are made again
(`make tables`), with the loop and model rows signed again. Listed in signoff/pending.

**Attempt 1, not kept on main.** Every ring run let four periods go and timed the fifth (the same run
length), `benches/vco_ends.sp` alike, and the pump table, end stops, `fb_clk` (974.0 ps) and the logic
bench's tt parameters were made again by `make tables`' commands (branch `ring-settling-fix`, commit
2ef6ab5). The band table moved by -0.1 to -2.8 % (most at band 0, 0.20 V), Kv/f became 0.70..1.10 /V
over corners and window edges, and at ss the search then keeps band 0 for 5 GHz (lock at 0.260 V, where
it kept band 1 at 0.350 V), with pump code 23. In the clean-clone CI run of b79791a (2026-12-23, 8
cores) the loop bench at ss stopped on run A's settling check: the phase error moved -2.20 ps over the
12 edges before the step (0.5 allowed). The cause was not looked into in the time left; main keeps the
old ring runs and tables.
