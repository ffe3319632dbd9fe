# Ring: under mismatch at ff the slowest band rises above 3.0 GHz

**Seen.** The `vcomm` bench by hand at ff (`benches/measure.py vcomm --corner ff`; every transistor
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

**Fix, as built (DR-16 and DR-20 together).** The ring's mirrors are banks of separate
instances: the fixed leg 12 x (nfin=2, m=10), the fine leg's transconductor 8 x m=2, its diode 6 x 1 and
its copy 12 x m=4; the bias's pbias diode is a bank of 8 one-fin units at 2 uA a fin (the density the
consumers assume). No degeneration: the legs have ~0.12 V at ss, 0.45 V. With the flat bias the fixed
leg is 120 x I_REF and the bank ratio r = 1.097 (`bias-ctat-ring-span.md`). By hand
(build/ring/mm.py: every transistor of the leaf cells with its own 10 mV offset, seeds 1..20, each
seed's bias operating point, then the ring at code 15, vctrl 0.20 V, ff): greatest 2.651 GHz (seed 10),
least 2.013 GHz, sigma 6.7 % (was 19.9 %); matched 2.428 GHz. The `vcomm` bench itself was not rerun
here.
