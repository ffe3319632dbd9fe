# pfd: reset pulse too long, and out of 40..80 ps at ss

**Seen.** `benches/pfd.sp` (reset_ps, the overlap of up and dn with ref and fb in phase), run by hand
with the corner headers of `benches/corners.py`:

| starving device (`Nnc3`) | vb (divider ratio) | tt | ss | ff |
|---|---|---|---|---|
| nmos_lvt nfin=2 l=40n | 0.386 vdd (0.27 V) | 100 ps | 112 ps | ≈ 85 ps (a debug run to 1.2 ns) |
| nmos_lvt nfin=4 l=40n | 0.386 vdd | 69.5 ps | 84.1 ps | 55.2 ps |
| nmos_lvt nfin=16 l=40n | 0.329 vdd (0.23 V) | 56.7 ps | 69.4 ps | 47.5 ps |
| the same, with the final pass gates and master keeper | | 57.1 ps | 70.2 ps | 47.9 ps |
| nmos_lvt nfin=14 l=40n (final) | 0.329 vdd | 60.2 ps | 72.4 ps | 52.0 ps |

**Cause.** The first size was a guess from the device table (about 1 µA a fin at 0.27 V, l=40n); the
starved node also carries its switch, the restoring inverter and its wire, so the starved edge
took about 60 ps on its own. With 4 fins the total fell, but the starved share, the part that
does not follow the corners, fell with it, and the plain gates of the loop (NAND, inverters,
flip-flop reset, output stage) spread it 1.5:1 from ss to ff, past 80 ps at ss.

**Fix.** A lower bias (0.33 vdd, 0.23 V at tt) where the lvt current rises with temperature, so the
hot ss corner starves less and the cold ff corner more, with more fins to bring the width back
down. With 16 fins the nominal widths were 47.9..70.2 ps, but 20 mismatch seeds at ff (σ 10 mV on
every device, the short deck of the bench's first two cycles) went down to 38.0 ps: the cold
subthreshold starving device is the most sensitive (σ 5.5 ps at ff, 2.6 ps at ss). 14 fins
centre the seeds in the window: nominal 52.0 / 60.2 / 72.4 ps (ff / tt / ss, ss/ff 1.39:1), and
over seeds 1..20 39.8..66.7 ps at ff, 50.8..69.9 ps at tt, 65.8..77.8 ps at ss. One seed of sixty
(ff) sits 0.2 ps under 40 ps; the nominal corners are inside with 12 and 7.6 ps to spare.
