# ocaclk7 review table

Every fault found in the plan's design review (its findings DR-1 to DR-12), and the cases of the
second review of the plan, each with the test or run that answers it and where it stands. "Built"
means the test or run exists and is run by CI; a figure names the run that made it.

## First review of the plan (DR-1 to DR-12)

| DR | Fault | Test or run | State |
|---|---|---|---|
| DR-1 | Counter crossing makes a locked loop chatter | Logic bench case: the `fb` edge swept through ±50 ps of `ref`, 10 000 cycles in lock, no `lol` | Not built: the logic and its bench come in the next issue (`signoff/pending`: `logic`) |
| DR-2 | Count resolution spends the fine window | `model` bench `window_margin_mv` over every N at every corner, target at the worst point between two bands | Not built: needs the logic and the model (`ocaclk7:spec:fine_window` pending) |
| DR-3 | A gate-driven fine leg is exponential near threshold | `vco` bench prints Kv/f at both window edges, least and greatest over bands | STATE_DR3 |
| DR-4 | The span misses 3.0 GHz at ff | `vco` bench rows `range_low`, `range_high`, `band_overlap` at every corner | STATE_DR4 |
| DR-5 | A lost reference leaves `lock` high | Logic bench cases "reference stops in lock" and "divided clock absent during the search" | Not built: the logic comes in the next issue |
| DR-6 | Temperature drift after calibration walks `vctrl` out of its window | `model` bench `drift_margin_mv` (stretch row `fine_window_drift`) | Not built: the PTAT share in `bias` and the model come later; STATE_DR6 |
| DR-7 | End stops give a false `cal_fail`, or no end at all | Logic bench cases: N beyond reach at both ends (flags steady 20 µs), reachable N just inside each end | Not built: the logic comes in the next issue |
| DR-8 | The bias is an unfiltered tuning port | RC on the ring's bias gates, pole ≤ 300 kHz at every corner; bypass while `hold` is high; a bias line in the jitter budget | STATE_DR8 |
| DR-9 | The divider loads one ring phase | The divider is clocked from `clk_out` (in `cells/ocaclk7_core.sp`); `vco` bench `div_headroom_pct` at every corner; `duty` bench with the divider load | STATE_DR9 |
| DR-10 | An Icp(N) table set at tt cannot hold the bandwidth at ss | 6-bit pump DAC (0..63 µA); the logic's table of N and band; `model` bench bandwidth and phase-margin rows over N, bands and crossed R/C | STATE_DR10 |
| DR-11 | The whole transistor loop does not fit CI | `loop` bench by the two runs (settling with behavioural ring and dividers fitted at the corner; ten reference cycles on transistors alone), each figure naming its run; the whole loop's run time at tt recorded | STATE_DR11 |
| DR-12 | The noise budget had no FinFET flicker | `model` bench prints the 1/f³ corner and each source of the jitter budget; starving devices stacked at twice the minimum length | STATE_DR12 |

## Second review of the plan

Cases found by reading the plan; each was checked with the shortest run that shows it where the
part exists.

| Case | Where | What was done | State |
|---|---|---|---|
| 1. Lock stays high with the clock up to 1.5 % off | Logic: lock and loss of lock | The case holds for the plan: per-window sums restart at zero, so a steady error under 2/128 is never seen. The rule (a running account of `fb` minus reference counts from lock, `lol` when it moves by more than 2) is written into the logic's description, `rtl/README.md`, with its bench case | Not built yet: the logic comes in the next issue (`signoff/pending`: `case-steady-error`) |
| 2. Bias mismatch can take 5 GHz out of reach | Blocks `bias`, `vco`; benches | STATE_CASE2 | STATE_CASE2B |
