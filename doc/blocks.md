# Blocks

The cells' opening comments hold only what a designer would not expect; their ports, budgets and
measured figures are here. Budgets are the architecture's; each figure names the run that made it
(runs by hand on 2026-12-22, folders under `build/`, not committed, or the CI run of 954818c where a figure names it).

| Cell | Ports | Budget | Measured |
|---|---|---|---|
| `bias` | `en hold pbias nbias vref vdd vss` | ≤ 50 µW; up in < 100 ns from 0 V; f at a fixed code within ±1.5 % over any 20 °C (DR-6, DR-20) | I_REF 3.14 / 4.01 / 5.20 µA at ss / tt / ff (both shares end on ideal resistors, so it goes as 1/rscale); 20.8 / 26.0 / 33.5 µW; up from `en` in 12.3 / 11.5 / 9.3 ns, from a 10 ns supply ramp in 18.4 / 18.1 / 16.0 ns (`bias` bench, `signoff sim`); pbias σ under mismatch 3.4 / 3.8 / 3.9 % (`benches/bias_mismatch.py`, 20 seeds); ring drift over 20 °C at most +1.46 % (ff, code 15, 0.20 V; `doc/crossings.md`) |
| `pfd` | `ref fb up upb dn dnb vdd vss` | reset pulse 40..80 ps; `ref`→`up` and `fb`→`dn` matched within 5 ps | reset pulse 64.0 / 60.7 ps at ss, 125 / -40 °C and 46.9 / 49.2 ps at ff, -40 / 125 °C (`pfd` bench, CI run of 954818c), 52.0 / 54.7 ps at tt, -40 / 125 °C; 72.7 ps at most with every wire load doubled; skew at most 0.09 ps (`pfd` bench by hand, `doc/notes/wire2-pfd-reset-attempt-3.md`) |
| `cp` | `up upb dn dnb i0..i5 en hold vctrl pbias nbias vdd vss` | up/dn mismatch ≤ 3 % over 0.20..0.45 V; off leakage ≤ 20 nA; ≤ 80 µW | worst up/dn 0.63 / 0.10 / 0.11 % at ss / tt / ff; leakage 2.35 / 0.024 / 0.036 nA; 42.8 / 44.0 / 46.0 µW; code 22 gives 23.2 / 22.7 / 22.6 µA; hold level 0.3066 / 0.3217 / 0.3378 V, σ 5.1 / 4.8 / 4.8 mV under mismatch (`model` bench, CI run of 954818c, 20 seeds); Icp at code 22 under mismatch 15.6..20.2 / 18.6..25.7 / 23.0..33.5 µA |
| `lpf` | `vctrl vss` | R 8 kΩ, C1 22 pF, C2 0.44 pF, each × rscale or cscale | ideal parts |
| `vco` | `vctrl b0 b1 b2 b3 hold pbias outp outn vdd vss` | window 0.20..0.45 V; Kv/f 0.8 /V ± 15 %; band step ≤ 10 %; ≤ 3 mW at 5 GHz tt | range 1.170..5.883 / 1.636..7.824 / 2.466..10.677 GHz at ss / tt / ff; least overlap 55.8 / 65.8 / 71.0 %; largest step 9.88 / 9.53 / 9.05 %; Kv/f at 0.20 V 0.88..1.02 / 0.95..1.08 / 0.99..1.10 /V, at 0.45 V 0.65..0.73 / 0.78..0.88 / 0.85..0.95 /V (`vco` bench, CI run of 954818c); fixed node capacitors 14 / 12 fF, 2 fF kept back for a drawn bank's inner nets (`doc/wire-loads.md`) |
| `div23` | `ci mi p mo co vdd vss` | the first cell toggles at ≥ 1.2 × the ring's top; the chain ≤ 0.5 mW at 5 GHz tt | divides to 24.6..28.1 GHz at the ss crossings, ≥ 31.8 GHz (the bench's ceiling) at ff (`doc/crossings_blocks.md`); from `clkbuf`, 10.96 / 15.59 / 22.01 GHz at ss / tt / ff, 72.3 / 77.3 / 77.3 % over the ring's top (`vco` bench, CI run of 954818c), the same with the keepers on y1, ym and q1 (`vco` bench by hand at tt, ss and ff, branch divsupply, 2026-12-23, where the `duty` bench at ss gave 48.67..51.73 %); 19.53 GHz from the ideal clock at ss, -40 °C, 0.665 V with them (24.56 GHz before, `doc/notes/div-keepers-ff-hot.md`) |
| `clkbuf` | `inp inn out vdd vss` | duty 50 ± 2 % systematic, ± 3 % at 3σ; passes the ring's top; ≤ 0.6 mW | duty 50.15..50.42 % at every crossing; 70..284 µW (`doc/crossings_blocks.md`, into the 23 fF it drove before the half-rate output; in the core it now drives `clk_local`, about 1.6 fF, and a last stage sized for that was tried and not kept, `doc/notes/clkbuf-last-stage-resize.md`); under mismatch with the first `div23` 48.71..51.73 % at ss (`duty` bench, CI run of 954818c, before the half-rate output) |
| `div2` | `clk en half vdd vss` | static; toggles at ≥ 1.2 × the ring's top; whole pulses only, parked low with `en` low; ≤ 0.15 mW at 5 GHz tt | toggles at 10.5 GHz at ss and 17 GHz at ff (1.65 and 1.37 × the ring's top of the CI run of 954818c; by hand, `ring.divides` from ideal edges); 7.3 µW at 5 GHz tt (by hand, `div2` on its own supply in the `half` deck); with `clk_half`'s `halfbuf`, 60.1 µA (42.1 µW) at 5 GHz and 36.1 µA at 3 GHz, tt (`half` bench, `signoff sim` on ed92ba2 of branch hdoc); with its clock stopped at ff, 125 °C, `half` held high for 19 ns and cleared 2.13 ns after `en` falls (`make case-div2_stopped CORNER=ff`); shortest pulse of `clk_half` 99.7 / 99.9 / 99.6 % of a `clk_out` period at tt / ss / ff (`half` bench, `signoff sim` on the working tree of branch half); duty 49.22..50.70 % at ss under mismatch (`duty` bench, the same) |
| `clkdly` | `clk out vdd vss` | a copy of `div2`'s clock-to-`half` path for the rising edge; a driven, unratioed falling edge; `clk_out` duty unmoved | `clk_half` after `clk_out` at their trees 0.69 / 0.63 / 0.69 ps at most at tt / ss / ff, N = 20 and 12 (`half` bench by `signoff sim`, branch clkdly43); `clk_out` duty σ 0.99 % over 60 seeds at ss (1.07 % with the ratioed fall), Nup's threshold ±30 mV moves it +0.51 / −0.45 % (`make case-clkdly_fall_vt CORNER=ss`; `doc/notes/clkdly-ratioed-fall.md`); input charge 0.325 fC an edge at tt |
| `halfbuf` | `in out vdd vss` | one for each 20 fF tree (`clk_out`, `clk_half`) | `clk_out` under mismatch 48.36..52.97 % at ss (`duty` bench, the same; 48.71..51.73 % before the half-rate output) |
| `vreg` | `en vref vreg vdd vss` | PSR ≥ 26 dB DC..100 MHz at the lock point's load; loop phase margin ≥ 45° over the ring's load range; σ(`vreg`) ≤ 5 mV; ≤ 100 µW; its output impedance ≤ 3 % of Kv through the fine leg (DR-35 to DR-39) | not yet in the core: on copies of today's legs (0.40..0.88 mA) and an ideal `vref` at 0.4425 V, `vreg` 0.590 V; least phase margin 56.3° (ff, −40 °C) .. 96.6°; PSR at least 29.07 dB (ss, 125 °C), 24.96 dB there with `vreg` 3σ high; |Z| at 5 MHz 1.6..14.9 Ω (at most 1.7 % of Kv); quiescent 31..66 µW; start-up 3.3..12.1 ns; σ(`vreg`) 4.5..5.4 mV over 20 seeds (`vreg` bench by `signoff sim` at tt, ss, ff and −40 / 125 °C, branch vreg20, `doc/notes/vreg-first-cut.md`) |
| `mmd` (level) | `clk p0..p3 ext fb vdd vss` | N = 8..15 (ext low), 16..31 | counts N for N = 12..20 at ss, -40 °C, 0.665 V (`tests/cases/mmd_count.sp`); from band 15 at hold's level (2.82 / 3.03 GHz) at ff, 125 °C, 0.665 / 0.735 V, every N of 12..20 right with the keepers, N = 15 read as 11 at 0.665 V without them (`mmd_slow`, by hand, `doc/notes/div-keepers-ff-hot.md`); with them also N = 12..20 at the ss corner from 5 GHz, clk→fb 33.7 ps (`make case-mmd_count CORNER=ss`, 2026-12-23) |
