# model: bandwidth above 12 MHz with slow transistors at -40 C

**Seen.** The `model` bench had run only at the three sign-off corners, which pair ss with 125 C. At
ss, -40 C (R and C +20 %) it gave a greatest bandwidth of 14.72 MHz at 0.665 V and 14.82 MHz at
0.735 V (N = 15, bands 3 and 4, code 25, Icp 22.03 and 22.86 uA, Kv/f 1.100 and 1.065 /V), against the
specification's 12. The phase margin held (64.2 degrees least). Over the 20 mismatch seeds the
greatest was 14.47 and 16.41 MHz. The rows `bandwidth_high_cold` and `bandwidth_low_hot` now judge
these crossings. At ff, 125 C the least bandwidth is 4.80 MHz (met). Runs: `signoff sim
signoff/ocaclk7.toml model --corner ss --at temp=-40 --at vdd=0.665` (and 0.735) on the work tree of
4e52154 with the bench's fix below, 2026-12-25.

**Bench.** At ss, -40 C the bench first stopped at `cp_dc_nom`, the operating point of the matched pumps
and hold's pump that every mismatch seed starts from: Newton found a singular matrix at a pump's
stacked PMOS node (`xd1.nfs7`), and gmin and source stepping then lost `xbias.ng`. The deck started
from the bias's nodes alone, as before, fails the same way in 5:51 of ngspice time. The pumps' DC
decks now carry a shunt on every node, as the ring's sweep already did (1 GOhm). On the failing deck,
1 GOhm converges in 15 s but lowers Icp by 0.3 %, 10 GOhm converges in 14 s within 0.03 % of 100 GOhm,
and 1 TOhm fails. The pumps take 10 GOhm; the ring keeps its 1 GOhm.

**Cause.** The pump table (`model/icp_table.py`) set each code from the loop gain at tt, ss and ff at
their sign-off conditions, and a table indexed by N and band cannot tell a cold die from a hot one:
the bias holds the ring's speed over temperature, so ss at -40 C keeps the same band as ss at 125 C
or the next one. Both factors of the loop gain rise when cold. The pump's unit follows the bias's mostly CTAT current:
0.883 against 0.819 uA a code at 0.665 V and 0.916 against 0.864 uA at 0.735 V. The ring's Kv/f at the
lock point rises too: at N = 20, band 0, code 23, 1.086 /V at -40 C against 0.960 /V at 125 C, so Icp Kv
rises by 22 % and the bandwidth at the corner's R and C from 10.27 to 13.12 MHz. The table had aimed ss
at 10.2 to 10.5 MHz at 125 C, which left too little room for the cold end. The same runs at ss, 125 C
and 0.735 V and at tt, -40 C (11.52 MHz at 0.735 V, met) were made by `signoff sim ... model --corner ss`
and `--corner tt`, which run each process corner at its four temperature and supply ends.

**Fix.** A table of N and band can serve a hot and a cold die alike only if each entry is set for
every condition that keeps it. `model/icp_table.py` now takes the `model` bench's parameter files at
tt, ss and ff and at each one's -40 and 125 C with 0.665 and 0.735 V (`make tables`). For each N, a
condition gives its loop gain a code unit (Kv/f at N's lock point times its pump unit) to both bands
of its final pair. Every band between the least and the greatest that one process corner's conditions
give takes that corner's whole range of gains, since a die between the ends keeps a band between
theirs. Bands no corner keeps take their neighbours' ranges, interpolated. The code then centres the
bandwidth, over that range and R and C at +-20 %, between 4 and 12 MHz on a log scale (the plan's
7 MHz nominal), with at least 60 degrees of margin, in place of the old aim of 8 MHz at tt's R and C.
Taking only the bands each condition keeps left single-condition entries set at one gain (code 22 at
N = 15, band 5, beside 18 and 14), which a die at 25 C would reach at other gains; the spans by corner
gave a smooth table (ss 18 to 19, tt 15 to 16, ff 12 to 13) with 13.3 % from the nearer limit at worst,
4.61 to 10.59 MHz by the table's equations.

With the new table (`make tables` on 60f36c1, then `signoff sim ... model --corner tt`, `ss` and `ff`,
each at its nominal point and four ends, 15 runs, 2026-12-25) the bandwidth is 4.70 to 10.40 MHz over
every N, condition and crossed R and C, the phase margin at least 63.2 degrees, and the rows are met:
`bandwidth_high_cold` 10.40 MHz (ss, -40 C, 0.665 V), `bandwidth_low_hot` 4.80 MHz (ff, 125 C,
0.735 V), `bandwidth_low` 4.70 MHz (ss), `bandwidth_high` 9.91 MHz (ff). Under mismatch at the
sign-off corners 5.36 to 8.95 MHz (was 5.36 to 11.29). Lower codes at ss and tt cost jitter: 3.93 ps at
ss (was 3.58, limit 5) and 3.85 ps at tt (was 3.59, stretch 4). Cold lock is at most 2.99 us.

**Left.** The mismatch rows judge only the sign-off corners. At ss, -40 C, 0.735 V the greatest
bandwidth over the 20 seeds is 12.05 MHz (seed 16, N = 12), listed in `signoff/pending` as
`bandwidth-mm-cold`; at 0.665 V it is 11.51 MHz. The table's 13 % margin does not hold a mismatch
spread of the loop gain of about 15 % on top of the coldest end.
