# jitter: the bias filter's own resistor is the largest source at tt

**Seen.** The jitter budget (model/noise.py, an estimate) at 5 GHz, each corner from its own band
search, loop at Icp 22 uA, R 8 kOhm, C1 22 pF, C2 0.44 pF times the corner's rscale and cscale, on
the working tree's cells of 05:09 UTC (the ring with its fixed leg in 12 instances; runs
build/noise/fresh-tt and fresh-ss, by hand through a driver of jitter_budget): total 4.67 ps at tt
and 3.86 ps at ss. Source by source (tt / ss, ps): Rpb 3.55 / 2.26, ring 2.82 / 2.95, filter
resistor 0.90 / 0.89, bias cell 0.47 / 0.37, pump 0.40 / 0.43, reference 0.10 / 0.10, PFD and
divider (assumed floors) 0.03 each. The ss limit (5 ps) is met; the tt stretch (4 ps) and the
architecture's 3.1 ps sum are not. At ff (-40 C, no row there) the same cells give 6.27 ps, Rpb
5.52 ps, ring 2.76 ps (build/noise/fresh-ff). The ring before that rework (165-copy fixed leg, runs
build/noise/budget-tt-search, budget-ss, budget-ff) gave 4.77 / 3.88 / 6.55 ps, Rpb 3.88 / 2.50 /
5.98 ps.

**Cause.** Rpb (1.5 MOhm) has a thermal noise of sqrt(4kTR) = 157 nV/rtHz at 25 C, in series with
the fixed leg's gate. Below the Rpb-Cpb pole (about 100 kHz) the fixed leg's gm (several mS) turns it
into over 1 nA/rtHz into vring, tens of times the legs' own white noise (about 30 pA/rtHz); above
the pole the gate's noise falls as sqrt(4kT/Rpb) / (2 pi f Cpb). The loop's zero sits near 0.9 MHz,
so between the pole and the crossover (5..6 MHz) the loop suppresses this noise by only 20 dB a
decade, and the output carries about -84 dBc/Hz from 100 kHz to 2 MHz. DR-8 sized the RC to filter
the bias cell's noise; the resistor's own noise was left out of the budget. It is worst cold (ff,
-40 C: smaller Rpb and Cpb, larger gm).

**Fix (not made here: the ring and the bias cell are the ring helper's).** Above the pole the
resistor's noise at the gate goes as 1/(Cpb sqrt(Rpb)), and the bias cell's as 1/(Rpb Cpb). A
what-if with Cpb = 10 pF (a copy of the cells in build/noise/whatif-*, each run's ISF transient
reused, since pbf does not move in it) gives Rpb 0.37 / 0.23 ps and bias cell 0.05 / 0.04 ps,
totals 3.01 ps at tt and 3.12 ps at ss. The hold bypass (DR-15) keeps the cold start apart from the
longer time constant. Degenerating the fixed leg (lower gm/I) also helps, against its headroom at ss.

**The ring's own line** (2.82 / 2.95 ps, above the architecture's 2.5 ps) is set mostly by vring's
noise: the two legs' white noise at vring through dw/dI (about 2.4e13 rad/s/A), some 75 % of the
ring's 1/f^2 floor; the six ring nodes give the rest. The 1/f^3 corner is 0.27 MHz at tt and
0.21 MHz at ss (DR-12: <= 2 MHz, met). FoM 156.1 / 157.0 dBc/Hz (ring power 0.47 / 0.41 mW).
