# Ring runs: the ring was timed before it settled

**Seen.** Every run of the ring alone (`model/ring.py`, `ring_deck`: the `vco` bench's band table and
top, the `vcomm` seeds, the `model` bench's hold and lock points, the searches and fits of the `loop`
and `pump` benches) let one period go after its start and timed the next four. Run by hand for eleven
periods (decks of the CI run of b3849aa with their stop doubled, 2026-12-23), the periods still grow
over the first five to ten:

| Corner, band, vctrl | Periods after the start (ps) | Read against settled, periods 2..5 | Period 5 alone |
|---|---|---:|---:|
| tt, band 5, 0.20 V | 213.2, 240.6, 248.9, 251.0, 251.5, 251.6, 251.6 | +1.47 % | +0.07 % |
| tt, band 5, 0.45 V | 182.6, 192.1, 194.6, 195.3, 195.5, 195.6, 195.6 | +0.61 % | +0.04 % |
| tt, band 0, 0.20 V | 136.9, 152.9, 160.5, 163.8, 165.0, 165.5, 165.6, 165.7 | +3.2 % | +0.45 % |
| tt, band 0, 0.45 V | 119.7, 125.4, 127.8, 128.8, 129.2, 129.3, 129.4, 129.5 | +1.3 % | +0.22 % |
| ss, band 0, 0.20 V | 186.9, 199.7, 206.6, 210.0, 211.7, 212.5, 212.9, 213.1, 213.2 | +3.0 % | +0.69 % |
| ss, band 0, 0.45 V | 165.9, 168.7, 169.9, 170.5, 170.8, 170.9, 171.0 | +0.60 % | +0.14 % |
| ss, band 8, hold's level, hold high | 376.0, 394.9, 399.5, 400.5, 400.8, 400.8 | +0.47 % | +0.01 % |
| ff, band 15, 0.20 V | 353.8, 404.0, 405.9, 406.0, 406.0 | +0.13 % | +0.003 % |

**Cause.** The ring's supply node `vring` starts at the operating point's level and falls to its
running level over the first periods (tt, band 5, 0.20 V: 0.461 to 0.440 V within four), slowest in
the fast bands. The bank's off units are not the cause: started 62 to 65 mV below their ring nodes, near
their settled offset (doc/notes/loop-run-b-bank-drift.md), band 0 settled exactly as before. The
loop's free passes showed the same offset: at tt the core's ring ran 1.15 % slower than the fit at the
same vctrl.

**Effect.** The band table read the fast bands fast, most at the window's bottom, so the tuning
range, the overlap and Kv of the fast bands were read too: at ss, band 0's Kv over the window was read
about 10 % low, and the pump table (DR-18), which takes Kv from the same runs, set its code for those
bands about 10 % high. The rows kept their margins on the figures as read (range_high 5.88 GHz at ss
against 5.0, overlap 55.8 % against 20).

**Fix.** Every ring run lets four periods go and times the fifth (`model/ring.py`, `SKIP` and
`CYCLES`; `benches/vco_ends.sp` the same), so a run is as long as before. The last column above is what
remains, at most 0.7 % at ss, band 0, 0.20 V and under 0.1 % in the slow bands. The pump table, the
end stops and `fb_clk`'s period were made again from the new runs (`make tables`).
