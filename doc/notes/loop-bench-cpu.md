# Loop bench CPU: the 30 % cut that DR-44 asks for

**Seen.** DR-44 asks for a loop bench at least 30 % cheaper at every corner, won in its starts and
run lengths. In the clean-clone CI run of 1470c75 (2 pinned cores) it took 731 / 598 / 899 ngspice-seconds
at tt / ss / ff, and 586 at N = 12, ss. Its runs at tt:

| Run | Seconds | Fixed by |
|---|---:|---|
| run B, ten reference cycles on transistors, 2 ps largest step | 321 | the specification's ten cycles |
| run A, 465 ns, 20 ps largest step | 194 | DR-17: at least 450 ns |
| free passes (first from the held start, second likewise) | 125 | the start |
| ring search and fit, settled-ring reruns | 54 | DR-40 |
| front pre-runs, bank drift runs, operating points | 37 | the start |

**Cause.** Runs A and B alone are 515 of 731 s at tt, 423 of 598 at ss and 615 of 899 at ff (68 to
71 %). Neither can be shortened: run A's length is DR-17's, run B's cycles are the specification's,
and a 4 ps largest step in run B stopped at the reference pin (doc/notes/cpu-half-rate-output.md).
A 30 % cut would need every other run of the bench to cost nothing, so it is out of reach by starts
and lengths.

**Attempt 1, kept.** Runs A and B start from the front's locked pre-runs (DR-41). By `signoff sim` at tt
it saved 8 % (768 against 837 s), and none in the side-by-side CI runs, where the settled ring's reruns
(DR-40) came in at the same time.

**Attempt 2, kept.** The second free pass starts from the first's state at its end, front included,
so its operating point takes 0.4 s instead of 16 s at tt. It lasts only until the divided edge that the
first pass places past its own 2 ns of settling (3.2 ns at N = 20 in place of 6 ns, 5.9 ns at N = 12
in place of 7.3). Run B starts 1 ns before that edge.

**Attempt 3, kept.** Run B's front comes from one locked pre-run started from run A's locked front,
in place of two from the idle operating point.

**Result of 2 and 3** (`signoff sim signoff/ocaclk7.toml loop --corner C` and `loop12 --corner ss`,
branch cpu44, the four at once on 8 cores, 2026-12-24):

| Corner | Seconds, CI of 1470c75 | Seconds, attempts 2 and 3 | Free passes | run B's start error (ps) |
|---|---:|---:|---:|---:|
| tt | 731 | 699 | 125 to 95 | 3.17 to 0.44 |
| ss | 598 | 578 | 85 to 54 | 2.28 to 1.33 |
| ff | 899 | 814 | 139 to 98 | 0.22 to 0.60 |
| ss, N = 12 | 586 | 577 | 95 to 77 | 1.46 to 0.89 |

Every corner locked, with the same run A. In the side-by-side clean-clone CI runs on 2 pinned cores
each (2026-12-24), 70f3568 took 12.1 / 9.8 / 14.3 minutes at tt / ss / ff and 11.6 at N = 12, against
12.5 / 10.3 / 15.0 for 2539cfc beside it: 3 to 5 % less, where 30 % was asked. Those minutes include
the contention of the benches that signoff runs side by side on the 2 cores (run B at tt 348 s there
against 318 by `signoff sim`). The first free pass's operating point (36 s at tt and ff) is left. It needs dynamic gmin
stepping on the output stage's and divider's floating stack nodes. Holding the front at a locked state
through it made it slower and failed at tt (58 s).
