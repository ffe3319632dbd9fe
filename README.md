# ocaclk7

ocaclk7 is a 3.0 to 5.0 GHz integer-N fabric-clock PLL for the network-on-chip of a switch die, on
the ASAP7 FinFET kit at 0.7 V ±5 %, -40 to 125 °C. A 250 MHz reference (through a real 50 Ω source)
is multiplied by N = 12..20 in 250 MHz steps. The oscillator is a three-stage pseudo-differential
ring whose process and temperature spread is taken by a 4-bit switched-capacitor band bank, found
at start-up by a binary search; a linear, lightly starved fine control then closes an 8 MHz loop
with a small, steady gain. The IP is pre-layout: hand-written SPICE on the kit's predictive
models, with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on
every net. This repository holds the transistor blocks and their benches, the control logic
(SystemVerilog), real-number models of every block with the logic's self-checking bench around them,
and the Python loop model and noise budget. The logic's OpenROAD flow, the doubled-wire-load study
and the datasheet follow (`signoff/pending`).

```
 ref_in ──Rs──► ┌─────┐ up,upb ┌──────┐ icp ┌─────┐ vctrl ┌──────────────┐ outp,outn ┌────────┐ clk_out
 (250 MHz)      │ pfd │───────►│  cp  │────►│ lpf │──────►│ vco (ring)   │──────────►│ clkbuf │──┬──► 20 fF tree
            ┌──►└─────┘ dn,dnb └──────┘     └─────┘       │ 3 pd stages  │           └────────┘  │
            │ fb      ▲ i[5:0], en, hold                  │ b[3:0]       │                       │
            │         │                          ┌──────┐ └──────────────┘                       │
            │  ┌──────┴───────────────┐          │ bias ├─► pbias, nbias (pbias filtered in vco)  │
            └──┤ mmd: 4 x div23 + ext │◄─────────└──────┘────────────────────────────────────────┘
               └──────────┬───────────┘     clocked from clk_out (DR-9)
                 p[3:0], ext, band, icode, hold, cp_en, bias_en from the logic (rtl/)
```

## Results

The last clean-clone CI run (commit 17124a5, 2026-12-22, on 4 pinned cores of this 8-core machine)
ended **SIGNOFF FAIL**: at ff, ring transients in the `vco`, `vcomm`, `model` and `pump` benches
aborted at the 4 ps step and the ladder did not retry them, so those rows gave no figure; `lock` read
0 at tt; two faults could not be judged for that reason. Every one of these stands in
`signoff/pending` with its reason and the figures measured by hand; the block figures are in the
table below. Met in that run where a figure came: the logic bench (0 failures, 0 unknowns), the duty
rows, the stretch and project rows of the ring's temperature ends, and the logic fault was caught.

## How the benches work

- **`vco`** (every corner): every band at four points of the window 0.20..0.45 V (a cubic a band),
  Kv/f at both edges, the ring's top and the first `div23` clocked from `clkbuf` against it. Ring
  runs start inside the cycle (the ring's nodes and the bank's off units set from the ring's own
  levels), let one period go and time four, at a largest step of 4 ps with 2 and 1 ps behind it
  (`doc/notes/loop-ring-start.md`).
- **`vcomm`** (ss, ff): 20 fixed seeds of the specification's mismatch (σ 10 mV on every transistor
  of the bias, ring and buffer), each seed's own bias operating point, then the two range ends.
- **`vco_ends`** (ss, ff at -40 and 125 °C): a two-point deck for the range ends at both ends of
  temperature (DR-20).
- **`startup`** (every corner): bias, pump in hold, filter and ring from `bias_en` with `hold` high;
  the ring's frequency at the first search window (288 ns) against its final one (DR-15).
- **`loop`** (every corner), the specification's two runs (DR-11), each figure naming its run. The
  band is found by the logic's search on the transistor ring, counted at the pump's real `hold` level
  with `hold` high (DR-19). **Run A, settling:** bias, pfd, cp and lpf on transistors, closed on the
  behavioural ring, buffer and divider (`benches/behav/vcodiv_b.sp`) fitted to the transistor ring
  at the corner; the PFD's flip-flops (masters too) cleared by `.ic` (DR-14); a 100 ps reference step
  after ten edges; 450 ns, a 20 ps largest step between pump events with 5/2/1 ps behind it. **Run B:**
  the whole transistor core, one free-running pass to find its phase, then ten reference cycles started
  in lock with the same step. `locked` needs run A to settle (±5 ps, vctrl still) and to take back at
  least 75 % of the step, run B to start within 20 ps of run A's mean, count N in every divided period,
  correct with the right sign, take back at least half of run A's correction over the same edges and
  move the integrating capacitor at least half as far (DR-17). `step_err_pct` compares run A's error,
  edge by edge, with `model/loop.py`'s response to the same step at the corner's measured Kv, Icp, R and C.
- **`model`** (every corner): the ring at `hold`'s level and at every N's lock point, the pump's
  current and hold level (DC operating points), R and C from the netlist; writes the real-number
  models' parameters, runs the real logic's cold start at every N around them (Icarus), then
  `model/loop.py` at every N with the band the logic kept and the table's pump code, at the corner's
  R and C and both crossed extremes; `model/noise.py` at 5 GHz; 20 mismatch seeds from DC operating
  points for the bandwidth under mismatch.
- **`pump`** (every corner): PFD, pump and filter on transistors in lock with ideal edges, the ring's
  Kv at the lock point: spur = 20·log10(Kv·V1/(2·fref)), V1 the ripple's fundamental.
- **`duty`** (ss): ring, buffer and the first `div23` at 5 GHz over 20 mismatch seeds.
- **`logic`** (no corners): the logic's self-checking bench around the real-number models in
  Verilator (and a cold start in Icarus), and its reset test in Icarus from an all-X start.
- **`pfd`** (ss, ff at -40 and 125 °C): the reset pulse, kept as a row from the crossings.

The dead-pump case (`tests/cases/loop_dead_pump.txt`) is the loop bench with the pump disabled; its
lock test must read 0 (DR-17). Crossings of the specification's ranges, run outside CI, are in
`doc/crossings.md` (ring and bias) and `doc/crossings_blocks.md` (pfd, cp, div23, mmd, clkbuf).

## Blocks: ports, budgets and figures

The cells' opening comments hold only what a designer would not expect; their ports, budgets and
measured figures are here. Budgets are the architecture's; each figure names the run that made it
(runs by hand on 2026-12-22 on this issue's cells, folders under `build/`, not committed).

| Cell | Ports | Budget | Measured |
|---|---|---|---|
| `bias` | `en pbias nbias vdd vss` | ≤ 50 µW; up in < 100 ns from 0 V; f at a fixed code within ±1.5 % over any 20 °C (DR-6, DR-20) | I_REF 3.14 / 4.01 / 5.20 µA at ss / tt / ff (both shares end on ideal resistors, so it goes as 1/rscale); 20.8 / 26.0 / 33.5 µW; up from `en` in 12.3 / 11.5 / 9.3 ns, from a 10 ns supply ramp in 18.4 / 18.1 / 16.0 ns (`bias` bench, `signoff sim`); pbias σ under mismatch 3.4 / 3.8 / 3.9 % (`model/bias_mismatch.py`, 20 seeds); ring drift over 20 °C at most +1.46 % (ff, code 15, 0.20 V; `doc/crossings.md`) |
| `pfd` | `ref fb up upb dn dnb vdd vss` | reset pulse 40..80 ps; `ref`→`up` and `fb`→`dn` matched within 5 ps | reset pulse 76.6 / 55.3 / 42.2 ps at ss / tt / ff, 66.0 ps at ss, -40 °C; skew at most 0.02 ps (`pfd` bench, `doc/crossings_blocks.md`) |
| `cp` | `up upb dn dnb i0..i5 en hold vctrl pbias nbias vdd vss` | up/dn mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | worst up/dn 0.63 / 0.10 / 0.11 % at ss / tt / ff; leakage 2.35 / 0.024 / 0.036 nA; 42.8 / 44.0 / 46.0 µW; code 22 gives 23.2 / 22.7 / 22.6 µA; hold level 0.3060 / 0.3217 / 0.3381 V, σ 4.7 / 4.4 / 4.2 mV under mismatch (`cp` bench, `model/pump.py`, 20 seeds); Icp at code 22 under mismatch 15.6..20.2 / 18.6..25.7 / 23.0..33.5 µA |
| `lpf` | `vctrl vss` | R 8 kΩ, C1 22 pF, C2 0.44 pF, each × rscale or cscale | ideal parts |
| `vco` | `vctrl b0 b1 b2 b3 hold pbias outp outn vdd vss` | window 0.20..0.45 V; Kv/f 0.8 /V ± 15 %; band step ≤ 10 %; ≤ 3 mW at 5 GHz tt | range 1.149..5.494 / 1.608..7.352 / 2.428..10.121 GHz at ss / tt / ff; least overlap 59.3 / 67.9 / 71.5 %; largest step 9.64 / 9.35 / 8.87 %; Kv/f at 0.20 V 0.89..1.02 / 0.97..1.08 / 1.00..1.10 /V, at 0.45 V 0.66..0.74 / 0.79..0.88 / 0.86..0.95 /V (`vco` bench by hand, `build/ring/vco-*`) |
| `div23` | `ci mi p mo co vdd vss` | the first cell toggles at ≥ 1.2 × the ring's top; the chain ≤ 0.5 mW at 5 GHz tt | divides to 24.6..28.1 GHz at the ss crossings, ≥ 31.8 GHz (the bench's ceiling) at ff; headroom over the ring's top 82.5 / 87.8 / 87.8 % from `clkbuf` (`vco` bench) |
| `clkbuf` | `inp inn out vdd vss` | duty 50 ± 2 % systematic, ± 3 % at 3σ; passes the ring's top; ≤ 0.6 mW | duty 50.15..50.42 % at every crossing; 70..284 µW (`doc/crossings_blocks.md`); under mismatch with the first `div23` 47.87..51.56 % at ss (`duty` bench) |
| `mmd` (level) | `clk p0..p3 ext fb vdd vss` | N = 8..15 (ext low), 16..31 | counts N for N = 12..20 at ss, -40 °C, 0.665 V (`tests/cases/mmd_count.sp`) |

## On a fresh machine

```
make deps loop CORNER=tt   # the main job: installs the pinned Python packages, then the closed loop at tt
make test                  # the project's tests (pytest): measuring code, models, logic, benches on fakes
```

The project needs **`signoff`**, the sign-off tool installed on this workplace's machines
(`signoff help`): `make loop` (and `make vco`, `model`, `pump`, ...) run its `signoff sim` on one
bench, and `make signoff` (and CI) run `signoff run signoff/ocaclk7.toml`. Its last line decides: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason. ngspice 45, Verilator 5, Icarus Verilog and the ASAP7 kit under
`$PDK_ROOT/asap7` are needed too; `.ci/run` installs make and g++ where missing and stops with a
message where another is missing.

CI (`.ci/run`) installs the pinned packages, runs `make test`, runs `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Run times

Measured in one sitting on this machine, each on 4 pinned cores (`taskset`), user plus system time
from `/usr/bin/time -v`: the first loop's sign-off (commit 677cc0c) took 291.1 CPU-minutes and 1:32
of wall time; this issue's `.ci/run` (commit 17124a5) took 287.4 CPU-minutes and 1:29 of wall time,
against the 218 that DR-13 allows (75 %): over, and listed (`cost-signoff`, `cost-loop`). Bench wall
times a corner in that run (one thread each, so about their CPU): `vco` 10..15 min, `loop` 29..42,
`model` 7..9, `pump` 2.5, `duty` 7.7 (ss), `vcomm` 1..1 (both stopped early at ff), `logic` 0.8.

## Repository

| Folder | What it holds |
|---|---|
| `cells/` | One leaf block a file (`bias`, `pfd`, `cp`, `lpf`, `vco`, `div23`, `clkbuf`), each a hand-written subcircuit with the reasons for its sizes beside the devices; the levels above, `mmd.sp` and `ocaclk7_core.sp` |
| `benches/` | Plain ngspice decks (`bias`, `pfd`, `cp`, `div23`, `clkbuf`, `vco_ends`); `benches/behav/` the behavioural PFD, pump and ring-plus-divider that the loop was first closed on, and that the settling run keeps (DR-11) |
| `model/` | `measure.py` (the entry of the command benches), `spice.py` (runs and their checks), `ring.py` (`vco`, `vcomm`, the band search), `loopruns.py` (`loop`), `modelbench.py` (`model`), `loop.py` (the linear loop), `noise.py` (the jitter budget), `pump.py` (`pump`, the pump's DC figures), `duty.py`, `startup.py`, `icp_table.py` (writes `rtl/ocaclk7_tables.svh`), `rnmparams.py` and `rnmrun.py` (the real-number models' parameters and cold start), `corners.py`, `mismatch.py`, `bias_mismatch.py`, `plots.py` |
| `rtl/` | `ocaclk7_ctrl.sv` (the logic), `ocaclk7_tables.svh` (generated pump table and end stops), `README.md` (ports, registers, sequence) |
| `rnm/` | Real-number models of each block (`README.md` gives their equations) |
| `tb/` | The logic bench (`logic.py`, `ocaclk7_tb.sv`, `ocaclk7_checks.sv`), the reset test, the models' tt parameters (generated) |
| `signoff/` | `ocaclk7.toml` (the configuration, kind models), the locked `ocaclk7.limits.toml`, the wire-load headers `wire1.sp`/`wire2.sp`, and `pending` |
| `tests/` | pytest files; `cases/` inputs the project wrote; `faults/` the planted faults (patches) |
| `doc/` | `design_review.rst` (the review table), `crossings.md`, `crossings_blocks.md`, `notes/` (one note a design failure), the plots |
