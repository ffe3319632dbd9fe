# Loop bench: free passes at 4 ps stopped short and ran again

**Seen.** In the loop bench runs of commit ea851b9 (2026-12-23, `signoff sim ... loop`, one corner each,
build/base/build/sim-loop-*), three of the six free passes stopped short at their 4 ps largest step
("timestep too small") and were made again at 2 ps: at tt the second pass at 5.693 ns of 6, at ff the
first at 2.098 ns and the second at 5.086 ns. The stopped rungs cost 67 s at tt and 43 + 67 s at ff
before the 2 ps runs (89 s at tt, 80 and 99 s at ff), about a tenth of the bench. At ss the first pass
found no start from the core's own operating point (60 s) before the held start ran.

**Cause.** The free pass holds no reference edge, but its divider and buffer switch as sharply as in
run B, which has run at 2 ps since a 4 ps run stopped at tt (doc/notes/loop-core-op.md). A 2 ps run of
a pass costs about 1.2 to 1.3 times a 4 ps one, and half the 4 ps runs were lost.

**Fix.** The free passes run at 2 ps with 1 ps behind it, as run B does (`benches/loopruns.py`,
`FREE_STEPS`). The first pass, which gives only the ring's frequency, lasts 3.5 ns (12 periods after
the first nanosecond) and writes no state. Run B starts from the second pass's state 1 ns before its
second divided edge, where it started 0.5 ns after the first, so that its first reference edge comes
about 1 ns in, not 3.5 ns: about 2.5 ns less of the whole transistor core.
