# mmd count check: odd N read wrong from start-up pulses

**Seen.** First version of `tests/cases/mmd_count.sp` at tt, 5 GHz: N = 12, 14 read right, but
N = 13, 15, 17, 19 read 10.33, 12.33, 18.33, 20.33 clk periods per fb period. A node dump of the
N = 13 run (12 ns) showed cell 0's mo and fb pulsing every 13 clk periods from the third fb pulse
on; the first fb edges (0.13, 0.73, 1.73 ns) came from the cells' unset start state (no reset:
TSPC nodes start at 0 V under `uic`).

**Cause.** The deck averaged fb's 2nd..5th rising edges, which included start-up pulses. The
divider itself counted right.

**Fix.** The deck lets 1.5 N clk periods pass, then times three fb periods from the first fb edge
after that (`.meas ... td=`). The chain has no reset: after power-up it reaches its cycle within
about one N-cycle; the loop's counting logic must not read fb in the first two fb periods.
