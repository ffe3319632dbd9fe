# clkbuf: the mismatch run left half the devices without an offset

**Seen.** The first 20-seed mismatch run of clkbuf (benches/mismatch.py, sigma 10 mV, seeds 1..20,
the clkbuf bench at ss, 5 GHz, 0..0.45 V) gave a duty spread of 0.21 % (1 sigma). In the
netlists it wrote, each `delvtrand=` stood after the `$` comment that gave the device's reason,
on 8 of the 18 transistor lines. A test deck with `delvtrand=0.1` after a `$` comment gave the
same drain current as no offset at all (3.09 µA against 11.1 µA with the offset before the
comment): ngspice drops everything after `$`.

**Cause.** mismatch.py appends the offset at the end of each device line; a trailing comment
swallows it, with no warning.

**Fix.** The reasons now stand on the comment line above each device, so that every device line
ends in `l=..`. Rerun with all 18 devices offset: spread 0.56 % at ss (mean 49.71 %, seeds range
48.77..50.78 %), 0.49 % at ss with 0..vdd inputs, 0.48 % at tt, 0.45 % at ff. Any cell with
trailing `$` comments on its device lines is under-sampled in the same way.

**Fix at the cause, in the tool.** benches/mismatch.py now writes the offset before a trailing `$`
comment, so every transistor line of every cell gets its offset whatever its comments
(tests/test_measure.py holds the case); a count over cells/ after the change: every transistor
line of bias, clkbuf, cp, div23, pfd and vco offset, none after a comment.
