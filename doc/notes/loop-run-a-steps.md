# Loop bench, run A: the settling run cost half an hour, and its steps are spent at the pump events

**Seen.** Run A (bias, pfd, cp and lpf on transistors, closed on the behavioural ring and divider)
took 22 minutes of CPU at tt for 600 ns at a 5 ps largest step in the first loop's sign-off run. With
the pump built of separate instances for DR-16 (cp 413 transistor lines where it had 120; the front
now 675 against 340), the same run would cost about twice that (DR-13).

**Cause.** Between pump events nothing in run A moves fast: the bias is static, the PFD idle, the
filter decays with R·Cs = 3.5 ns and the behavioural ring and divider are smooth. The 5 ps ceiling
set the step there all the same. At the events the truncation-error control, with `chgtol` at
1e-18 C (doc/notes/loop-chgtol.md), takes about 1 ps steps for the 170 ps of the pump's pulse and
the filter's first response, whatever the ceiling.

**Fix.** Run A's largest step is 20 ps, with 5, 2 and 1 ps behind it (benches/loopruns.py,
`SETTLE_STEPS`), and it lasts 450 ns (DR-17's floor). The run of 2026-12-22 at tt
(build/loop/loop-tt, run `settle`): 57 391 points, of which per reference cycle 25..51 steps of
20 ps in each quiet stretch, 231 steps of 1.8 ps in the 0.1..0.5 ns after the reference edge and 124
of 8 ps around the falling edges; 1 480 s of CPU for the whole bench up to run B, about 23 minutes
for run A alone. Its step response agrees with model/loop.py's (Icp 22 uA, R 8 kOhm, C1 22 pF,
C2 0.44 pF, Kv 4.663 GHz/V at the lock point) within 2.6 % of the step edge by edge, so the larger
ceiling does not bend the response: -99.4, -88.9, -75.9, -63.3, -52.0 ps from the step against the
model's -100.0, -88.8, -75.1, -61.9, -50.2 ps.

**Still open.** At 24 ms a step, the 500 steps a cycle are set by the front's 675 devices and by the
pump events, not by the ceiling: run A stays near 23 minutes a corner, over the 18 minutes that
DR-13's share gives the whole loop bench. What would move it: a front with fewer devices in run A
(the bias at its operating point, or the pump's banks), or a looser `chgtol` in run A alone, each
to be shown against this run's step response.
