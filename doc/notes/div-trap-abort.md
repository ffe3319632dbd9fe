# div23 and mmd benches: trapezoidal integration aborts; no DC operating point

**Seen.** (1) With `.options method=trap`, the div23 scratch decks aborted with "Timestep too
small ... trouble with node xdut.p1a" (or `vmi#branch`, `vp#branch`): at ff, 5 GHz, 0.3..0.5 ns into
the run for a maximum step of 3..5 ps; at tt, 2 GHz, at 15.6 ns for a maximum step of 2 ps; at ss,
0.5 GHz, at 16.1 ns. The abort point did not move with rshunt (1e9, 1e10), reltol 1e-4, trtol 1,
chgtol/abstol, vntol, itl4 = 100, nor with the order of the PMOS stack or the wire capacitor on
p1a; it moved only with the maximum step. (2) Without `uic`, the operating point fails (gmin and
source stepping both fail): the TSPC dynamic nodes have no DC path.

**Cause.** Not found in the circuit: the same aborts at the same instants with three different
stage-1 stacks point to the integrator and the BSIM-CMG model on nodes held only by off devices;
the operating point has floating nodes by design.

**Fix.** The div23 bench and `tests/cases/mmd_count.sp` use `.options method=gear` and start with
`uic` from supplies ramped over 50 ps. Gear alone is not enough: with a 4 ps step it aborted the same
way at ff, 5 GHz (0.53 ns), and with a 2 ps step the mmd deck aborted at 15.6 ns (tt, N = 16..19).
The div23 bench therefore steps at most T/100 and 2 ps (runs of <= 9 ns), and the mmd deck at 1 ps
(runs up to 24 ns). A run that stops short of its end time is repeated once with a third of the step
and otherwise counts as a failure; the bench also counts co's edges before any `.meas`, so a cell
that fails to divide gives a failing figure, never a `.meas` that found nothing. The div23 bench
ran at tt, ss and ff through signoff with no abort.
