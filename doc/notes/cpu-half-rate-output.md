# Sign-off CPU time with the half-rate output

**Seen.** The clean-clone CI run of b3849aa took 166.8 CPU-minutes on 4 pinned cores of this
machine, and the reference (677cc0c) beside it on the other 4 took 175.5: 95.0 %, where DR-13 allows
75 %. The day before, 954818c took 100.1 against 152.5 (65.6 %). Bench minutes a corner moved as follows (b3849aa against
954818c): `loop` 22.8 / 17.3 / 26.8 against 12.2 / 9.7 / 15.8 at tt / ss / ff, `vco` 8.5 / 7.6 / 10.5
against 4.7 / 4.2 / 5.3, `duty` 5.8 against 3.3, `model` 4.4 / 4.0 / 5.9 against 3.0 / 2.8 / 6.1. The
new `mmd_slow` bench took 3.6 and 3.8 minutes, the `half` bench 0.3..0.5 a corner and its fault as much
again.

**Cause.** The output stage (`div2`, `clkdly`, two `halfbuf`) adds about 110 transistors that switch on
every clock edge to every deck that carries it. In the whole-core runs of the loop bench (run B and the
free passes) it costs about 40 to 50 %, in the duty bench about 75 %, and it makes each of the `vco`
bench's divider runs longer, while the better start of those runs (inputs from mid-edge) lets the divider
pass at more of the search's points, each of which then runs the divide-by-3 case too. Part of the loop bench's growth is
run A's longer lead-in (530 ns against 450 ns) and the bank's drift runs (DR-21). The machine itself
was also slower than the day before: a copy of ea851b9 ran the loop bench at tt in 16.2 minutes
against 12.2 in the CI run of 954818c.

**Attempt 1, kept.** The runs that time the ring alone on an ideal supply load `clkbuf` with the
stage's clock pins as one capacitor (1.1 fF, `outstage.ring_load`): nothing past `clkbuf`'s receivers
reaches the ring there, and with the whole stage the ring's frequency moved by under 1e-5. The `vco`
bench at tt went from 12.8 to 8.5 minutes and the `model` bench at tt from 8.6 to 4.4.

**Attempt 2, kept.** The `flow` bench runs on one core unless NUM_CORES says otherwise: 6.4
CPU-minutes by `signoff sim` against 7.8 on two cores, with the same slack and no violation. The
flow runs twice in a sign-off (its bench and its fault).

**Attempt 3, not kept.** `clkbuf`'s last stage sized for `clk_local` cut the time points by 4..10 %
but not the CPU time (`doc/notes/clkbuf-last-stage-resize.md`).

**Attempt 4, not kept.** The loop bench's whole-core runs at `chgtol=1e-17` cost about half
(doc/notes/loop-core-chgtol.md), but in the clean-clone CI run of 153fbfe the second free pass at ff
then found no start, so they are back at 1e-18. The free passes now start with the divider held,
the start that served every corner in the CI run of b3849aa (28 to 35 s a corner saved).

**Attempt 5, kept.** The `vco` bench's divider runs take gear at 1e-16 with 1e-18 behind
(doc/notes/vco-div-chgtol.md): 79 s at tt against 222, the same headroom.

**Attempt 6, kept.** A ring run that stops short is made again at the next step at the same length, not
twice as long (the CI run of b3849aa spent 241 s in such reruns).

**Attempt 7, kept.** The flow places two free sites beside every cell, which halves its pin access:
4.7 and 5.2 CPU-minutes against 5.6 and 6.8 in interleaved runs (doc/notes/flow-router-cpu.md).

**Attempt 8, kept.** The whole-core runs at `chgtol=1e-17` again, with the bias held at its own
operating point through the core's: attempt 4's failure at ff was the bias's operating point, not the
tolerance (doc/notes/loop-core-chgtol.md). The loop bench took 670 / 563 / 793 s at tt / ss / ff by
`signoff sim`, against 22.8 / 17.3 / 26.8 minutes in the CI run of b3849aa.

**Attempt 9, not kept.** Run A of the loop bench at `chgtol=1e-17` (`SETTLE_OPTIONS`), tried by
`signoff sim` at tt, ss and ff on a copy of bd5136a (2026-12-23, the three corners at once): at ss it
took 144 s against 182 with the same static error within 0.1 ps, but at tt and ff its 20 ps rung
stopped at 2.99 ns ("timestep too small") and the 5 ps rung took 321 and 344 s, against 222 and 254
at 1e-18.

**Not kept.** The KLU solver (a tenth off the core's runs, but the `mmd_slow` deck found no operating
point with it at ff, 125 C), run B at a 4 ps largest step (stopped at the reference pin), a 20 ps step
for `mmd_slow` (13 % off one run), a `.nodeset` for the mismatch seeds' bias points (only the slow
seeds gained) and a looser tolerance for the ring's own runs (9 % off, the frequency 2e-4 lower).

**Open.** The clean-clone CI run of def5331 (attempts 1, 2 and 5 to 8 in it) took 127.3 CPU-minutes
against 156.4 for the reference beside it: 81.4 %, where DR-13 allows 75 % (README, "Run times";
`signoff/pending`). About 10 CPU-minutes more must go. What is left to try: the `vco` bench's sixteen
band runs a corner, the divider headroom's bisection with fewer steps (a coarser figure for a stretch row), and `mmd_slow`
over two counted periods at each N instead of three.

**Attempt 10, kept for its figures, not for CPU.** The loop bench starts in lock (DR-41,
`doc/notes/loop-start-locked.md`): run A steps after 14 edges instead of 30 and run B's front starts from
a locked pre-run. By `signoff sim` at tt it took 768 CPU-seconds against 837 (8 %). In the side-by-side
clean-clone runs of 1470c75 and 2539cfc (2026-12-24, 2 pinned cores each, README "Run times") its ngspice
time was 12.2 / 9.9 / 14.9 minutes at tt / ss / ff against 11.8 / 9.8 / 14.3: the pre-runs take what the
shorter lead-in saves. Run A's 409 ns after the step and run B's ten cycles are about 72 % of the bench,
and neither can shrink without losing the step agreement or the lock test.

**Where the run stands (2026-12-24).** 1470c75 took 129.9 CPU-minutes against 130.6 for 677cc0c beside it
(99.5 %); 2539cfc beside both took 104.3 (79.9 %). The rise of 25.6 CPU-minutes is the work of DR-40 to
DR-45: the `loop12` bench at ss (9.8 minutes), the settled ring's second runs in `vcomm` (+4.2), `vco`
(+1.8), `pump` (+0.7) and `model` (+0.8), the `half` bench's decision-instant search and its run at ss,
0.735 V, −40 °C (+1.8), and the faults (+69 s). What is left to try: a ring run that starts at the
running level from the first point instead of measuring it on a first run from the operating point, one
locked pre-run instead of two, and the `vcomm` seeds from the matched ring's level.


**Attempt 11, kept.** The loop bench's second free pass starts from the first's state and lasts only to
the divided edge it needs, and run B's front comes from one pre-run started from run A's locked front
(doc/notes/loop-bench-cpu.md). Side by side on 2 pinned cores each (2026-12-24), the clean-clone CI run
of 70f3568 took 142.6 CPU-minutes against 148.2 for 677cc0c (96.2 %) and 114.4 for 2539cfc. The machine
ran slower that day (2539cfc 114.4 against 104.3 the day before), and the share moved from 99.5 to 96.2 %.
