# Ring: under mismatch at ff the slowest band rises above 3.0 GHz

**Seen.** The `vcomm` bench by hand at ff (`model/measure.py vcomm --corner ff`; every transistor
of the bias, ring and buffer with its own 10 mV-sigma offset, fixed seeds): seed 7 put the slowest
band at vctrl = 0.20 V at 3.267 GHz, against the row `range_low_mismatch` (≤ 3.0 GHz) and the
matched 2.67 GHz; the fastest band at 0.45 V moved from 10.33 to 10.94 GHz in the same seed. The
run stopped at seed 7 (the bench's own error pattern then took a gmin-stepping warning for a
failure; mended), so seeds 8..20 were not run by hand. At ss the same bench gave, over all 20
seeds, a fastest band no lower than 5.89 GHz (limit ≥ 5.0, matched 6.47 GHz), 1-sigma 4.9 %.

**In the sign-off run** (clean clone of commit fac3b12, signoff's netlist of the bench's three cells,
206 transistors each with its own offset, so other draws than by hand): at ff the slowest band reached
3.747 GHz (seeds 7, 17, 18 and 19 over 3.0 GHz; sigma 19.9 %, the fastest band's 14.1 %); at ss the
fastest band was no lower than 5.560 GHz (sigma 5.3 %), which meets its row.

**Cause (by reading the cells, not yet simulated apart).** The averaged banks hold the bias's own
current to 2 % sigma at ss (`doc/notes/bias-mismatch.md`), but the interface is one diode each way,
and the ring mirrors it with single instances: the fixed leg (`m=165` on one line, so one offset)
against the bias's one pbias diode, and the fine leg's slvt mirror pair. At -40 C these run near weak
inversion, where 10 mV moves a current ratio by tens of percent (the bias's note measured 7..16 %
for one such mirror pair). The bottom of the range is where a slow-corner-sized bank has the least
margin at the fast corner (2.67 GHz matched against 3.0).

**Fix (not done yet).** Average and degenerate the interface and the ring's mirrors (banks of
separate instances, as in the bias), and widen the bank's ratio so that the slowest band at ff sits
near 2.4 GHz matched, keeping the ≥ 20 % overlap. Until then the row stays open in `signoff/pending`
with this figure.
