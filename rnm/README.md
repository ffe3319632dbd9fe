# Real-number models of ocaclk7's blocks

One block a file, SystemVerilog with `real` signals, run in Verilator 5 (`--binary --timing`) and
Icarus 13 (`-g2012`). Each reads its parameters from the package `ocaclk7_params`
(`ocaclk7_params.svh`), written by `model/rnmparams.py` from the `model` bench's measurements at a
corner; the tt copy that the `logic` bench uses is `tb/ocaclk7_params_tt.svh`. The rail's numbers
(`vref`, the regulator, the ring's rail sensitivity) are `rnmparams.RAIL` until the `model` bench
measures them (`doc/notes/vreg-models.md`). Times in ns
(`timescale 1ns / 1fs`).

| File | Module | Ports | Equation |
|---|---|---|---|
| `bias.sv` | `rnm_bias` | `en hold` → `ibias` (over its settled value) `vref` | first order after `en`, τ = `BIAS_START_S`/3 (95 % at `BIAS_START_S`); `vref` follows `VREF_LEVEL` · ibias with τ `VREF_TAU_S`, or `VREF_BYPASS_TAU_S` while `hold` is high |
| `vreg.sv` | `rnm_vreg` | `en vref` → `vreg` | with `en` high, first order towards `VREG_GAIN` · vref, τ = `VREG_START_S`/ln 100 (within 1 % at `VREG_START_S`); with `en` low, falls with τ `VREG_OFF_TAU_S` |
| `pfd.sv` | `rnm_pfd` | `ref_clk fb_clk` → `up dn` | two flip-flops set by the rising edges, reset by their AND after `PFD_RESET_S`; an edge during the reset is lost |
| `cp.sv` | `rnm_cp` | `up dn i[5:0] en hold vctrl ibias` → `icp park vpark` | Icp = code × `ICP_LSB` × ibias, up/dn in the ratio `ICP_UPDN_RATIO` about that mean; off within 50 mV of a rail; `hold`: pump off, vctrl parked at `V_HOLD` |
| `lpf.sv` | `rnm_lpf` | `icp park vpark` → `vctrl` | R + C1 with C2 across, solved exactly at each change of the current (charge grows as I·t, the difference of the capacitors' voltages relaxes to I·R·C1/(C1+C2) with τ = R·C1·C2/(C1+C2)); parked: C2 at the level, C1 follows through R; sampled every 50 ps between events |
| `vco.sv` | `rnm_vco` | `vctrl b[3:0] hold ibias vreg band_scale dtemp` → `outp outn` | f = band cubic in vctrl − `V_MID` (`band_fit`), on along the edge slope outside the window, × (0.95·leg + 0.05), the fixed leg's share (DR-8); leg follows ibias with `BIAS_TAU_S`, or `BYPASS_TAU_S` while `hold` is high (DR-15), from 0 (pbf starts at vdd); × (1 + `FINE_DRIFT_PCT_PER_20C`/100 · dtemp/20); × the rail's share 1 − `RAIL_PUSH_PER_V`·d − `RAIL_BEND_PER_V2`·d², d the rail's deficit below `VREG_GAIN`·`VREF_LEVEL`, and no edges where that share is 0 or less; `band_scale` moves the whole table for a bench |
| `clkbuf.sv` | `rnm_clkbuf` | `inp inn` → `out` | out = inp > inn; its constant delay sits inside the loop and moves no edge the PFD sees in lock |
| `mmd.sv` | `rnm_mmd` | `clk p[3:0] ext` → `fb` | N = 16 + p (ext = 1) or 8 + p[2:0]; fb rises every N clock edges, two clocks wide; N taken at each period's start |
| `div2.sv` | `rnm_div2` | `clk en` → `half` | on each rising clk edge r₁ ← en, r₂ ← r₁, half ← r₂ ∧ ¬half; en low clears r₁ and r₂ at once. half starts 3 edges after en rises, toggles at clk/2 with every pulse one clk period, and parks low on the first edge after en falls. half itself is not cleared by en, so a fall of en never cuts a pulse short; it starts low |

`tb/rnm_unit_tb.sv` drives each model alone with inputs whose answers are known (tests/test_rnm.py).
The loop around the real logic, its cases and the specification's two invariants as assertions are
in `tb/` (`tb/logic.py`, the `logic` bench), with a third check in every case: `vreg` within 1 % of
its level before each band search's first counting window opens (DR-15); `benches/rnmrun.py` runs the cold start at each N for the
`model` bench.
