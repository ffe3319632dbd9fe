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

RESULTS_TABLE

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

TIMES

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
