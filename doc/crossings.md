# Crossings of the specification's ranges (part 7): the ring and the bias

Each block's shortest bench, run once outside CI where the specification's ranges cross the
sign-off corners (which pair ss with 0.665 V, 125 °C and ff with 0.735 V, −40 °C): slow and cold,
fast and hot at low supply, and the passives (`rscale`, `cscale`) against the transistors.

## The ring's range ends (bias at its operating point, then the transistor ring and buffer)

Run: `build/ring/quick.py` (by hand, not committed: the corner's header with the temperature, supply
and passives below, `ring.bias_point`, then `ring.ring_pairs` at one point), cells of commit 466e0a2
(CTAT bias, banked ring mirrors, bank ratio 1.097). Slowest band = code 15 at vctrl 0.20 V (limit
≤ 3.0 GHz); fastest band = code 0 at 0.45 V (limit ≥ 5.0 GHz). No mismatch.

| Run | Process | vdd (V) | T (°C) | rscale / cscale | pbias (V) | slowest (GHz) | fastest (GHz) | Result |
|---|---|---|---|---|---|---|---|---|
| C1 slow, cold | ss | 0.665 | −40 | 1.2 / 1.2 | 0.303 | 1.088 | 5.431 | met (fastest 8.6 % over) |
| C2 fast, hot, low supply | ff | 0.665 | 125 | 0.8 / 0.8 | 0.376 | 2.500 | 9.785 | met (slowest 17 % under) |
| C3 fast transistors, slow passives | ff | 0.735 | −40 | 1.2 / 1.2 | 0.401 | 1.222 | 6.301 | met |
| C4 slow transistors, fast passives | ss | 0.665 | 125 | 0.8 / 0.8 | 0.326 | 2.110 | 8.253 | met |
| ff hot (temperature end) | ff | 0.735 | 125 | 0.8 / 0.8 | 0.444 | 2.613 | — | met |
| ss hot (sign-off corner) | ss | 0.665 | 125 | 1.2 / 1.2 | 0.367 | — | 5.494 | met |
| ff cold (sign-off corner) | ff | 0.735 | −40 | 0.8 / 0.8 | 0.378 | 2.428 | — | met |

The tightest crossing is C1 (the fastest band at ss, −40 °C), where the ring is slowest now that
the bias no longer rises with temperature; C1 and the ff hot end are kept as rows of the project's
configuration on the short two-point deck `benches/vco_ends.sp` (`range_high_temp` at ss and
`range_low_temp` at ff, each at −40 and 125 °C).

## The ring at cold start (DR-15) at the crossings

Run: `benches/startup.py`'s `startup_bench` by hand (`build/ring/run_x.py`, the same header as above):
bias, pump in hold, filter and vco from `bias_en`; the ring's error at the first search window
(288 ns) against its final frequency, code 8 at hold's level (limit 0.5 %).

| Run | Process | vdd (V) | T (°C) | rscale / cscale | vctrl at 288 ns / final (mV) | error (%) |
|---|---|---|---|---|---|---|
| C1 slow, cold | ss | 0.665 | −40 | 1.2 / 1.2 | 307.1 / 305.4 | 0.184 |
| C2 fast, hot, low supply | ff | 0.665 | 125 | 0.8 / 0.8 | 307.6 / 307.2 | 0.042 |

At every run pbf had reached its final level by 288 ns (to 0.1 mV); what is left is vctrl, still
settling from the pump's hold amplifier A3 (4.6 mV above its final level at ss, 125 °C, where the
error is 0.42 %, the largest seen).

## The bias's temperature share, by temperature (DR-20)

Run: `build/ring/ends.py` and `quick.py` (bias operating point, then the ring), no mismatch. The ring
at a fixed code and vctrl, GHz:

| Case | −40 °C | 25 °C | 85 °C | 105 °C | 125 °C | largest move over 20 °C |
|---|---|---|---|---|---|---|
| tt, code 8, 0.20 V | 2.9415 | 2.9865 | 3.0678 | 3.1043 | 3.1466 | +1.36 % (105..125 °C) |
| tt, code 8, 0.325 V | 3.3729 | 3.4059 | 3.4785 | 3.5118 | 3.5506 | +1.10 % (105..125 °C) |
| tt, code 8, 0.45 V | 3.8292 | 3.8335 | 3.8843 | 3.9109 | 3.9426 | +0.81 % (105..125 °C) |
| ff, code 15, 0.20 V | 2.4277 | 2.4710 | 2.5426 | 2.5749 | 2.6126 | +1.46 % (105..125 °C) |

Within ±1.5 % over any 20 °C, tightest at the hot end at the window's bottom, where the ring itself
speeds up at a fixed current (the 105 °C tt point comes from a separate run of the same cells).

Before the CTAT share (commit 677cc0c, PTAT bias), DR-20 records these crossings missing: at ff,
0.735 V, 125 °C the slowest band ran at 3.97 GHz, and at ss, −40 °C the fastest band's Kv/f was
1.8× its value at ss, 125 °C.
