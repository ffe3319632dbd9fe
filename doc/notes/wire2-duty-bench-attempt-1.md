# doubled wire loads, attempt 1: the duty bench's matched run made longer (32 -> 48 periods)

**Seen.** `make wire2` on dd1443c (2026-12-22): the `duty` bench at ss stopped with no figure: its own
check of the seeds' short start read 49.80 % on the matched netlist against 50.09 % settled, over the
0.25 % it allows. The block's duty was not what failed: the check holds the seeds' short runs to the
matched netlist's settled duty, which the bench takes from a 32-period run of ring, buffer and first
divider and the exponential settling that Aitken's extrapolation adds to it (`settled` in
`benches/duty.py`).

**Cause.** With every wire load doubled the buffer's coupling settles more slowly, and 32 periods
leave the extrapolation short of the settled duty and of the coupling capacitors' settled voltages
from which the seeds start.

**Tried.** The matched run 48 periods long (`LONG_PERIODS`), nothing else changed; `signoff sim
signoff/ocaclk7.toml duty --corner ss`, by hand on a clone of e89fc33, with and without `-D wire=wire2`:

| Figure at ss | 32 periods, stated | 48 periods, stated | 32 periods, doubled | 48 periods, doubled |
|---|---:|---:|---:|---:|
| matched, settled | 50.166 % | 50.136 % | 50.09 % | 50.027 % |
| matched, the seeds' short start | 50.002 % | 50.003 % | 49.80 % | 49.794 % |
| their difference (at most 0.25 %) | 0.164 | 0.133 | 0.29 | 0.233 |
| duty, least / greatest of 20 seeds | 48.709 / 51.728 % | 48.709 / 51.728 % | no figure | 48.428 / 51.732 % |

Kept: the stated figures do not move and the doubled run gives its figure, inside the check with 0.017 %
to spare; about 6 s more a run (the matched run 12 -> 18 s). The next `make wire2` judges it.
