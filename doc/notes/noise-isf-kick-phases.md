# model bench: the ISF's kicks, spaced for 5 GHz, landed at one phase of a ring 1 % slower

**Seen.** `make wire2` on 59e3041 (2026-12-22, every wire load doubled): the `model` bench at tt
stopped in its jitter budget with "isf: too few crossings between kicks to tell the steps", so its
seven rows had no figure at tt with the doubled loads (ss and ff gave theirs; the stated loads, CI,
were not touched).

**Cause.** The ISF run places its 24 charge kicks (3 + 1/24) periods of 5 GHz apart, so that each
meets the ring 1/24 of a cycle later than the last. The search had put the ring at 4.952 GHz (band 3,
vctrl 0.284 V, within the bench's 3 % of 5 GHz), and against its own period the kicks stepped only
about 0.08/24 of a cycle each: read from that run's own waveform (`noise_isf.txt`), their phases lay
between 2.1/24 and 3.9/24 of the cycle, within half a radian. Over so short an arc the ISF's mean
and six harmonics cannot be told apart, and the crossing fit's matrix is short of rank. A made-up ring
with kicks spaced for a period 1.3 % shorter than its own fails the same way (tests/test_noise.py).

**Fix.** `ring_noise` (model/noise.py) keeps the kicks spaced for 5 GHz (so a run that passed gives
the same figures as before), and where the fit finds too few crossings to tell the steps runs the ISF
transient once more, as `noise_isf_own`, with the kicks spaced by the ring's own period measured
before the first kick. Any other failure, and a second one, still fails the bench.

**Later.** That retry is gone. Spaced by the period timed before the first kick, the kicks still
bunched, because the ring was still slowing. The kicks are now spaced by the ring's settled period and
must cover the cycle (doc/notes/noise-isf-coverage.md).
