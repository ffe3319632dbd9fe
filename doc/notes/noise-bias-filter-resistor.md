# jitter: the bias filter's own resistor is the largest source at tt

**Seen.** The jitter budget (model/noise.py, an estimate) at 5 GHz, each corner from its own band
search, loop at Icp 22 uA, R 8 kOhm, C1 22 pF, C2 0.44 pF times the corner's rscale and cscale (runs
build/noise/budget-tt and budget-ss): total 4.77 ps at tt and 3.88 ps at ss. Source by source
(tt / ss, ps): Rpb 3.88 / 2.50, ring 2.56 / 2.76, filter resistor 0.84 / 0.91, bias cell 0.51 / 0.41,
pump 0.38 / 0.43, reference 0.10 / 0.10, PFD and divider (assumed floors) 0.03 each. The ss limit
(5 ps) is met; the tt stretch (4 ps) and the architecture's 3.1 ps sum are not.

**Cause.** Rpb (1.5 MOhm) has a thermal noise of sqrt(4kTR) = 157 nV/rtHz at 25 C, in series with
the fixed leg's gate. Below the Rpb-Cpb pole (about 100 kHz) the fixed leg's gm (about 9 mS) turns it
into 1.4 nA/rtHz into vring, some 45 times the legs' own white noise (31 pA/rtHz); above the pole
the gate's noise falls as sqrt(4kT/Rpb) / (2 pi f Cpb). The loop's zero sits near 0.9 MHz, so
between the pole and the crossover (5..6 MHz) the loop suppresses this noise by only 20 dB a decade
and the output carries about -84 dBc/Hz from 100 kHz to 2 MHz. DR-8 sized the RC to filter the bias
cell's noise; the resistor's own noise was left out of the budget.

**Fix (not made here: the ring and the bias cell are the ring helper's).** Above the pole the
resistor's noise at the gate goes as 1/(Cpb sqrt(Rpb)), and the bias cell's goes as 1/(Rpb Cpb). A
what-if run with Cpb = 10 pF (a copy of the cells in build/noise/whatif-*, the ISF transient of the
runs above reused, since pbf does not move in it) gives Rpb 0.40 / 0.26 ps and bias cell 0.05 / 0.04 ps,
totals 2.74 ps at tt and 2.95 ps at ss. The hold bypass (DR-15) keeps the cold start independent of
the longer time constant. Degenerating the fixed leg (lower gm/I) also helps, against its headroom at ss.

**The ring's own line** (2.56 / 2.76 ps, above the architecture's 2.5 ps) is set by vring's noise
(the two legs' white noise at vring, 31 pA/rtHz, through dw/dI of 2.4e13 rad/s/A), about 75 % of
the ring's 1/f^2 floor; the six ring nodes give the rest. The 1/f^3 corner is 0.37 MHz at tt and
0.26 MHz at ss (DR-12: <= 2 MHz, met). FoM 156.2 / 156.9 dBc/Hz.
