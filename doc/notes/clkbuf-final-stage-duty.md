# clkbuf: an even final stage lost 1 % of duty at ss

**Seen.** The first cut of `cells/clkbuf.sp` ended in a 32/32-fin inverter (P:N 1:1) into the
23 fF load. The clkbuf bench (5 GHz, 0..0.45 V, then measured after 10 periods) gave duty
49.66 % tt, 48.96 % ss, 50.13 % ff. Measuring the duty at each internal node of the same deck
showed the last stage alone moving it: za 50.14 % to out 48.96 % at ss, -0.33 % at tt, +0.36 % at
ff.

**Cause.** At ss and 125 °C the PMOS is the weaker pull of the pair, and the stage ran at a
fan-out of about 8 (27 fF with cscale 1.2 on 3.2 fF of gate), so out rose slower than it fell
and the crossing at vdd/2 came late on every rising edge.

**Fix.** A larger, skewed final stage: 40 fins N, 42 fins P (P:N 1.05), fan-out about 6. The
settled bench (40 periods) then gives 50.28 % tt, 49.95 % ss, 50.45 % ff; power rose from 86 to
90 µW at tt. A P:N of 1.10 (44 fins) over-corrected to 50.46 / 50.25 / 50.56 %; 1.00 (40) gave
50.09 / 49.63 / 50.33 %.
