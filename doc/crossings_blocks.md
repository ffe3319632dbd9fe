# Block crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow (0.7 V ± 5 %, -40..125 °C, R and C ± 20 %) and that the sign-off corners (tt; ss at 125 °C,
0.665 V, R/C ×1.2; ff at -40 °C, 0.735 V, R/C ×0.8) leave out: slow and cold at both supply ends,
fast and hot at the low supply, and passives crossed against transistors (ss transistors at the ss
corner's temperature and supply with rscale = cscale = 0.8; ff transistors at the ff corner's with
1.2). Budgets are the block table's (`../shared/architecture.md`, "Blocks, ports and budgets");
the ring's highest frequency at a crossing is the corner's figure from the `vco` bench (6.9 GHz at
ss, 12.3 GHz at ff, the README's sign-off run), not measured at the crossing itself.

How each run was made. `signoff sim signoff/ocaclk7.toml BENCH --corner C --at temp=T --at vdd=V
-j 1 --out build/cross/NAME`, one at a time; each run's `run.sp` and `run.log` show the moved values
(`.temp`, `.param vdd`, "Doing analysis at TEMP = ..."), checked for every run below. For the
crossed passives `signoff sim` refuses `--at rscale=...` on the pfd, div23 and clkbuf decks ("the
deck of bench pfd never uses {rscale}, which this row or its corners set"): their decks never name
{rscale}, though `cells/clkbuf.sp` (Rf) and the pfd cell of 7d7fc6a (its bias divider) do; div23
and the mended pfd have no resistor, so `--at cscale` alone would have served them. All crossed
runs of these three blocks were made by hand, one way: `build/cross/hand.py` writes `benches/corners.py`'s
header of the corner with rscale and cscale changed, puts the cells after it and the deck's body
after them, as `signoff sim` does, and runs ngspice once (checked: the hand run of pfd at ss,
-40 °C, 0.665 V gives the same 156.17 ps as `signoff sim`). The ring-top runs of clkbuf move the
deck's `fclk` the same way (`--at fclk=...`, or the deck with `fclk` changed for the hand runs).
The mmd count ran as the Makefile's `case-mmd_count` target does, by hand, with the crossing's
temperature and supply in the header (the target takes only a corner). Runs of 2026-12-22, on the
cells of commit 7d7fc6a, the mended pfd of commit 3eec603, and cp as committed at c07a79e.

## Results

One line per block and crossing; "skew" is ref→up minus fb→dn; every figure comes from the run
named on its line (out folders under `build/cross/`, not committed).

| Block | Crossing | Figures | Budget | Met | Run (bench, corner, --at, out folder, date) |
|---|---|---|---|---|---|
| pfd (cell of 7d7fc6a) | ss, -40 °C, 0.665 V, R/C ×1.2 | reset 156.2 ps; ref→up − fb→dn -0.004 ps; 3.85 µW | reset 40..80 ps; skew ≤ 5 ps | **not met** (reset) | `signoff sim` pfd, --corner ss --at temp=-40 --at vdd=0.665; `build/cross/pfd-ss-m40-0665`, 2026-12-22 |
| pfd (cell of 7d7fc6a) | ss, -40 °C, 0.735 V, R/C ×1.2 | reset 92.4 ps; ref→up − fb→dn -0.006 ps; 4.78 µW | reset 40..80 ps; skew ≤ 5 ps | **not met** (reset) | `signoff sim` pfd, --corner ss --at temp=-40 --at vdd=0.735; `build/cross/pfd-ss-m40-0735`, 2026-12-22 |
| pfd (cell of 7d7fc6a) | ff, 125 °C, 0.665 V, R/C ×0.8 | reset 44.1 ps; ref→up − fb→dn -0.019 ps; 4.94 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ff --at temp=125 --at vdd=0.665; `build/cross/pfd-ff-125-0665`, 2026-12-22 |
| pfd (cell of 7d7fc6a) | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed) | reset 62.2 ps; ref→up − fb→dn 0.006 ps; 4.45 µW | reset 40..80 ps; skew ≤ 5 ps | met | by hand (`build/cross/hand.py`): pfd deck, ss header, rscale=cscale=0.8; `build/cross/pfd-ss-rc08`, 2026-12-22 |
| pfd (cell of 7d7fc6a) | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed) | reset 58.7 ps; ref→up − fb→dn -0.020 ps; 5.22 µW | reset 40..80 ps; skew ≤ 5 ps | met | by hand (`build/cross/hand.py`): pfd deck, ff header, rscale=cscale=1.2; `build/cross/pfd-ff-rc12`, 2026-12-22 |
| pfd (mended, 3eec603) | tt, 25 °C, 0.70 V (sign-off corner) | reset 55.3 ps; skew -0.011 ps; 3.37 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner tt; `build/cross/pfdfix-tt`, 2026-12-22 |
| pfd (mended, 3eec603) | ss, 125 °C, 0.665 V, ×1.2 (sign-off corner) | reset 76.6 ps; skew -0.003 ps; 3.17 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ss; `build/cross/pfdfix-ss`, 2026-12-22 |
| pfd (mended, 3eec603) | ff, -40 °C, 0.735 V, ×0.8 (sign-off corner) | reset 42.2 ps; skew -0.018 ps; 3.89 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ff; `build/cross/pfdfix-ff`, 2026-12-22 |
| pfd (mended, 3eec603) | ss, -40 °C, 0.665 V, R/C ×1.2 | reset 66.0 ps; skew -0.004 ps; 2.88 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ss --at temp=-40 --at vdd=0.665; `build/cross/pfdfix-ss-m40-0665`, 2026-12-22 |
| pfd (mended, 3eec603) | ss, -40 °C, 0.735 V, R/C ×1.2 | reset 59.3 ps; skew -0.006 ps; 3.61 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ss --at temp=-40 --at vdd=0.735; `build/cross/pfdfix-ss-m40-0735`, 2026-12-22 |
| pfd (mended, 3eec603) | ff, 125 °C, 0.665 V, R/C ×0.8 | reset 52.8 ps; skew -0.019 ps; 3.51 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ff --at temp=125 --at vdd=0.665; `build/cross/pfdfix-ff-125-0665`, 2026-12-22 |
| pfd (mended, 3eec603) | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed) | reset 68.7 ps; skew 0.006 ps; 2.98 µW | reset 40..80 ps; skew ≤ 5 ps | met | by hand (`build/cross/hand.py`): pfd deck, ss header, rscale=cscale=0.8; `build/cross/pfdfix-ss-rc08`, 2026-12-22 |
| pfd (mended, 3eec603) | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed) | reset 45.8 ps; skew -0.020 ps; 4.10 µW | reset 40..80 ps; skew ≤ 5 ps | met | by hand (`build/cross/hand.py`): pfd deck, ff header, rscale=cscale=1.2; `build/cross/pfdfix-ff-rc12`, 2026-12-22 |
| pfd (mended, 3eec603) | ff, 125 °C, 0.735 V, ×0.8 (beyond the brief) | reset 48.9 ps; skew -0.021 ps; 4.42 µW | reset 40..80 ps; skew ≤ 5 ps | met | `signoff sim` pfd, --corner ff --at temp=125 --at vdd=0.735; `build/cross/pfdfix-ff-125-0735`, 2026-12-22 |
| div23 | ss, -40 °C, 0.665 V, R/C ×1.2 | fmax 24.56 GHz (ideal clock); divides right at 5 GHz: 1; 6.5 / 5.3 µW (÷2 / ÷3, 5 GHz) | ≥ 1.2 × 6.9 = 8.28 GHz (ss corner's ring top) | met | `signoff sim` div23, --corner ss --at temp=-40 --at vdd=0.665; `build/cross/div23-ss-m40-0665`, 2026-12-22 |
| div23 | ss, -40 °C, 0.735 V, R/C ×1.2 | fmax 28.06 GHz (ideal clock); divides right at 5 GHz: 1; 8.1 / 6.6 µW (÷2 / ÷3, 5 GHz) | ≥ 1.2 × 6.9 = 8.28 GHz (ss corner's ring top) | met | `signoff sim` div23, --corner ss --at temp=-40 --at vdd=0.735; `build/cross/div23-ss-m40-0735`, 2026-12-22 |
| div23 | ff, 125 °C, 0.665 V, R/C ×0.8 | fmax ≥ 31.78 GHz (ideal clock); divides right at 5 GHz: 1; 6.6 / 5.5 µW (÷2 / ÷3, 5 GHz) | ≥ 1.2 × 12.3 = 14.76 GHz (ff corner's ring top) | met | `signoff sim` div23, --corner ff --at temp=125 --at vdd=0.665; `build/cross/div23-ff-125-0665`, 2026-12-22 |
| div23 | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed) | fmax 25.88 GHz (ideal clock); divides right at 5 GHz: 1; 5.7 / 4.7 µW (÷2 / ÷3, 5 GHz) | ≥ 1.2 × 6.9 = 8.28 GHz (ss corner's ring top) | met | by hand (`build/cross/hand.py`): div23 deck, ss header, rscale=cscale=0.8; `build/cross/div23-ss-rc08`, 2026-12-22 |
| div23 | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed) | fmax ≥ 31.78 GHz (ideal clock); divides right at 5 GHz: 1; 9.2 / 7.5 µW (÷2 / ÷3, 5 GHz) | ≥ 1.2 × 12.3 = 14.76 GHz (ff corner's ring top) | met | by hand (`build/cross/hand.py`): div23 deck, ff header, rscale=cscale=1.2; `build/cross/div23-ff-rc12`, 2026-12-22 |
| clkbuf | ss, -40 °C, 0.665 V, R/C ×1.2; input 5 GHz | duty 50.23 %; out -0.011..0.677 V; delay 49.8 ps; 87 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ss --at temp=-40 --at vdd=0.665; `build/cross/clkbuf-ss-m40-0665`, 2026-12-22 |
| clkbuf | ss, -40 °C, 0.665 V, R/C ×1.2; input 6.9 GHz | duty 50.18 %; out -0.011..0.677 V; delay 47.0 ps; 119 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ss --at temp=-40 --at vdd=0.665 --at fclk=6.9e9; `build/cross/clkbuf-ss-m40-0665-f6g9`, 2026-12-22 |
| clkbuf | ss, -40 °C, 0.735 V, R/C ×1.2; input 5 GHz | duty 50.27 %; out -0.011..0.747 V; delay 44.7 ps; 107 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ss --at temp=-40 --at vdd=0.735; `build/cross/clkbuf-ss-m40-0735`, 2026-12-22 |
| clkbuf | ss, -40 °C, 0.735 V, R/C ×1.2; input 6.9 GHz | duty 50.20 %; out -0.011..0.747 V; delay 42.4 ps; 148 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ss --at temp=-40 --at vdd=0.735 --at fclk=6.9e9; `build/cross/clkbuf-ss-m40-0735-f6g9`, 2026-12-22 |
| clkbuf | ff, 125 °C, 0.665 V, R/C ×0.8; input 5 GHz | duty 50.30 %; out -0.010..0.678 V; delay 36.7 ps; 79 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ff --at temp=125 --at vdd=0.665; `build/cross/clkbuf-ff-125-0665`, 2026-12-22 |
| clkbuf | ff, 125 °C, 0.665 V, R/C ×0.8; input 12.3 GHz | duty 50.34 %; out -0.010..0.678 V; delay 32.7 ps; 188 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | `signoff sim` clkbuf, --corner ff --at temp=125 --at vdd=0.665 --at fclk=12.3e9; `build/cross/clkbuf-ff-125-0665-f12g3`, 2026-12-22 |
| clkbuf | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed); input 5 GHz | duty 50.15 %; out -0.008..0.676 V; delay 47.8 ps; 70 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | by hand (`build/cross/hand.py`): clkbuf deck, ss header, rscale=cscale=0.8; `build/cross/clkbuf-ss-rc08`, 2026-12-22 |
| clkbuf | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed); input 6.9 GHz | duty 50.16 %; out -0.008..0.676 V; delay 45.9 ps; 96 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | by hand (`build/cross/hand.py`): clkbuf deck, ss header, rscale=cscale=0.8, fclk=6.9 GHz; `build/cross/clkbuf-ss-rc08-f6g9`, 2026-12-22 |
| clkbuf | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed); input 5 GHz | duty 50.42 %; out -0.013..0.749 V; delay 34.6 ps; 117 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | by hand (`build/cross/hand.py`): clkbuf deck, ff header, rscale=cscale=1.2; `build/cross/clkbuf-ff-rc12`, 2026-12-22 |
| clkbuf | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed); input 12.3 GHz | duty 50.24 %; out -0.013..0.749 V; delay 30.0 ps; 284 µW | duty 50 ± 2 %; rail to rail at the ring's top; ≤ 600 µW | met | by hand (`build/cross/hand.py`): clkbuf deck, ff header, rscale=cscale=1.2, fclk=12.3 GHz; `build/cross/clkbuf-ff-rc12-f12g3`, 2026-12-22 |
| mmd (four div23, `tests/cases/mmd_count.sp`) | ss, -40 °C, 0.665 V, R/C ×1.2; 5 GHz clock | count = N at N = 12..20 (12, 13, 14, 15, 16, 17, 18, 19, 20); clk→fb 29.7 ps; fb pulse 1.96 clk periods at mid-rail; clk pin 1.69 fF | counts N exactly, N = 12..20 | met | by hand as `make case-mmd_count CORNER=ss`, header moved to -40 °C and 0.665 V; `build/cross/mmd-ss-m40-0665`, 2026-12-22 |
| cp (as committed, c07a79e) | ss, -40 °C, 0.665 V, R/C ×1.2 | up/dn mismatch 0.11 % (codes 8 / 22 / 63: 0.08 / 0.11 / 0.11); Iup 21.93 µA, Idn 21.93 µA at code 22, 0.325 V; off leakage 0.02 nA (idle 0.02); 40.3 µW; hold 305.3 mV | mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | met | `signoff sim` cp, --corner ss --at temp=-40 --at vdd=0.665; `build/cross/cp-ss-m40-0665`, 2026-12-22 |
| cp (as committed, c07a79e) | ss, -40 °C, 0.735 V, R/C ×1.2 | up/dn mismatch 0.14 % (codes 8 / 22 / 63: 0.05 / 0.10 / 0.14); Iup 22.14 µA, Idn 22.14 µA at code 22, 0.325 V; off leakage 0.02 nA (idle 0.02); 45.1 µW; hold 337.7 mV | mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | met | `signoff sim` cp, --corner ss --at temp=-40 --at vdd=0.735; `build/cross/cp-ss-m40-0735`, 2026-12-22 |
| cp (as committed, c07a79e) | ff, 125 °C, 0.665 V, R/C ×0.8 | up/dn mismatch 0.41 % (codes 8 / 22 / 63: 0.22 / 0.29 / 0.41); Iup 23.95 µA, Idn 23.98 µA at code 22, 0.325 V; off leakage 3.27 nA (idle 3.27); 44.2 µW; hold 307.3 mV | mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | met | `signoff sim` cp, --corner ff --at temp=125 --at vdd=0.665; `build/cross/cp-ff-125-0665`, 2026-12-22 |
| cp (as committed, c07a79e) | ss, 125 °C, 0.665 V, R/C ×0.8 (crossed) | up/dn mismatch 0.64 % (codes 8 / 22 / 63: 0.17 / 0.24 / 0.64); Iup 23.34 µA, Idn 23.36 µA at code 22, 0.325 V; off leakage 2.35 nA (idle 2.35); 43.0 µW; hold 305.3 mV | mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | met | `signoff sim` cp, --corner ss --at rscale=0.8 --at cscale=0.8; `build/cross/cp-ss-rc08`, 2026-12-22 |
| cp (as committed, c07a79e) | ff, -40 °C, 0.735 V, R/C ×1.2 (crossed) | up/dn mismatch 0.11 % (codes 8 / 22 / 63: 0.07 / 0.06 / 0.11); Iup 22.52 µA, Idn 22.53 µA at code 22, 0.325 V; off leakage 0.04 nA (idle 0.04); 45.9 µW; hold 338.3 mV | mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | met | `signoff sim` cp, --corner ff --at rscale=1.2 --at cscale=1.2; `build/cross/cp-ff-rc12`, 2026-12-22 |

## What failed, and what was mended

- **pfd, ss, -40 °C.** The reset pulse of the cell of 7d7fc6a was 156.2 ps at 0.665 V and 92.4 ps
  at 0.735 V (window 40..80 ps): its delay stage was an inverter starved by a subthreshold lvt
  device, whose current falls steeply with both the slow process and the cold, and which held its
  window only because the sign-off corners pair ss with 125 °C and ff with -40 °C. Mended in
  `cells/pfd.sp` (commit 3eec603): one plain inverter into 11 fins each of nmos and pmos dummy gates,
  the bias divider and the starving device gone. Cause, the designs tried and their figures:
  `doc/notes/pfd-reset-crossing.md`. The sign-off corners, re-run (lines above, and the cell of
  7d7fc6a by hand in `build/cross/pfdold-{tt,ss,ff}`): the reset pulse moved from 60.2 / 72.4 /
  52.0 ps to 55.3 / 76.6 / 42.2 ps at tt / ss / ff; ref→up and fb→dn (40.79 / 55.93 / 30.76 ps),
  their skew (under 0.02 ps), the pairs' crossings (within 0.02 ps), the transfer's gain (1.003..1.012)
  and its departure from a line (under 0.15 ps) did not move; the power fell by 1.3..1.8 µW (the
  divider's 2 µA). Over 10 mismatch seeds (σ 10 mV on every device, `benches/mismatch.py`, the
  bench's first three cycles, `build/cross/pfdmm/`): 41.7..42.9 ps at ff and 76.1..78.0 ps at ss;
  skew within -1.8..+1.0 ps. The window's ends are now the sign-off corners themselves, with 2.2 ps
  (ff) and 3.4 ps (ss) to spare: plain gates spread 1.8:1 from ss to ff.
- div23, clkbuf and the mmd count held their budgets at every crossing run; nothing was changed in
  them.
- **mmd, ff, 125 °C, from the band search's slowest clock** (run later, on branch divsupply,
  2026-12-23, the `mmd_slow` bench by `signoff sim`). Clocked at band 15's frequency at hold's level,
  the divider read N = 15 as 11 at 0.665 V (2.82 GHz): the third cell's precharged node leaked away
  in its long high phase. Mended with keepers in `cells/div23.sp` (`doc/notes/div-keepers-ff-hot.md`);
  every N of 12..20 then reads right at 0.665 and 0.735 V. With the keepers the div23 bench at ss,
  -40 °C, 0.665 V gives 19.53 GHz (24.56 GHz before, budget 8.28 GHz) and 8.3 / 6.4 µW (÷2 / ÷3);
  the other crossings of the table above were not run again with them.
- cp (as committed in c07a79e, run last as the brief asks, with the working tree's `cells/cp.sp` and
  `benches/cp.sp` equal to that commit) held every figure of its budget at every crossing: up/dn
  mismatch at most 0.64 % (ss, 125 °C, R/C ×0.8, code 63), off leakage at most 3.3 nA (ff,
  125 °C), power at most 45.9 µW. Nothing to report to the lead against cp.

## Not run, and why

- **The crossings beyond the brief's list**: ff at 125 °C and 0.735 V was run for the mended pfd only
  (48.9 ps); ss at 125 °C with 0.735 V, tt at either end of temperature, and the passives crossed
  at the other temperatures and supplies were not run (not in the brief's list; the machine was
  shared). For the mended pfd the runs above put its slowest and fastest at the sign-off ss and ff
  corners; for the other blocks nothing above points at those crossings, but no run shows it.
- **The ring's top at the crossings** is not measured here (the ring and bias are the "ring"
  helper's); div23 and clkbuf are judged against the corner's figure (6.9 GHz ss, 12.3 GHz ff),
  as the brief asks. DR-20 measured the ring faster hot at a fixed code, so at ff, 125 °C the
  ring's top may exceed 12.3 GHz: the div23 (≥ 31.8 GHz there) and the clkbuf (rail to rail and
  50.3 % at 12.3 GHz, 188 µW) leave room for it, but no run holds them to a measured top.
- **div23 from clkbuf**: the div23 bench clocks the cell from an ideal 15 ps-edge clock; the
  clkbuf-driven check is the `vco` bench's, at the sign-off corners only.
- **The mmd count** ran at one crossing (ss, -40 °C, 0.665 V, R/C ×1.2: the slowest for the divider
  among the crossings, by the div23 bench's fmax 24.6 GHz against 25.9..31.8 GHz at the others)
  and at the deck's own 5 GHz clock only, not at the ring's top (the band search counts whatever
  band it tries, up to the fastest; the deck fixes its clock at 200 ps).
- **Mismatch at the crossings** was not run, except the pfd's 10 seeds at the sign-off ss and ff
  after the mend.
- **The mmd's fb pulse** reads 1.96 clk periods at mid-rail at the crossing (the retiming widens it
  to two periods by logic; the rest is the difference of its rising and falling delays). The
  architecture asks for at least two VCO periods; 1.96 × 200 ps = 392 ps is far more than the
  PFD's receiver needs, but the figure is not held against any budget or row and no other corner's
  figure was run here to compare it with.

## Proposed to the lead (not added)

- A project row on the pfd bench, both temperature ends of the slow and fast corners: `name =
  "pfd_reset"`, `figure = "pfd.reset_ps"`, `min = 40`, `max = 80`, `unit = "ps"`, `corners = ["ss",
  "ff"]`, `at = {temp = [-40, 125]}` (ss at 0.665 V, ff at 0.735 V: the corners' supplies). It
  holds the case that failed (ss, -40 °C: 156 ps before the mend, 66.0 ps after) and fast and hot
  (48.9 ps); four runs of about 25 s of CPU each.
- A pending line of kind `tool:`: `signoff sim --at rscale=...` refuses a deck that does not name
  {rscale} though the cell it benches does (clkbuf's Rf); the crossed runs were made by hand with
  the same header (`build/cross/hand.py`, checked against `signoff sim` on one run).

## CPU

About 57 CPU-minutes in all, one ngspice at a time: div23 13.5 (about 2.7 a crossing), cp 13.9
(about 2.8 a crossing), the mmd count 13.3 (one run), clkbuf 1.4 (about 0.15 a run), pfd 7.3
(about 0.45 a full run: the cell of 7d7fc6a at five crossings and the three corners, the mended
cell at three corners and six crossings), and for the mend 3.0 for 20 mismatch seeds of the pfd's
first three cycles and about 4 for the short design runs (`build/cross/pfdx/`).
