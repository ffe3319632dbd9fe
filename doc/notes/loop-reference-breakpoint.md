# Loop bench at ff: the settling run stopped on the reference's breakpoints

**Seen.** The `loop` bench's settling run (run A) at ff, with the reference made of two PULSE
sources (the phase step switched between them by a B-source): at a 5 ps largest step it stopped at
11.14 ns ("timestep too small", node `ref_in`); at 2 ps it stopped at 16.9875 ns with a step of
2.5e-24 s (trapezoidal: node `vhold#branch`; gear: the same instant). The swap-2 bring-up deck
(pulse reference, tt, 2 ps, before the `chgtol` fix) had stopped at the same 16.9875 ns.

**Cause.** 16.9875 ns is a corner of the reference PULSE (its delay 0.9875 ns plus four 4 ns
periods): ngspice steps to each source corner as a breakpoint, arrived a rounding error short of
it, and could not take the remaining step of 2.5e-24 s, far below its smallest allowed step. The
integration method does not matter; the breakpoint does.

**Fix.** The loop bench's reference is one B-source with no breakpoints: a 0..vdd square at
250 MHz, `vdd/2 (1 + tanh(56 sin(2 pi (fref (t - t0) - shift))))`, whose edges are 25 ps from 10 to
90 %, still behind the 50 Ohm source resistance; the 100 ps phase step changes `shift` in the middle
of a low half-period, where the wave is flat (benches/measure.py, `reference`). A run that still stops
short is made again with a smaller largest step (5, 2, 1 ps for the settling run; 2, 1 ps for the
transistor runs), and the last one's failure stands.

**Then.** With the breakpoint-free reference, the trapezoidal settling run at ff still stopped at a
5 ps step (36.96 ns, just before the tenth reference edge, node `ref_in`: the reference pin is
50 Ohm on about a femtofarad, a very stiff node that trapezoidal integration rings on). The same
deck with gear integration at 5 ps ran to its end and locked: mean phase error 1.58 ps, spread
0.30 ps over the last 40 cycles (19 min of CPU), while the trapezoidal 2 ps retry was still running
after 26 min. The settling run has no transistor oscillator (its ring is the behavioural phase
integrator), so it now runs gear at every corner; the transistor runs, with the real ring, stay
trapezoidal.
