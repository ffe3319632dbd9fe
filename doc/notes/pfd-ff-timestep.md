# pfd: bench aborts at ff ("timestep too small", node ref)

**Seen.** `benches/pfd.sp` at ff (ff, 0.735 V, -40 °C) with `.tran 1p 52n 0 4p` and `method=trap`
stopped with `Timestep too small ... trouble with node "ref"`, on a ref edge (first at 1.139 ns,
later runs at 19..33 ns); tt and ss ran. ngspice still exits with its log showing "run
simulation(s) aborted". Tried and not enough over the whole run: damped trapezoidal (`xmu` 0.45
and 0.3), `gmin=1e-15`, `vntol=1e-7`, `chgtol=1e-16`, `itl4=100`, gear (aborted at 1.11 ns), a
5 fF load on ref, an ideal (0.01 Ω) source.

**Cause.** Not the circuit: the waveforms up to the abort are clean (up, dn and the reset finish,
no oscillation), and the same deck runs to the end with a smaller step. With a 4 ps ceiling the
solver takes large steps across the 25 ps input edges into the cold, steep receiver and then
cannot recover a converged point.

**Fix.** A step ceiling of 2 ps (`.tran 1p 32n 0 2p`): all three corners run to the end; at ff the
figures agree with a 1 ps ceiling within 0.1 ps (reset 55.16 vs 55.05 ps, on the 4-fin size).
The deck also starts both flip-flops cleared with `.ic`, since the DC solution otherwise sits on
the latches' balance point with the reset half on.
