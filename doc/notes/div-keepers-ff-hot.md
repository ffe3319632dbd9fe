# div23 at ff, 125 °C: a precharged node leaks away at the search's slowest clock

**Seen.** The `mmd_slow` bench at ff, 125 °C, 0.665 V (band 15 at hold's level, 2.82 GHz into the
divider) read N = 15 as 11 clock periods in all four periods counted; N = 12..14 and 16..20 read right,
and at 0.735 V (3.03 GHz) every N read right. The same deck with N held at 15 for 40 ns read 11 at
125 °C and 15 at 25 °C. In the third cell, clocked by c2 (periods of 2.48 and 1.42 ns in turn at
N = 15, where every cell swallows), y1 was left high in a high phase with x1 low and sagged from
0.665 to 0.31 V before the phase ended; in the other high phases it stayed above 0.65 V. mb and ym
held within 0.03 V of their levels.

**Cause.** Stage 2 of the Q1 register holds y1 high on no device while ci is high and x1 is low, and
stage 3 holds q1 on no device while ci is low. At ff and 125 °C the off current of the 2-fin
evaluation stack discharges y1 within the long high phase, stage 3 then pulls q1 up, and the cell
skips its swallow: N = 15 becomes 8 + 2 + 1 = 11. This is DR-22's failure, met within the search's
own clocks rather than at a stopped clock.

**Fix.** Keepers in `cells/div23.sp`: a weak PMOS on each precharged node (y1 gated by q1, ym gated
by mb) and a weak inverter from co back to q1 (a latch with the co inverter), each one fin at
l = 80 nm, so the 2-fin stacks of the register override them. They add no gate to ci, so the clock's
load is unchanged. mb, driven by 1-fin devices, has no keeper. With the keepers the N = 15 deck at
125 °C reads 15 and y1 and ym stay above 0.63 V in every high phase.

The keepers cost speed. The div23 bench (ideal 15 ps-edge clock) at ss, -40 °C, 0.665 V, the slowest
crossing for the cell, gave 24.56 GHz without them, 16.69 GHz with 1-fin keepers at l = 40 nm and
19.53 GHz at l = 80 nm, against a budget of 8.28 GHz (1.2 times the ss ring's top); its power at
5 GHz rose from 6.5 / 5.3 µW to 8.3 / 6.4 µW (÷2 / ÷3). Clocked from clkbuf, the `vco` bench's
divider figures did not move with either length (10.96 / 15.59 / 22.01 GHz at ss / tt / ff, 72.3 /
77.3 / 77.3 % over the ring's top): there the buffer sets the limit. The `duty` bench at ss, with the
first div23 as clk_out's load, gave 48.67..51.73 % (48.71..51.73 % in the CI run of 954818c). The
`loop` and `model` benches were not run again with the keepers.
