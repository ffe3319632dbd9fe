# Loop bench at ss and ff: run B does not start in lock

**Seen.** Run B at ff, by hand from the same settling run that the sign-off run makes at ff (gear,
5 ps; mean phase error 1.58 ps, vctrl 0.3367 V): the free-running passes moved vctrl to 0.3449 V
(the ring in the core 1.3 % slower than the fit at ff) and found the divided edges at 0.817, 4.825,
8.825 ns, 4000.0 ps apart. In the ten-cycle pass that followed, with the pump on, the first divided
period was 3907 ps: the phase error (fb minus ref) went -18.6, -111.3, -116.1, -102.5 ps over the
four edges before the step, -87.3 ps after it, and -47.7 ps at the end. The divider counted 20
clocks in every period; the integrating capacitor went down 1.1 mV after the step. At tt the same
errors before the step stayed within 8 ps of run A's mean.

**Then, in the sign-off run** (the clean-clone `signoff run` of commit fac3b12): at ss run B took
the start with the divider held (`doc/notes/loop-core-op.md`); the errors before the step, less run
A's mean, were 30.5, 162.6, 202.1, 199.8 ps, and after the step 79.9 ps falling to 8.5 ps, so the
integrating capacitor went up 0.58 mV and the sign test failed. At tt they were 0.0, 8.4, 7.7, 6.2 ps,
then -95.0 ps after the step and -28.8 ps at the end: tt starts in lock and locks.

**Cause (read from the first period's jump at both corners; not yet shown by a run with the PFD
reset).** The free passes run with the pump off, the ten-cycle pass with it on; the PFD's static
flip-flops come out of the core's operating point in whatever state Newton left them, and at ff one
output was set, so the pump acted before the first reference edge and pulled the ring off the phase
the free pass had found. The bench printed `locked = 1` all the same, since it judged only the count
and the sign.

**Fix.** (1) The bench now also judges the start: every edge before the step within 20 ps of run A's
mean (`tran_start_err_ps`), as the specification's "started in lock" asks; at ss and ff this fails, so the
row `lock` is open there (`signoff/pending`). (2) To do: start the core with the PFD's flip-flops
reset, by an `.ic` on their four nodes as the PFD's own bench does (`benches/pfd.sp`).

**Then (DR-14, 2026-12-22).** Runs A and B start with the PFD's four slave nodes cleared by `.ic`
(as `benches/pfd.sp`), and the lock test follows DR-17 (run A takes back at least 75 % of the step;
run B takes back, and moves the integrating capacitor, at least half as much as run A over the same
edges). At ss (build/loop/runs/loop-ss, cells of commit 37661d2) run A locked (spread 2.20 ps,
correction 101.6 %, step_err_pct 2.49), but run B still started 166 ps off: vctrl fell from 274.0 mV
at t = 0 to 237.9 mV at 1 ns, about 14 uA out of C2 before the first reference edge at 1.48 ns, and
came back over the next cycles (errors 24.9, 130.9, 169.4, 174.6 ps before the step). The free pass,
with the pump off, held vctrl flat at 278.3 mV.

**Cause.** Clearing the slaves is not enough in the core. The core's held start leaves the
divider's output high, so the fb side's clock is high at t = 0; its master, left by the operating
point in the armed state, sets the slave as soon as the `.ic` lets go, and `dn` runs until the first
reference edge resets both. In benches/pfd.sp and in run A both inputs start low, so the masters
never matter there.

**Fix.** The masters are cleared too (`rm`, `fm` low, `rmb`, `fmb` high; benches/loopruns.py,
`PFD_CLEAR`): a cleared master arms only while its input is low, so the first flip-flop to set is the
one a real rising edge sets. Run B at ss made again with it on the same run A (build/loop/runs/loop-ss-b2,
run `transistor_held`): errors before the step within 3.2 ps of run A's mean, 20 clocks in every
divided period, the step taken back by 38.7 ps over its six edges against run A's 49.7 ps over the
same edges, the integrating capacitor down 0.354 mV against run A's 0.310 mV: locked = 1.
