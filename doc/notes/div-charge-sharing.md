# div23: divide-by-3 lost at low clock rates (stage-1 charge sharing)

**Seen.** First cut of `cells/div23.sp`, scratch sweep (one cell driven by an ideal 15 ps-edge clock,
co loading a second cell, p = 1, mi = 1), tt: divided by 3 at 5..33 GHz but by 2 at 2 GHz; ss: by 2
at 0.5 GHz. Node dump at tt, 2 GHz: after the edge that sets M, the M register's stage-1 output `xm`
rose from 0 to 0.22 V during the clock-high phase, `ym` then discharged slowly through the half
period and `mb` returned high before the next edge, so S (= p & M) was gone when the swallow was
due. In the same dump the floating Q1 output sat at 0.20 V instead of 0 while the clock was low.

**Cause.** (1) Stage 1 of both TSPC registers had the clocked PMOS at the supply end of its pull-up
stack. When an input PMOS turned on during the clock-high phase (Q1 falling right after the edge),
the stack node above it, left at vdd, shared its charge with the stage-1 output. A slow clock gives
that partial level a whole half period to discharge stage 2. (2) Stage 1 was driven from the
stage-3 output Q1, which floats while the clock is low; the 0.7 V swing of stage 1's own output
coupled into it through the gate-drain capacitance of the 4 fins it drives.

**Fix.** The clocked PMOS sits next to the stage-1 output in every register (no stack node can reach
the output while the clock is high), and both stage-1 gates take a static copy of Q1 (`q1s`, an
inverter after `co`), so the floating node only drives the `co` inverter. After the fix the cell
divides right by 2 and by 3 from 0.2 GHz (ss) and 0.5 GHz (tt, ff) up to the bench's fmax.
The retiming flip-flops in `cells/mmd.sp` follow the same two rules.
