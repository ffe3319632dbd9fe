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
rows (`signoff/ocaclk7.toml`), as the sign-off run of this commit gave them: `signoff run
signoff/ocaclk7.toml` from `.ci/run` on a clean clone, 2026-12-22, on this workplace's 8-core
machine. "Pending" rows stand in `signoff/pending` with their reasons; "not built" rows wait for the
logic, the models and the later benches.

TABLE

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
- `locked` is 1 only when run A locks and run B counts 20 and corrects with the right sign.

![tuning curves at tt](docs/tuning_tt.png)
![lock transient at tt](docs/lock_tt.png)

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
run side by side): TIMES_FILL

## Repository

| Folder | What it holds |
|---|---|
| `cells/` | One leaf block a file (`bias`, `pfd`, `cp`, `lpf`, `vco`, `div23`, `clkbuf`), each a hand-written subcircuit with the reasons for its sizes beside the devices; the levels above, `mmd.sp` and `ocaclk7_core.sp` |
| `benches/` | Plain ngspice decks, one a block; `benches/behav/` the behavioural PFD, pump and ring-plus-divider that the loop was first closed on, and that the settling run keeps (DR-11) |
| `model/` | `measure.py` (the `vco`, `vcomm` and `loop` benches: writes and runs their decks through signoff's header and netlist), `corners.py` (the same headers for runs by hand), `mismatch.py` (seeded threshold offsets), `bias_mismatch.py`, `plots.py` |
| `signoff/` | `ocaclk7.toml` (the configuration, kind models), the locked `ocaclk7.limits.toml`, the wire-load headers `wire1.sp`/`wire2.sp`, and `pending` |
| `rtl/` | The logic's description (`rtl/README.md`); the logic is the next issue |
| `tests/` | `test_measure.py`; `cases/` the decks the project wrote for its tests |
| `docs/` | `review.md` (the review table), `notes/` (one note a design failure), the plots |
