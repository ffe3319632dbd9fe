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

**Then (DR-14, 2026-12-22).** Fix (2) is in: runs A and B start with the PFD's four flip-flop nodes
cleared by `.ic` (model/loopruns.py, `pfd_reset`, as `benches/pfd.sp`), and the lock test follows
DR-17 (run A corrects at least 75 % of the step; run B corrects, and moves the integrating
capacitor, at least half as much as run A over the same edges). Runs at ss and ff by hand: see the
loop bench's figures below.
