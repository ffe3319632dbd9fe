# ocaclk7

ocaclk7 is a 3.0 to 5.0 GHz integer-N fabric-clock PLL for the network-on-chip of a switch die, on
the ASAP7 FinFET kit at 0.7 V ±5 %, -40 to 125 °C. A 250 MHz reference (through a real 50 Ω source)
is multiplied by N = 12..20 in 250 MHz steps. The oscillator is a three-stage pseudo-differential
ring whose process and temperature spread is taken by a 4-bit switched-capacitor band bank, found
at start-up by a binary search; a linear, lightly starved fine control then closes an 8 MHz loop
with a small, steady gain. The IP is pre-layout: hand-written SPICE on the kit's predictive
models, with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on
every net. This repository holds the transistor blocks, their benches and the closed loop; the
logic, the models and the datasheet follow (see `signoff/pending`).

```
 ref_in ──Rs──► ┌─────┐ up,upb ┌──────┐ icp ┌─────┐ vctrl ┌──────────────┐ outp,outn ┌────────┐ clk_out
 (250 MHz)      │ pfd │───────►│  cp  │────►│ lpf │──────►│ vco (ring)   │──────────►│ clkbuf │──┬──► 20 fF tree
            ┌──►└─────┘ dn,dnb └──────┘     └─────┘       │ 3 pd stages  │           └────────┘  │
            │ fb      ▲ i[5:0], en, hold                  │ b[3:0]       │                       │
            │         │                          ┌──────┐ └──────────────┘                       │
            │  ┌──────┴───────────────┐          │ bias ├─► pbias, nbias (pbias filtered in vco)  │
            └──┤ mmd: 4 x div23 + ext │◄─────────└──────┘────────────────────────────────────────┘
               └──────────┬───────────┘     clocked from clk_out (DR-9)
                 p[3:0], ext (from the logic, not built yet: rtl/README.md)
```

## Results

Every row of the specification (the locked `signoff/ocaclk7.limits.toml`) and the project's own
rows (`signoff/ocaclk7.toml`), from one sign-off run: `.ci/run` on a clean clone of commit fac3b12,
2026-12-22, on this workplace's 8-core machine. Its code is this commit's but for one test that was
added after it: run B must start in lock (every divided edge before the step within 20 ps of run A's
mean). Applied to that run's own data, the test turns `locked` at ff from 1 to 0 (the table gives 0)
and changes nothing else. That run ended SIGNOFF FAIL on the row `lock` alone (at ss), which
`signoff/pending` now lists; every other failure was already pending. "Pending" rows stand in
`signoff/pending` with their reasons; "not built" rows wait for the logic, the models and the later
benches.

| Row | Limit | Value at tt / ss / ff (or the row's corner) | Status | Run that made it |
|---|---|---|---|---|
| `range_low`: slowest band at vctrl 0.20 V | ≤ 3.0 GHz | 2.078 / 1.639 / 2.668 | met | `vco` bench: transistor ring and buffer, bias at its operating point |
| `range_high`: fastest band at vctrl 0.45 V | ≥ 5.0 GHz | 8.226 / 6.468 / 10.331 | met | `vco` bench |
| `band_overlap`: least adjacent-band overlap | ≥ 20 % | 67.9 / 49.1 / 77.8 | met | `vco` bench |
| `duty_low`, `duty_high` | 44..56 % (ss) | not measured | not built, pending | the `duty` bench comes later |
| `lock_tt` | locked (tt) | 1 | met | `loop` bench, runs A and B |
| `lock` | locked, every corner | 1 / 0 / 0 | unmet at ss and ff, pending | `loop` bench: run B does not start in lock at ss and ff (`doc/notes/loop-run-b-start.md`) |
| `static_phase_error` | ≤ 40 ps (ss) | 5.60 (tt: 2.73, ff: 1.58) | met | `loop` bench, run A (settling) |
| `step_agreement` | ≤ 20 % | not measured | not built, pending | needs the Python loop model |
| `power` | ≤ 12 mW (tt) | 0.733 | met | `loop` bench, run B (ten cycles, every block on transistors) |
| `bandwidth_low`, `bandwidth_high`, `phase_margin`, `jitter`, `cold_lock`, `fine_window` | as locked | not measured | not built, pending | the `model` bench comes with the model and the logic |
| `ref_spur` | ≤ -30 dBc | not measured | not built, pending | the `pump` bench comes later |
| `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_route` | as locked | not measured | not built, pending | the logic and its flow come next |
| `divider_headroom` (stretch) | ≥ 20 % | 86.4 / 114.4 / 114.4 | met | `vco` bench: the first div23, clocked from clkbuf, against the ring's top (9.21 / 6.85 / 12.27 GHz) |
| `power_stretch` (stretch) | ≤ 10 mW (tt) | 0.733 | met | `loop` bench, run B |
| `jitter_stretch`, `fine_window_drift` (stretch) | as locked | not measured | not built | the `model` bench |
| `range_high_mismatch` (project's row) | ≥ 5.0 GHz (ss) | 5.560, least of 20 seeds | met | `vcomm` bench: 10 mV sigma on every transistor of bias, ring and buffer |
| `range_low_mismatch` (project's row) | ≤ 3.0 GHz (ff) | 3.747, greatest of 20 seeds | unmet, pending | `vcomm` bench (`doc/notes/vco-range-mismatch-ff.md`) |

Other figures of the same run, not rows: the ring's Kv/f (1/V) at the 0.20 V / 0.45 V window
edges, least..greatest over bands, is 0.94..0.99 / 0.76..0.80 at tt, 0.67..0.72 / 0.47..0.51 at ss
and 1.24..1.30 / 0.99..1.04 at ff (target 0.8 ± 15 %, DR-3: open); the band step is at most
8.4 / 8.7 / 8.0 %; at N = 20 the loop bench's own band search chose bands 5 / 2 / 9 with vctrl
0.292 / 0.272 / 0.337 V for 5 GHz; run B counted 20 output clocks in every divided period at every
corner; at tt it corrected the 100 ps step from -95.0 to -28.8 ps in six cycles.

How the loop bench works (DR-11): the whole transistor core runs at about 15 s of CPU a simulated
nanosecond, and settling from the 100 ps step takes about 600 ns, so the whole loop as one run would
take about 2.5 hours a corner. The bench therefore makes the specification's two runs, and each
printed figure names its run:
- **Run A, settling:** `bias`, `pfd`, `cp` and `lpf` on transistors, closed on the behavioural ring,
  buffer and divider (`benches/behav/vcodiv_b.sp`), whose tuning curve is a cubic fitted to the
  transistor ring measured by the same bench at the same corner, at the band its own binary search
  finds; from lock, a 100 ps step of the reference's phase, 600 ns. It gives `settle_locked` (over
  the last 40 reference cycles the phase error at the PFD inputs stays within ±5 ps of its mean and
  vctrl moves less than 2 mV) and `spe_ps`.
- **Run B, ten reference cycles on transistors alone:** the whole core (`cells/ocaclk7_core.sp`), started
  in lock from run A's vctrl and phase, with the same 100 ps step after the fourth edge; it gives the
  divider's count of output clocks a divided period (`tran_count_min/max`, 20 at N = 20), the
  correction's sign (the phase error shrinks and the integrating capacitor goes down after the step)
  and the supply power in lock (`p_mw`).
- `locked` is 1 only when run A locks and run B starts in lock (every divided edge before the step
  within 20 ps of run A's mean), counts 20 and corrects with the right sign.

![tuning curves at tt](doc/tuning_tt.png)
![lock transient at tt](doc/lock_tt.png)

## On a fresh machine

```
make deps loop CORNER=tt   # the main job: installs the pinned Python packages, then the closed loop at tt
make test                  # the project's tests (pytest): its measuring code and the behavioural loop
```

The project needs **`signoff`**, the sign-off tool installed on this workplace's machines
(`signoff help`): `make loop` runs its `signoff sim` on the `loop` bench, and `make signoff` (and
CI) run `signoff run signoff/ocaclk7.toml`. Its last line decides: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason. ngspice 45 and the ASAP7 kit under `$PDK_ROOT/asap7` are needed too; `.ci/run` checks
for each and stops with a message where one is missing.

CI (`.ci/run`) installs the pinned packages, runs `make test`, runs `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

Run times, from the sign-off run named above (one thread a ngspice run; the benches of all corners
run side by side): the whole of `.ci/run` took 52.6 minutes of wall time on
this 8-core machine (262 minutes of CPU). The `loop` bench took 46 / 44 / 52 minutes at tt / ss / ff
(of which run A 22 / 21 / 24 and run B, with its free-running passes, 21 / 20 / 24), the `vco` bench
25 / 23 / 25 minutes, and the `vcomm` bench 25 (ss) and 40 (ff) minutes. That is over the 30 minutes
CI aims at; the benches run side by side, so the wall time is the `loop` bench's at ff.

## Repository

| Folder | What it holds |
|---|---|
| `cells/` | One leaf block a file (`bias`, `pfd`, `cp`, `lpf`, `vco`, `div23`, `clkbuf`), each a hand-written subcircuit with the reasons for its sizes beside the devices; the levels above, `mmd.sp` and `ocaclk7_core.sp` |
| `benches/` | Plain ngspice decks, one a block; `benches/behav/` the behavioural PFD, pump and ring-plus-divider that the loop was first closed on, and that the settling run keeps (DR-11) |
| `model/` | `measure.py` (the `vco`, `vcomm` and `loop` benches: writes and runs their decks through signoff's header and netlist), `corners.py` (the same headers for runs by hand), `mismatch.py` (seeded threshold offsets), `bias_mismatch.py`, `plots.py` |
| `signoff/` | `ocaclk7.toml` (the configuration, kind models), the locked `ocaclk7.limits.toml`, the wire-load headers `wire1.sp`/`wire2.sp`, and `pending` |
| `rtl/` | The logic's description (`rtl/README.md`); the logic is the next issue |
| `tests/` | `test_measure.py`; `cases/` the decks the project wrote for its tests |
| `doc/` | `design_review.rst` (the review table), `notes/` (one note a design failure), the plots |
