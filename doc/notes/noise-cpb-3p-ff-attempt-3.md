# jitter at ff, attempt 3: the bias filter's capacitor at 3 pF (met)

**Row.** `jitter-ff` in `signoff/pending` (the project's own key): the specification binds the jitter
estimate at ss (5 ps); at ff it read 8.64 ps in the CI run of 038cdf7 and 5.30 ps after attempts 2
and 3 of the tt stretch row (`doc/notes/noise-cpb-attempt-2.md`, `noise-cpb-hold-bias-attempt-3.md`:
Cpb 2 pF), its largest line still the bias filter's resistor Rpb (4.09 ps). Attempt 1 of the tt row
(`noise-rpb-cpb-attempt-1.md`) gave no figure at ff.

**Tried.** Attempt 3 of the tt row took the pump's hold amplifier off `pbias`, so the bias filter's
capacitor no longer slows the first search window: Cpb can grow again. Above the Rpb-Cpb pole Rpb's
noise at the fixed leg's gate goes as 1/Cpb^2 in power, so 3 pF in place of 2 pF cuts that line by
1.5. Nothing else changed; the bypass (hold high) still ties Cpb to `pbias`, whose fall from vdd now
costs the ring's fixed leg only (`pbf` within 0.3 mV of its final level at the window, ss).

Runs on 2026-12-22 on the cells of 4dc76ba (the tt row's attempt 3 and the PFD's reset path, merged)
with Cpb 3 pF: `taskset -c 6|7 signoff sim signoff/ocaclk7.toml startup|model --corner C --out
build/f3-<bench>-C` (startup at tt, ss, ff; model at tt and ff), and the model bench at tt, ss and
ff once more by `make tables`' own commands on the same cells (commit b36a3b9's Cpb, the figures the
same at tt and ff):

| Figure | 038cdf7 (CI) | Cpb 2 pF (b83a50a) | Cpb 3 pF |
|---|---:|---:|---:|
| jitter at ff (estimate) / its Rpb line | 8.64 / 7.90 ps | 5.30 / 4.09 ps | **4.30** / 2.75 ps |
| jitter at tt (`jitter_stretch`, at most 4 ps) / its Rpb line | 5.32 / 4.22 ps | 3.92 / 2.17 ps | 3.65 / 1.45 ps |
| jitter at ss (`jitter`, at most 5 ps) / its Rpb line | 3.96 / 2.30 ps | 3.52 / 1.17 ps | 3.46 / 0.79 ps |
| `ring_start` tt / ss / ff (at most 0.5 %) | 0.118 / 0.416 / 0.019 % | 0.100 / 0.276 / 0.028 % | 0.100 / 0.138 / 0.028 % |
| bandwidth over N, least..greatest (tt / ss / ff) | | | 6.25..10.18 / 5.96..10.76 / 6.09..10.35 MHz |
| phase margin, least (tt / ss / ff) | | | 69.1 / 67.7 / 65.8 deg |

**Met.** 4.30 ps at ff, under the 5 ps that the specification sets at ss; the stretch row at tt gains
margin (3.65 against 4 ps). The ring's frequency at a code does not move (the fixed leg's gate sits
where it did); `make tables` was run again for the logic bench's filter time constants (Rpb Cpb
4.5 us, the bypass 6.1 ns). Kept in cells/vco.sp; the CI run after it judges the rows.
