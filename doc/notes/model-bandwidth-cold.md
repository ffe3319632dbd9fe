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
