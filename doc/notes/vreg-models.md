# vreg in the real-number models, the loop and the noise budget

The ring's legs are moving onto the regulated rail `vreg`. The real-number models now carry that
rail, the logic bench checks that it is up before the band search counts, `model/loop.py` carries
the regulator's output impedance in the ring's gain, and the regulator's own noise has a first line
in the budget. The ring and the bias cells are not changed here (branches vco21 and bias21), so the
rail's figures come from today's ring on an ideal rail and from `cells/vreg.sp` with an ideal `vref`.

## The models

`rnm_bias` gains `hold` and `vref`. `vref` follows `VREF_LEVEL` times the bias current through its
filter, whose time constant is `VREF_TAU_S`, or `VREF_BYPASS_TAU_S` while `hold` is high.
`rnm_vreg` (`en`, `vref` → `vreg`) follows `VREG_GAIN` times `vref` to within 1 % in `VREG_START_S`
while `en` is high, and falls with `VREG_OFF_TAU_S` while it is low. In the logic bench its `en` is
`bias_en`. `rnm_vco` gains `vreg`: its rate is the band table's times the rail's share
1 − `RAIL_PUSH_PER_V`·d − `RAIL_BEND_PER_V2`·d², d being the rail's deficit below its level, and the
ring gives no edges where that share reaches 0 (a rail under about 0.31 V).

The new numbers are `rnmparams.RAIL`. Every parameter file carries them, and the model bench takes
them from there until it can measure them with the regulator in the core:

| Parameter | Value | Source |
|---|---|---|
| `VREF_LEVEL` | 0.4425 V | the `vreg` bench's ideal `vref` (0.75 of 0.590 V) |
| `VREF_TAU_S` | 1.200 µs | the vref study's filter, 400 kΩ and 3 pF at tt (pole 132.6 kHz) |
| `VREF_BYPASS_TAU_S` | 6.14 ns | the ring's bias-filter bypass at tt (`BYPASS_TAU_S`), which the architecture asks `vref`'s to equal; not a measurement of `vref` |
| `VREG_GAIN` | 4/3 | `cells/vreg.sp`'s divider, 100 kΩ over 300 kΩ |
| `VREG_START_S` | 5.02 ns | the `vreg` bench at tt, `start_ns` (3.48 ns at ff, 12.07 ns at ss) |
| `VREG_OFF_TAU_S` | 91 ns | `cells/vreg.sp` at tt on the `vreg` bench's start-up load, `en` falling: 63 % of the fall in 91 ns, 99 % in 380 ns |
| `RAIL_PUSH_PER_V` | 1.100 /V | today's ring at tt, N = 20's lock point (band 4, 0.3366 V), rail at 0.580 and 0.600 V |
| `RAIL_BEND_PER_V2` | 8.89 /V² | the same point, fitted over rails of 0.35 to 0.60 V |

The ring's rate against its rail at tt (`benches/headroom.py today --corner tt --drop D --at
4:0.3366`, the fixed leg's gate moved down with the rail):

| Rail (V) | 0.600 | 0.590 | 0.580 | 0.550 | 0.500 | 0.450 | 0.400 | 0.350 |
|---|---|---|---|---|---|---|---|---|
| f (GHz) | 4.7037 | 4.6554 | 4.6013 | 4.3949 | 3.8554 | 3.0518 | 2.0821 | 1.1342 |
| share of f at 0.590 V | 1.0104 | 1 | 0.9884 | 0.9440 | 0.8282 | 0.6555 | 0.4472 | 0.2436 |
| the model's share | 1.0110 | 1 | 0.9881 | 0.9418 | 0.8290 | 0.6717 | 0.4700 | 0.2238 |

On the rail the ring runs 7 % slower than on `vdd` at the same vctrl (4.655 against 5.0 GHz). Its
sensitivity to the rail at the rail's level is 2.8 times today's pushing on `vdd` (1.10 against
0.40 /V), because the legs then hold only 0.14 V.

## The rail check of the logic bench

`tb/ocaclk7_checks.sv` times every search it judges. The code that follows 1000 closes the first
counting window, so that window opened 32 reference cycles before it, and two more for the Gray
count's sampling. `vreg` must have been within 1 % of `VREG_GAIN`·`VREF_LEVEL` from then on, or the
search fails. The check runs in every case, so reruns, writes of N and the reset case are covered
as well as the cold starts. The checker's own tests drive a rail that arrives one cycle before the
window (passes, 4 ns early), one cycle after it (fails, 4 ns late), a rail held 1.5 % low, and a
2 % dip inside the window.

`make logic` (`signoff sim signoff/ocaclk7.toml logic`, branch rnm21 at 80913ff, 35 s) gives
`failures = 0` and `reset_unknowns = 0`. Every cold start has `vreg` within 1 % 248 to 252 ns before
the first window. The bands and the locked vctrl equal those of main's bench at 905a80d (run the same
way), and the lock times move by at most 28 ns (2.506 to 2.658 µs against 2.506 to 2.650 µs), since
the ring now starts on a rail still rising. The `model` bench at tt (`signoff sim
signoff/ocaclk7.toml model --corner tt` on fee821d, 4.2 minutes) meets every row it measures, with
`hop_lock` not measured as `signoff/pending` says. Its `cold_lock` is 2.658 µs, against 2.654 µs for
main's models on the same parameter file, and its jitter estimate of 3.5876 ps equals that of the CI
run of 9dd02f4, since its loop has no rail yet. The model bench was not run at ss or ff.

With `VREF_BYPASS_TAU_S` at the vref study's 414 ns (its first branch, where the bypass leaves `Cfl`
on `Rref`), the check fails. `vreg` comes within 1 % about 1.6 µs after the first window opens. At
N = 20 the search keeps band 2, and the loop then locks with vctrl at 0.18 V, outside its window
(485 failed checks). N = 12 locks only at 6.56 µs. A bypass of 60 ns still passes, with the rail
0 to 4 ns ahead of the window, so the bias's `vref` must settle with a time constant well under
60 ns while `hold` is high. `tests/test_rnm.py` holds both cases.

## The ring's gain through vreg's impedance

A volt of vctrl takes gi more current from the rail with `vreg` held. Through the regulator's output
impedance Z this moves `vreg` by −gi·Z, and the ring by −push·gi·Z, where push is its Hz per volt of
rail at a fixed vctrl. The ring's gain is then Kv(s) = Kv − gi·push·Z(s). `loop.Loop` takes a
`loop.Rail` (Z against frequency, gi, push). The continuous loop uses Kv(s), and the sampled loop
takes |Kv| at the continuous loop's crossover. The bench's Z includes the legs as its load, so their
own conductance is not counted a second time.

Each corner's parts were measured at N = 20's lock point of the CI run of 9dd02f4 (band and vctrl of
the `pump` bench), with the legs on a rail of 0.590 V. gi and Kv come from two ring points 20 mV
apart in vctrl, the legs' current being the fixed leg's, the mirror's and the diode's. push comes
from two points with the rail 10 mV either side of 0.590 V. Z comes from the `vreg` bench's `.ac`,
taken linearly in vctrl between its loads at 0.20 and 0.45 V. `make rail` runs all of it
(6.0 CPU-minutes at tt, ss and ff, one run at a time). Its figures equal those of the same runs made by hand before
d8930da.

| Corner | vctrl (V) | Kv on the rail (GHz/V) | gi (mA/V) | push (GHz/V) | Kv loss per Ω | \|Z\| at 5 MHz (Ω) | Kv loss at 5 MHz | Crossover (MHz) | −3 dB (MHz) | Phase margin (°) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 25 °C | 0.3366 | 4.340 | 0.845 | 5.120 | 0.100 % | 3.23 | 0.32 % | 4.814 → 4.799 | 6.726 → 6.704 | 69.94 → 69.93 |
| ss, 125 °C | 0.2657 | 4.245 | 0.660 | 4.825 | 0.075 % | 13.77 | 1.03 % | 5.926 → 5.868 | 8.845 → 8.729 | 69.20 → 69.32 |
| ff, −40 °C | 0.3075 | 4.920 | 1.125 | 4.510 | 0.103 % | 1.43 | 0.15 % | 4.090 → 4.084 | 5.774 → 5.766 | 64.75 → 64.73 |

The loop figures are N = 20 with the pump's current of the supply study at that point (17.56,
18.85, 15.76 µA) and the corner's filter, without and with the rail. The loss at the crossover
equals the loss at 5 MHz to 0.002 %. Z is flat to 20 MHz at every corner (3.23 to 3.28 Ω at tt,
13.82 to 13.04 Ω at ss, 1.43 to 1.46 Ω at ff), so the rail takes a near-constant share of Kv through
the loop's band. Its phase turns by at most 11° there. The largest |Z| at 5 MHz of the regulator's
note (14.87 Ω, ss, 125 °C, lightest load) at the largest loss per ohm (0.103 %) would cost 1.5 %,
which is inside DR-39's 3 %. Kv on the rail is 12 to 14 % under today's Kv on `vdd` (5.070, 4.805,
5.627 GHz/V), so the pump table must be made again once the ring moves.

## The regulator's own noise

`model/railnoise.py` runs `.noise` of `cells/vreg.sp` with `vref` ideal and the legs as a noiseless
sink of their current at the lock point, since their own noise belongs to the ring's line. A
deviation of the rail moves the ring by push, so the line is folded as the supply line is
(`supply.jitter_s`), through the sampled loop's high-pass, with the rail in the loop. The regulator's
own noise gives 4.64 ps at tt, 4.80 ps at ss and 3.51 ps at ff, against the 5 ps limit on the whole
budget. The feedback divider sets it. That design failure, and what was tried, is in
`vreg-divider-noise.md`.

| Corner | vreg's noise at 0.1 / 1 / 10 / 100 MHz (nV/√Hz) | rms, 100 kHz..100 MHz (µV) | Jitter (ps) |
|---|---|---|---|
| tt | 48.5 / 47.6 / 47.5 / 49.0 | 481 | 4.64 |
| ss | 59.6 / 58.2 / 57.2 / 32.6 | 461 | 4.80 |
| ff | 38.2 / 37.6 / 37.6 / 39.7 | 383 | 3.51 |

`vref`'s line will take the bias's `.noise` at `vref` times `vreg`'s gain from `vref`, 1.345 /
1.325 / 1.340 at tt / ss / ff at 1 kHz, through the same fold (`railnoise.rail_jitter_s`).

## Not done

- `vref`'s line of the budget: the bias has no `vref` yet (bias21).
- The `model` bench's loop and budget do not take the rail yet, since the ring in the core is still on
  `vdd`. When it moves, the bench needs `gi`, push and Z at its own lock points. Its loop rows,
  the jitter rows and the pump table must then be made again.
- The rail's parameters are tt figures written into every corner's file. The ring's rail
  sensitivity is today's ring's (`CANDIDATES["today"]`), not the headroom study's recommended ring.
- `VREG_OFF_TAU_S` was measured with the legs' gate held, while in the core the fixed leg turns off
  with the bias. The reset case holds `en` low for only a few cycles, so this was not run further.
- `VREF_BYPASS_TAU_S` is the architecture's requirement, not a figure of any `vref` circuit.
