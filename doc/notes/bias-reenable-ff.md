# bias: integration fails when en rises again after a stop

**Seen.** A hand deck (2 µs supply ramp with en high, en low at 2.5 µs, high again at 3.0 µs, trap,
max step 2 ns): at tt and ff ngspice stopped with "Timestep too small ... trouble with node xdut.ng"
on the en edges (also with gear; with a 0.2 ns max step; with rshunt). ss passed. The sign-off bench
(en rising once from the operating point, 50 ps max step) passed at every corner.

**Cause.** While it starts, the core is a positive-feedback loop; with only device and 0.15 fF wire
capacitance on ng and pg its regenerative edge is faster than the integrator can follow.

**Fix.** 20 fF (×cscale) on ng and on pg: the same deck now passes at tt and ss, start-up from en
takes 4.8..8.7 ns (was 2.0..2.7 ns). At ff (−40 °C) the re-enable after 0.5 µs off still fails to
integrate. Open: a larger capacitor, or a slower en edge inside the cell, is the next try.
