# ocaclk7 review table

Every fault found in the plan's design review (its findings DR-1 to DR-12), and the cases of the
second review of the plan, each with the test or run that answers it and where it stands. "Built"
means the test or run exists and is run by CI; a figure names the run that made it.

## First review of the plan (DR-1 to DR-12)

| DR | Fault | Test or run | State |
|---|---|---|---|
| DR-1 | Counter crossing makes a locked loop chatter | Logic bench case: the `fb` edge swept through ±50 ps of `ref`, 10 000 cycles in lock, no `lol` | Not built: the logic and its bench come in the next issue (`signoff/pending`: `logic`) |
| DR-2 | Count resolution spends the fine window | `model` bench `window_margin_mv` over every N at every corner, target at the worst point between two bands | Not built: needs the logic and the model (`ocaclk7:spec:fine_window` pending) |
| DR-3 | A gate-driven fine leg is exponential near threshold | `vco` bench prints Kv/f at both window edges, least and greatest over bands | Built. Kv/f (1/V) at the 0.20 V / 0.45 V edges, least..greatest over bands (the `vco` bench in the clean-clone sign-off run of commit fac3b12; the same figures by hand): tt 0.94..0.99 / 0.76..0.80, ss 0.67..0.72 / 0.47..0.51, ff 1.24..1.30 / 0.99..1.04. The fine leg is a degenerated transconductor, so Kv/f is near-flat across the window at a corner, but the target 0.8 ± 15 % is met only in part: the spread over corners is open (`doc/notes/vco-kv-spread-ss.md`), and its effect on the loop is judged by the model's bandwidth and phase-margin rows, not built yet |
| DR-4 | The span misses 3.0 GHz at ff | `vco` bench rows `range_low`, `range_high`, `band_overlap` at every corner | Built, met at every corner (the `vco` bench in the clean-clone sign-off run of commit fac3b12): slowest band at 0.20 V 2.08 / 1.64 / 2.67 GHz at tt / ss / ff (limit ≤ 3.0, target ≤ 2.8), fastest band at 0.45 V 8.23 / 6.47 / 10.33 GHz (limit ≥ 5.0, target ≥ 5.4), least adjacent-band overlap 68 / 49 / 78 % (limit ≥ 20 %), largest band step 8.4 / 8.7 / 8.0 % |
| DR-5 | A lost reference leaves `lock` high | Logic bench cases "reference stops in lock" and "divided clock absent during the search" | Not built: the logic comes in the next issue |
| DR-6 | Temperature drift after calibration walks `vctrl` out of its window | `model` bench `drift_margin_mv` (stretch row `fine_window_drift`) | Not built: the PTAT share in `bias` and the model come later; the bias's I_REF moves +0.31 %/°C at tt (3.14 / 3.96 / 5.17 µA at -40 / 25 / 125 °C, `doc/notes/bias-*.md`, a hand operating-point deck), the figure the PTAT share will be set from |
| DR-7 | End stops give a false `cal_fail`, or no end at all | Logic bench cases: N beyond reach at both ends (flags steady 20 µs), reachable N just inside each end | Not built: the logic comes in the next issue |
| DR-8 | The bias is an unfiltered tuning port | RC on the ring's bias gates, pole ≤ 300 kHz at every corner; bypass while `hold` is high; a bias line in the jitter budget | In part. Built: the RC on the ring's bias gate inside `cells/vco.sp` (1.5 MΩ·rscale, 1 pF·cscale to vdd: pole 106 kHz at tt, 166 kHz at ff, ≤ 300 kHz at every corner by its values). Not built: its bypass while `hold` is high (the plan gives the vco no `hold` port; it comes with the logic), and the bias line of the jitter budget (the model) |
| DR-9 | The divider loads one ring phase | The divider is clocked from `clk_out` (in `cells/ocaclk7_core.sp`); `vco` bench `div_headroom_pct` at every corner; `duty` bench with the divider load | In part. Built: the divider is clocked from `clk_out` after `clkbuf` (`cells/ocaclk7_core.sp`); the `vco` bench's `div_headroom_pct` (stretch row `divider_headroom`): the first div23, clocked from clkbuf, divides by 2 and 3 up to 17.2 / 14.7 / 26.3 GHz at tt / ss / ff, 86 / 114 / 114 % over the ring's top of 9.21 / 6.85 / 12.27 GHz (sign-off run of fac3b12). Not built: the `duty` bench with the divider load (`signoff/pending`) |
| DR-10 | An Icp(N) table set at tt cannot hold the bandwidth at ss | 6-bit pump DAC (0..63 µA); the logic's table of N and band; `model` bench bandwidth and phase-margin rows over N, bands and crossed R/C | In part. Built: the 6-bit pump DAC, 1 µA a step (code 22 gives 22.95 / 23.17 / 23.03 µA at tt / ss / ff, `benches/cp.sp`; codes 8 and 63 work). Not built: the logic's table of N and band, and the model's bandwidth and phase-margin rows (`signoff/pending`) |
| DR-11 | The whole transistor loop does not fit CI | `loop` bench by the two runs (settling with behavioural ring and dividers fitted at the corner; ten reference cycles on transistors alone), each figure naming its run; the whole loop's run time at tt recorded | Built: the `loop` bench runs the two runs at every corner, each figure naming its run. The whole transistor core runs at about 15 s of CPU a simulated ns at tt (run B's ten cycles: 601 s for 41 ns; each free-running pass 270..290 s for 15.5 ns; one thread, by hand on a shared machine); settling from the 100 ps step needs about 600 ns (run A: within ±5 ps of its mean from about 400 ns), so the whole loop as one run would take about 2.5 hours a corner, over the 30 minutes: hence the two runs. Run A took 14 minutes at tt alone and 21..24 minutes a corner in the sign-off run of fac3b12, where the whole `loop` bench took 46 / 44 / 52 minutes at tt / ss / ff. The whole loop as one run is `make loop-full` (not run). Run B's start needed a ladder (the core's operating point, or with the divider held, or joined from its halves: `doc/notes/loop-core-op.md`); at ff it does not start in lock (the PFD's initial state, `doc/notes/loop-run-b-start.md`), so `lock` is open there (`signoff/pending`) |
| DR-12 | The noise budget had no FinFET flicker | `model` bench prints the 1/f³ corner and each source of the jitter budget; starving devices stacked at twice the minimum length | In part. Built: the ring's fixed and fine legs and their mirrors at twice the minimum length (l = 40 nm), the bias's devices at 40..320 nm. Not built: the 1/f³ corner and the sources of the jitter budget (the model) |

## Second review of the plan

Cases found by reading the plan; each was checked with the shortest run that shows it where the
part exists.

| Case | Where | What was done | State |
|---|---|---|---|
| 1. Lock stays high with the clock up to 1.5 % off | Logic: lock and loss of lock | The case holds for the plan: per-window sums restart at zero, so a steady error under 2/128 is never seen. The rule (a running account of `fb` minus reference counts from lock, `lol` when it moves by more than 2) is written into the logic's description, `rtl/README.md`, with its bench case | Not built yet: the logic comes in the next issue (`signoff/pending`: `case-steady-error`) |
| 2. Bias mismatch can take 5 GHz out of reach | Blocks `bias`, `vco`, `cp`; benches | The case holds for the plan. Runs: the bias alone over 20 fixed seeds (`model/bias_mismatch.py`, 10 mV sigma on every device): a plain beta multiplier gave I_REF a sigma of 29.5 % at ss (48.7 % tt, 67 % ff); rebuilt of averaging banks of 16 separate devices with degenerated mirrors, 2.0 % at ss (3.7 % tt, 4.9 % ff; `doc/notes/bias-mismatch.md`). A new bench, `vcomm` (bias, ring and buffer, 20 fixed seeds, each seed's own bias operating point), with two rows of the project's own configuration: `range_high_mismatch` (fastest band at 0.45 V, ss, ≥ 5.0 GHz) and `range_low_mismatch` (slowest band at 0.20 V, ff, ≤ 3.0 GHz). In the sign-off run of fac3b12: at ss the fastest band was no lower than 5.56 GHz over the 20 seeds (sigma 5.3 %); at ff the slowest band reached 3.75 GHz (seeds 7, 17, 18 and 19 over 3.0; sigma 19.9 %). The pump's DAC under the same mismatch spreads Icp from 10.6 to 36.4 µA (`doc/notes/cp-random-mismatch.md`) | In part: the top of the range holds at ss; the bottom at ff does not (`range_low_mismatch` open in `signoff/pending`, `doc/notes/vco-range-mismatch-ff.md`); bandwidth and window under mismatch need the model (`case-mismatch-bandwidth` in `signoff/pending`) |
