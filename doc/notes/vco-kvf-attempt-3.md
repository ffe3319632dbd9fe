# vco: Kv/f against DR-3, attempt 3: a stiffer fine mirror for ss (met, not kept)

**Row.** `vco-kvf` (the project's own key): Kv/f 0.68..0.92 /V at both window edges, every band,
every corner (DR-3). Attempt 2 (`vco-kvf-attempt-2.md`, kept) meets it with 0.684..0.914 /V, the
least figure code 0 at 0.45 V at ss.

**Tried.** The idea that headroom at ss lowers the top edge there: the fine leg's diode and copy
(`Npd`, `Npm`) at twice the length, l=80n, with twice the fins (12 x nfin=4 and 20 x nfin=4 m=8, the
x13.3 ratio kept), so that the copy's current holds better as vring rises; `Rdeg` 12.3k -> 12.5k to
recentre. Everything else as attempt 2. The fixed leg was left alone: it mirrors the bias's pbias
diode (l=40n), and a longer fixed leg would move that ratio with corner and temperature, which the
range rows and DR-6/DR-20 are set on. Measured apart at ss (legs with the ring as a load), the fixed
leg's current falls by 28..38 uA/V of vctrl against the fine copy's 540..670 uA/V (attempt 2's leg,
0.20..0.45 V): the ring's supply node sits at 0.42..0.45 V, so both legs keep about 0.21..0.24 V,
not the 0.12..0.155 V of DR-16's amended case (an older, lvt ring).

Runs: `taskset -c 4,5 signoff sim signoff/ocaclk7.toml vco --corner {tt,ss,ff} --out build/k3-vco-<corner>`,
on 401efd4 with cells/vco.sp changed as above (not committed), 2026-12-22. Not run: `vcomm`,
`vco_ends`, `startup`, `model`, `pump`, `duty`, `loop`.

| Corner | Kv/f at 0.20 V | Kv/f at 0.45 V | range ends (GHz) | overlap / step / div headroom |
|---|---|---|---|---|
| tt, attempt 2 (401efd4) | 0.752..0.852 | 0.771..0.871 | 1.571..7.421 | 62.1 % / 9.55 % / 77.3 % |
| ss, attempt 2 | 0.733..0.854 | 0.684..0.783 | 1.109..5.581 | 53.2 % / 9.96 % / 53.7 % |
| ff, attempt 2 | 0.763..0.837 | 0.819..0.914 | 2.395..10.176 | 67.4 % / 9.09 % / 82.5 % |
| tt, attempt 3 | 0.750..0.835 | 0.767..0.868 | 1.571..7.414 | 61.6 % / 9.55 % / 77.3 % |
| ss, attempt 3 | 0.720..0.838 | **0.680**..0.784 | 1.109..5.573 | 52.5 % / 9.97 % / 72.3 % |
| ff, attempt 3 | 0.761..0.814 | 0.812..0.910 | 2.397..10.176 | 66.8 % / 9.11 % / 82.5 % |

**Why not kept.** It meets (0.6801..0.9095 /V, every vco row met), but the spread is the same as
attempt 2's (1.337 against 1.336): the top edge at ss rose by 0.5 % against the rest, and the
recentring took it back, leaving 0.02 % at the bottom instead of 0.6 %. The fine mirror's headroom
is not a term that matters any more, and four times the mirror's gate area on `dfine` would lower
that node's pole about four times (an estimate; not simulated) for nothing. Not kept; nor, in the
end, is attempt 2 (its note: the leg's noise and the ring's top at ss, doubled wire loads).

**What the three attempts show.** The target is reachable with this ring, with a margin of about
0.6 % at each end and no more from the fine leg: the ring's exponent n (f against its current, ring
fed by an ideal current; 0.62 / 0.68 / 0.71 at code 0 and 0.72 / 0.77 / 0.79 at code 15 at
ss / tt / ff) puts 1.12..1.16 of the window's 1.353 between the fastest and slowest bands at every
corner, and the transconductor's knee moves with temperature, so Kv/f falls across the window at ss
and rises at ff. Share of fixed and fine current does not pull the corners together (DC sweeps of
the legs, fixed leg 100..140 units, fine gain recentred: spread 1.327..1.340 against 1.335), and a
second transconductor of a higher threshold (lvt or rvt beside the slvt) widens it (1.48 and over),
since its knee moves further with temperature than the window allows. More margin needs the ring's
exponent to move less with the band (the share of device capacitance at code 0) or a knee that does
not move with temperature.
