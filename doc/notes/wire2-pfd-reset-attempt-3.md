# doubled wire loads, attempt 3: the NAND as the delay stage, into nmos gates alone (met)

**Row.** `pfd_reset` (40..80 ps at ss and ff, each at −40 and 125 °C; `wire2-pfd_reset` in
`signoff/pending`): 100.0 ps at ss, 125 °C with every wire load doubled. Attempt 2
(`doc/notes/wire2-pfd-reset-attempt-2.md`) took out two nets and reached 91.8 ps. The deciding figure
is the longest end at the doubled loads over the shortest at the stated loads, and it has to be
under 2.0; attempt 2 left it at 2.15.

**Tried.** The reset path goes from the NAND to `rstb` in three nets where there were five:
- The NAND's 2-fin stack (slvt) is the delay. Its falling edge discharges 80 fins of slvt nmos
  gates, with no pmos gates on the node, so the load's charge falls at ss and rises at ff with the
  stack's current (attempt 2, last point).
- A restoring inverter with a 3-fin slvt pull-up trips early on that slow edge.
- The `rstb` driver has 6 slvt nmos fins.
- The slaves' reset pull-ups (`Nrs5`, `Nfs5`) are 5 slvt fins instead of 3 lvt. qb rises in about
  5 ps at ss instead of 10, and that part of the pulse spread 2:1 from ss to ff.

The NAND's input fins and pull-ups are as they were, so the `rq` and `fq` loads do not change.
Sizing came from scratch decks (the bench's first 7 ns, headers from `benches/corners.py`, not kept).
With 70 fins of load, the longest-doubled over shortest-stated ratio was 1.58 with these sizes,
1.66 with the old 3-fin lvt reset pull-ups, and 1.64 with lvt for every device of the reset section
(NAND pull-ups 2 fins). 80 fins of load set the
two binding ends the same distance from the window's edges.

Kept: cells/pfd.sp at f9905f3. Runs on 2026-12-22 on f9905f3 (655d2a3's figures by the same
commands, the same day, on that commit's cell):
`taskset -c 6,7 signoff sim signoff/ocaclk7.toml pfd --corner ss|ff|tt [-D wire=wire2]`. Each run
covers both temperature ends.

| Reset pulse (ps) | 655d2a3, stated | 655d2a3, doubled | f9905f3, stated | f9905f3, doubled |
|---|---:|---:|---:|---:|
| ss, 125 °C | 76.6 | 100.0 | 64.0 | **72.7** |
| ss, −40 °C | 66.0 | 86.2 | 60.7 | 68.3 |
| ff, −40 °C | 42.2 | 49.4 | **46.9** | 49.6 |
| ff, 125 °C | 48.9 | 57.3 | 49.2 | 52.4 |
| tt, −40 / 125 °C (no row) | 51.5 / 59.8 | | 52.0 / 54.7 | 56.6 / 60.0 |
| longest doubled / shortest stated | 2.37 | | 1.55 | |

At the stated loads the pulse is 6.9 ps inside the window at ff, −40 °C and 16.0 ps inside it at
ss, 125 °C. At the doubled loads it is 7.3 ps inside at ss, 125 °C.

The pfd bench's other figures at the stated loads (no row binds them), at ss, ff and tt, both
temperature ends, 655d2a3 → f9905f3:
- ref→up against fb→dn: within 0.02 → within 0.09 ps (budget 5 ps).
- Worst pair crossing: 2.42 → 2.69 ps, both at ss, 125 °C.
- Gain through zero: 1.003..1.009 → 1.001..1.011.
- Linearity: ≤ 0.14 → ≤ 0.17 ps.
- Power: 2.9..4.4 → 3.1..5.2 µW.

Scratch, not kept: mismatch seeds 1..10 (σ 10 mV on every device, `benches/mismatch.py`, the bench's
first 7 ns) gave 44.6..48.2 ps at ff, −40 °C, stated loads, and 68.3..75.4 ps at ss, 125 °C, doubled
loads.

Pump bench at the stated loads on f9905f3 (`taskset -c 6,7 signoff sim signoff/ocaclk7.toml pump
--corner tt|ss|ff`, 2026-12-22). The CI run of 038cdf7 is given for comparison (datasheet):

| `ref_spur` (≤ −30 dBc) | tt | ss | ff |
|---|---:|---:|---:|
| CI run of 038cdf7 | −84.3 | −89.0 | −81.6 |
| f9905f3 | −84.6 | −90.5 | −81.2 |

`python3 -m pytest -q tests`: 232 passed.

**Met.** Both loads are inside 40..80 ps at all four ends. ss over ff is now 1.55 against 2.37,
because the delay stage is the only stage in the loop with a large share of the pulse, and its
load tracks its driver. The doubling adds 8.7 ps at ss, 125 °C (23.4 before).

**Not run:** the loop bench, `make wire2` and `signoff run`, the model bench (which takes the pulse
from the pfd bench at each corner), and the crossings of supply and of R/C in
`doc/crossings_blocks.md`. `wire2-pfd_reset` stays in `signoff/pending` until the next `make wire2`
judges it.
