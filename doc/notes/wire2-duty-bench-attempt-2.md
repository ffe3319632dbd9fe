# doubled wire loads, attempt 2: the receivers' gates read at the start's own ring phase

**Seen.** `make wire2` on 1470c75: the `duty` bench at ss stopped on its start check. The seeds' short
start read 49.08 % on the matched netlist against 49.35 % settled, and the check allows 0.25 %. With
the stated loads the same check passed, but with a gap of 0.155 % that was already more than half of
the tolerance (50.021 against 50.176 %).

**Search.** The long matched run was made 96 periods long with every node of clkbuf, clkdly, div2 and
both halfbufs written, and so was the seeds' short start (by hand, `duty.run` on the matched netlist,
ss, doubled loads). Each node was compared at the instants where outp - outn rises through zero, and
the nodes that alternate with clk_half at the same phase of it. Four periods into the short run,
these nodes still differed from the long run's last 16 periods:

| Node | Short less settled, at start / 4th crossing | How it moves |
|---|---:|---|
| `xbuf.ga`, `xbuf.gb` | -3.7 / -1.8 mV, +1.2 / +1.5 mV | held, decays with Rf·Cc |
| `xdly.tk2` (keeper's off nmos leg) | +50 / +40 mV | about 8 % a period |
| `xdiv2.r1f2`, `r2f2` | -551 / -63 mV | slow, floating stack node |
| `xdiv2.r1k1`, `r2k1` | -19 / -15 mV | slow, floating stack node |

Every other node was within 5 mV by then, apart from the nodes on clk_out's edge (`dly_local`,
`xoutb.mid`, `clk`), which carry the duty error itself. The short run's duty rose from 48.94 % toward the settled
value over its six periods and stayed 0.2 % low at the end.

**Cause.** The gates started about 2.5 mV off, in opposite directions, so both receivers moved the duty
the same way. The bench read each coupling capacitor's settled voltage (ring phase less gate) at the
zero crossing of outp - outn. It then applied that voltage at the start, where the ring snapshot sits
24 mV of swing earlier (outp - outn at -0.07 vdd). The voltage across Cc is not constant over the
cycle, because the gate follows only part of the ring's move. The other part divides onto the gate's
own and wire capacitance. A fit of gate on ring over the long run's last periods gives 0.892 at ss
with doubled loads. The start was therefore off by 0.11 of 24 mV on each gate. With the stated loads
the same error was smaller and gave the 0.155 % gap. The fix below takes that gap to 0.031 %.

The slow nodes of the stage do not matter. Starting `xdly.tk2` and the four div2 stack nodes from
the long run as well moved the short start's duty by -0.005 % (with the new gates) and +0.007 %
(with the old ones).

**Fix.** `duty_bench` reads each capacitor's voltage at the instants where outp - outn rises through
its own value at the ring's start (`at_phase` in `benches/duty.py`), and extrapolates it over the run
as before (`settled`). At the start the ring's two outputs sit within 0.5 mV of the long run at
those instants, so the remaining error is about 0.05 mV on a gate. The seeds keep their own trip
levels plus the matched offset. The bench makes no more runs and no run is longer, and the 0.25 %
check is unchanged.

## Figures

Every figure is at ss over the bench's 20 seeds, from `signoff sim signoff/ocaclk7.toml duty --corner ss`
(with `-D wire=wire2` for the doubled loads). "Before" is 90b036c and "after" is 7b3dd91 on branch duty2.
The wire1 and wire2 runs after the fix ran at the same time, so their ngspice seconds include
contention.

| Figure | Stated loads, before | Stated loads, after | Doubled loads, after |
|---|---:|---:|---:|
| clk_out, matched, settled | 50.176 % | 50.176 % | 49.352 % |
| clk_out, matched, the seeds' short start | 50.021 % | 50.145 % | 49.317 % |
| their difference (at most 0.25 %) | 0.155 | 0.031 | 0.035 |
| clk_out, least / greatest of 20 seeds | 47.885 / 52.597 % | 48.061 / 52.717 % | 46.917 / 52.343 % |
| clk_out, σ of the seeds' means | 1.130 % | 1.128 % | 1.271 % |
| clk_half, least / greatest | 49.063 / 50.666 % | 49.073 / 50.662 % | 48.572 / 50.514 % |
| clk_half, σ | 0.306 % | 0.306 % | 0.394 % |
| ngspice seconds / wall minutes | 303 / 5.2 | 314 / 5.4 | 288 / 4.9 |

The matched short start of the doubled loads was also run by hand from the 96-period long run's
instants. It read 49.07 % from the old gates and 49.32 % from the gates at the start's phase, against
49.37 % settled over 96 periods.

With the doubled loads, clk_out's σ of 1.27 % puts its mean ± 3σ at 45.5..53.2 %. This is inside the
rows (44..56 %) but outside clkbuf's ± 3 % budget, as with the stated loads
(doc/notes/clkdly-ratioed-fall.md).

## The seeds

The seeds start at their own trip levels plus the matched offset, as before. To check that start, the
two extreme seeds were also run by hand for 64 periods from the operating point, on the same netlists
(`duty.run` with no gate held, the bench's vctrl). The table compares the mean of the three periods
that the bench reads.

| Seed, loads | Short start before | Short start after | 64-period run, settled |
|---|---:|---:|---:|
| 9, stated | 47.954 % | 48.100 % | 48.194 % |
| 11, stated | 52.563 % | 52.676 % | 52.571 % |
| 9, doubled | no figure | 46.978 % | 47.040 % |
| 11, doubled | no figure | 52.338 % | 52.242 % |

Before the fix both seeds read lower than after, by 0.15 and 0.11 %, about the matched gap. After it, the extreme seeds read 0.06 to
0.11 % outside their settled duty, so the worst-seed figures are pessimistic by about that much. With
these two seeds the error grows with the seed's distance from the matched duty, by 3 to 5 % of that
distance. The likely source is the seed's own ring. Its swing is 8 to 10 mV larger than the matched
ring's, and at the start's phase both its outputs sit 20 mV higher (doubled loads), so a matched offset
does not start that seed's capacitors where its own cycle has them.

One correction was tried and not kept. clkbuf alone was driven by the matched ring's settled period
(a repeated PWL source), the seed's receivers were settled in it, and the seed's gates were shifted
by the difference from the matched receivers. This took each seed's gate means to within 1 mV of its
long run, but it moved the short starts the wrong way (seed 11, doubled loads: 52.52 %, against
52.34 % before and 52.24 % settled), because it leaves out the seed's ring. Starting each seed from
its own long run would add about 30 s a seed (48 periods) to the 15 s it takes now, far over the
bench's budget. The residual is left as it is, on the pessimistic side of both rows.
