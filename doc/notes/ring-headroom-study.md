# vco: the ring's headroom for the regulated leg rail (DR-35)

The ring's legs (the fixed leg `Nfix*`, the fine mirror `Npm*` with its diode `Npd*`, and the bias
filter's `Cpb`) are to move from `vdd` onto the regulated rail `vreg`. DR-35 asks that the
regulator's dropout, 3σ of `vreg` and 4·VT across the legs fit under `vdd` − `vring` at the fastest
band with `vctrl` at 0.45 V, at ss, 0.665 V, at −40 °C and at 125 °C. With a dropout of 60 mV and
σ(`vreg`) of 5 mV the sum is 155.4 mV at −40 °C and 212.2 mV at 125 °C (4·VT = 80.4 and 137.2 mV).
The fastest band is code 0, every bank unit off (`vco_bank`'s units hang on `t1..t15`, which the
decoder raises as the code rises).

Today's ring misses the sum by 9.2 mV at ss, 125 °C. Twice the fins in the ring's stage, with the
fixed node capacitors and the band bank moved to keep the range, and `Rdeg` raised from 7 kΩ to 8 kΩ,
leaves 62 mV at 125 °C and 79 mV at −40 °C at the same leg current. Its Kv/f at 0.20 V is lower
than today's by 0.02..0.08 /V at every point run, and at 0.45 V it stays within 0.06 /V of today's.
That candidate, with each doubled stage device drawn as two of today's (`fins2d-r8k-split`, below),
is the recommendation. The range's top at the cold end of ss under mismatch stays thin on the rail,
for today's ring and for this one.

## How the figures were made

Every figure comes from `benches/headroom.py` as committed on branch `headroom20` (from main
70f3568), run on 2026-12-24. It writes a copy of `cells/vco.sp` edited to a named candidate into the run folder and
leaves `cells/vco.sp` alone. In every copy the legs sit on their own rail `vlegs`, each leg through
a 0 V source that reads its current. The ring points are `ring.ring_pairs` as the `vco` bench runs
them: `pbias` held at the corner's transistor bias operating point, the ring started at its running
`vring` and refused while its timed periods spread by more than 0.08 %, clkbuf and its load on the
outputs. Each point prints `vring`, the fixed leg's current (Ifix), the mirror's (Ipm) and the
diode's, averaged over the four timed periods. Power is `vdd` times the legs' current and `vsup`'s
(the decoder and clkbuf), without the bias.

Two cases are run at each point. With the rail at `vdd` the circuit is today's. With `--drop 0.075`
the rail sits at `vdd` − 75 mV (60 mV dropout and 15 mV of 3σ, an ideal regulator at its low end)
and `pbias` moves down by the same 75 mV, which stands for the fixed leg's gate bias remade on
`vreg`. "Left" is `vdd` − `vring` − 60 mV − 15 mV − 4·VT in both cases. In the second case it is
the legs' own voltage less 4·VT, and `vring` there is a few mV lower because the legs give less
current.

```
taskset -c 0-3 python3 benches/headroom.py CAND --corner C --temp T --points kv --dir build/headroom/CAND-CT
taskset -c 0-3 python3 benches/headroom.py CAND --corner ss --temp T --drop 0.075 --points top --dir build/headroom/CAND-ssT-reg
taskset -c 0-3 python3 benches/headroom.py CAND --corner ss --points legs [--gate G] --dir build/headroom/legs-...
taskset -c 0-3 python3 benches/headroom.py CAND --corner ss --drop 0.075 --seeds 10 --dir build/headroom/seeds-...
taskset -c 0-3 python3 benches/headroom.py CAND --corner ss --points vco --dir build/headroom/vco-CAND-ss
```

`--points kv` runs code 0 and code 15 at four `vctrl` points across 0.20..0.45 V, and Kv/f at each
edge comes from the cubic through them, as in the `vco` bench. The corners are the locked table's
(ss 0.665 V, tt 0.70 V 25 °C, ff 0.735 V), with `--temp` replacing the header's temperature. A
`--points kv` run takes 1 to 2 minutes of one core.

## Today's ring

| Point | vdd − vring (mV) | Left (mV) | Ifix + Ipm (µA) | Fastest band at 0.45 V (GHz) | Power (µW) |
|---|---|---|---|---|---|
| ss, 0.665 V, 125 °C | 203 | −9.2 | 355 + 257 | 5.849 | 469 |
| ss, 0.665 V, −40 °C | 180 | +24.5 | 403 + 207 | 5.850 | 457 |
| tt, 0.70 V, 25 °C | 228 | +50.2 | 468 + 285 | 7.724 | 609 |
| ff, 0.735 V, −40 °C | 259 | +103.2 | 616 + 339 | 10.501 | 825 |
| ff, 0.735 V, 125 °C | 281 | +68.9 | 552 + 427 | 10.620 | 874 |
| ss, 125 °C, rail at vdd − 75 mV | 216 | +3.4 | 320 + 231 | 5.432 | 425 |
| ss, −40 °C, rail at vdd − 75 mV | 188 | +33.1 | 364 + 191 | 5.445 | 418 |

The ss, 125 °C top agrees with the `vco` bench's 5.8486 GHz in the CI run of 1470c75. The legs
hold 0.18..0.20 V at ss, more than the 0.12..0.155 V that DR-35 quotes, which came from an older lvt
ring (the same figure is traced in `vco-kvf-attempt-3.md`). Hot is the binding end because 4·VT
grows faster than the legs' voltage does. On the rail the fastest band at ss falls by 7 % (5.85 to
5.43 GHz) because the legs then hold 0.11..0.14 V and lose 10 % of their current.

The 4·VT term is not saturation for these legs. Measured alone at ss, 125 °C (DC, the legs' Vds
swept, `--points legs`), today's fixed leg carries 87 % of its 0.25 V current at 0.14 V, and its
output conductance there is 3.4 times that at 0.25 V:

| Legs, ss, 125 °C, vctrl 0.45 V | Ifix at Vds 0.10 / 0.14 / 0.20 / 0.25 V (µA) | gds of Ifix at the same (µA/V) | gds of Ipm (µA/V) |
|---|---|---|---|
| today (`Nfix` nfin=2 l=40n, `Npm` nfin=4 l=40n) | 273 / 315 / 348 / 362 | 1391 / 780 / 369 / 233 | 991 / 543 / 255 / 162 |
| `Nfix` nfin=4 l=80n, same gate (`fins2b-fix80`) | 309 / 355 / 389 / 403 | 1545 / 836 / 367 / 221 | as today |
| `Nfix` nfin=4 l=40n, gate 50 mV higher, `Npd`/`Npm` nfin=8 (`fins2b-legs2 --gate 0.050`) | 309 / 343 / 368 / 379 | 1200 / 603 / 278 / 181 | 837 / 415 / 192 / 126 |
| the same, gate 55 mV higher (`--gate 0.055`) | 289 / 320 / 342 / 352 | 1086 / 541 / 249 / 164 | as above |

The longer fixed leg gives 12 % more current at the same gate and no less output conductance in
this kit's card, so length buys nothing here. Twice the fins at the same current (the gate remade
at half the density, which `vreg`'s own diode allows) lowers the conductance at 4·VT by a quarter
and keeps 91 % of the 0.25 V current there. The legs' voltage is set by `vring`, and `vring` by the ring's
own devices, so the stage is where the headroom is won.

## Candidates

| Candidate | Edits of `cells/vco.sp` |
|---|---|
| today | none (the legs on `vlegs` at `vdd`) |
| fins15c | stage fins ×1.5 (`Nna`/`Nnb` 108, `Npa`/`Npb` 132, cross pair 33); `Cf1*`/`Cf2*` 9.3 fF, `Cf3*` 7.3 fF |
| fins15b | stage fins ×1.5; fixed caps as today; bank units and switch fins ×1.14 |
| fins2 | stage fins ×2 (144, 176, 44); caps and bank as today |
| fins2c | stage fins ×2; `Cf1*`/`Cf2*` 4.6 fF, `Cf3*` 2.6 fF |
| fins2b | stage fins ×2; fixed caps 10.2 / 8.2 fF; bank ×1.185 |
| fins2b-r8k | fins2b with `Rdeg` 8k |
| fins2d-r8k | stage fins ×2; fixed caps 8.8 / 6.8 fF; bank ×1.113; `Rdeg` 8k |
| fins2d-r8k-split | fins2d-r8k with each stage device as two instances of today's size |
| fins2b-legs2 | fins2b with the legs of the table above (`--gate 0.052` at 125 °C, 0.036 at −40 °C, each the shift that gives today's fixed-leg current at 0.25 V) |

The bank is scaled as a whole (each unit's capacitance and its switch's fins), so the steps keep
their ratio and their Ron·C. `vring` does not depend on the node capacitance (fins2, fins2b and
fins2c hold the same `vring` to 0.1 mV), so the fins set the headroom and the capacitors set the
range. The code-0 node total read from the range ratio (the bank's sum over f0/f15 − 1) is 30.5 fF
today and 39.7 fF with twice the fins, so the doubled stage adds about 9 fF a node.

Headroom and range (fastest band at 0.45 V; bottom is code 15 at 0.20 V):

| Candidate | vdd − vring, ss 125 / −40 °C (mV) | Left, legs on vdd, 125 / −40 (mV) | Left on the rail, 125 / −40 (mV) | Top, ss 125 / −40 (GHz) | Top on the rail, 125 / −40 (GHz) | Bottom, ff −40 / 125 (GHz) |
|---|---|---|---|---|---|---|
| today | 203 / 180 | −9.2 / +24.5 | +3.4 / +33.1 | 5.849 / 5.850 | 5.432 / 5.445 | 2.461 / 2.640 |
| fins15c | 244 / 212 | +32.2 / +56.7 | +39.6 / +61.6 | 6.739 / 6.574 | 6.395 / 6.247 | 2.605 / 2.879 |
| fins15b | 244 / 212 | +32.2 / +56.8 | +39.6 / +61.6 | 5.704 / 5.536 | 5.410 / 5.259 | 2.281 / 2.525 |
| fins2 | 270 / 232 | +58.0 / +76.2 | +63.4 / +79.8 | 5.551 / 5.288 | 5.308 / 5.064 | 2.497 / 2.818 |
| fins2c | 270 / 231 | +58.0 / +76.0 | +63.4 / +79.5 | 7.416 / 7.159 | 7.101 / 6.858 | 2.684 / **3.026** |
| fins2b | 270 / 232 | +58.0 / +76.2 | +63.4 / +79.7 | 6.072 / 5.805 | 5.808 / 5.560 | 2.275 / 2.572 |
| fins2b-r8k | 274 / 234 | +61.8 / +78.6 | +66.8 / +81.9 | 5.887 / 5.640 | 5.644 / 5.407 | 2.263 / 2.539 |
| fins2b-legs2 | 268 / 231 | +55.8 / +75.2 | +60.0 / +78.1 | 6.180 / 5.872 | 5.976 / 5.672 | not run |
| fins2d-r8k | 274 / 234 | +61.8 / +78.5 | +66.8 / +81.9 | 6.184 / 5.935 | 5.930 / 5.691 | 2.392 / 2.681 |

Kv/f (the least and greatest of code 0 and code 15 at each point), the legs' current and power:

| Candidate | Kv/f at 0.20 V, ss 125 / ss −40 / tt / ff −40 (1/V) | Kv/f at 0.45 V, same points (1/V) | Ifix + Ipm at the top, ss 125 (µA) | Power at the top, ss 125 / tt (µW) |
|---|---|---|---|---|
| today | 0.99..1.02 / 0.98..1.02 / 1.05..1.08 / 1.06..1.11 | 0.71..0.74 / 0.87..0.90 / 0.86..0.88 / 0.91..0.95 | 355 + 257 | 469 / 609 |
| fins15c | 1.04..1.07 / 1.01..1.05 / 1.07..1.12 / 1.08..1.14 | 0.78..0.82 / 0.93..0.96 / 0.90..0.93 / 0.94..0.99 | 368 + 266 | 489 / 623 |
| fins15b | 1.04..1.07 / 1.01..1.06 / 1.08..1.12 / 1.09..1.13 | 0.79..0.82 / 0.93..0.97 / 0.90..0.93 / 0.95..0.99 | 368 + 266 | 482 / 615 |
| fins2 | 1.06..1.10 / 1.04..1.07 / 1.09..1.14 / 1.11..1.15 | 0.83..0.86 / 0.96..1.00 / 0.92..0.96 / 0.97..1.01 | 373 + 270 | 488 / 617 |
| fins2c | 1.05..1.10 / 1.02..1.07 / 1.08..1.14 / 1.09..1.15 | 0.81..0.86 / 0.94..0.99 / 0.91..0.96 / 0.95..1.02 | 373 + 270 | 501 / 631 |
| fins2b | 1.07..1.10 / 1.03..1.07 / 1.09..1.14 / 1.10..1.16 | 0.83..0.86 / 0.96..1.00 / 0.92..0.96 / 0.96..1.02 | 373 + 270 | 492 / 621 |
| fins2b-r8k | 0.96..1.00 / 0.92..0.96 / 0.98..1.03 / 0.99..1.04 | 0.78..0.80 / 0.88..0.92 / 0.85..0.89 / 0.88..0.93 | 374 + 242 | 470 / 595 |
| fins2b-legs2 | 1.06..1.10 / 1.02..1.07 / not run / not run | 0.86..0.89 / 0.96..1.01 / not run / not run | 381 + 278 | 503 / not run |
| fins2d-r8k | 0.96..1.00 / 0.93..0.96 / 0.98..1.02 / 0.98..1.03 | 0.77..0.80 / 0.88..0.92 / 0.85..0.89 / 0.88..0.93 | 374 + 242 | 472 / 597 |

Today's row agrees with the datasheet's `vco` figures from the CI run of 1470c75 (tt, ss and ff
over all 16 bands) to 0.01 /V, so code 0 and code 15 hold the extremes of Kv/f there.

What the candidates show:

- One and a half times the stage's fins take about 41 mV off `vring` hot and 32 mV cold at the same leg
  current, and twice the fins about 67 and 52 mV. The current rises by 4..5 % as the legs gain Vds.
- More fins with the capacitors unchanged (fins2) slows the fastest band, 5.29 GHz at ss, −40 °C
  and 5.06 GHz on the rail, under the architecture's 5.4 GHz target.
- Taking the added device capacitance out of the fixed capacitors alone (fins2c) widens the range
  at both ends, because the bank's units are absolute: the bottom at ff, 125 °C rises to 3.03 GHz,
  over the 3.0 GHz limit. The bank must scale with the code-0 total (fins2b, fins2d-r8k).
- Kv/f rises by about 0.06 /V at every edge with twice the fins, because the ring's frequency follows
  its current more closely at the lower `vring`. `Rdeg` at 8 kΩ takes that back and more.
- The fastest band now rises with temperature at ss (5.64 GHz cold against 5.89 GHz hot for
  fins2b-r8k), where today's ring is flat (5.850 against 5.849 GHz): the bias's CTAT share was set on
  today's ring (DR-6, DR-20) and has to be set again.
- Across the 75 mV drop, with the gate following, the fastest band at ss, 125 °C moves by
  5.6 GHz/V (95 %/V) today, 3.5 GHz/V for fins2b and 3.2 GHz/V for fins2b-r8k: the legs at a larger
  Vds halve the rail's pull on the ring's frequency, which the regulator's PSR is sized on (DR-35).
  These are mean slopes over the whole drop, not the small-signal figure at the lock point.

## Mismatch

Seeds 1..10 at ss (every transistor line of the bias, ring and buffer at σ = 10 mV,
`mismatch.apply`, the bias's operating point taken for each seed, `--seeds 10`), on the rail at
`vdd` − 75 mV unless the row says otherwise:

| Candidate, temperature | Least left (mV) | σ of left (mV) | Fastest band at 0.45 V, least..greatest (GHz) | its σ |
|---|---|---|---|---|
| today, −40 °C, legs on `vdd` | 13.8 (seed 7) | 7.0 | 5.345 (seed 8)..5.987 | 3.13 % |
| today, −40 °C | 24.5 (seed 7) | 5.9 | **4.980** (seed 8)..5.480 | 2.57 % |
| fins2b-r8k, 125 °C | 58.6 (seed 7) | 5.4 | 5.244 (seed 8)..5.631 | 2.11 % |
| fins2d-r8k, 125 °C | 58.5 (seed 7) | 5.4 | 5.508 (seed 8)..5.916 | 2.10 % |
| fins2d-r8k, −40 °C, legs on `vdd` | 69.6 (seed 7) | 6.6 | 5.042 (seed 8)..6.008 | 4.90 % |
| fins2d-r8k, −40 °C | 73.7 (seed 7) | 6.3 | **4.816** (seed 8)..5.713 | 4.81 % |
| fins2d-r8k-split, 125 °C | 57.9 (seed 7) | 4.5 | 5.630 (seed 1)..5.996 | 2.14 % |
| fins2d-r8k-split, −40 °C | 72.1 (seed 7) | 5.1 | 5.111 (seed 1)..5.859 | 3.63 % |

The headroom holds under mismatch with room to spare (the architecture's row asks ≥ 0 mV, target
≥ 20 mV, over 20 seeds). The range is tighter: on the rail at ss, −40 °C, seed 8's fastest band
falls under the 5.0 GHz limit for today's ring as well as for fins2d-r8k. fins2d-r8k spreads more
there (σ 4.8 % against 2.6 %) because its stage runs at a lower `vring`, so a threshold offset is a
larger share of the devices' overdrive. `mismatch.apply` gives every transistor line the same
10 mV, so a device of twice the fins drawn as one line keeps today's offset, where its area would
halve the offset's variance. Drawn as two instances of today's size (`fins2d-r8k-split`, the same
circuit at every corner: its nominal figures equal fins2d-r8k's to 1 MHz), the spread falls to
3.6 % and the least seed is 5.11 GHz (seed 1, whose deficit is the bias's: its fixed leg carries
352 µA against 394 µA). The cold end of ss on the rail under mismatch is thin for every ring, and it
wants more top margin cold (a larger bias current cold, set with the CTAT share), not more headroom.
The 20-seed `vcomm` run was not made.

## Recommendation

`fins2d-r8k`, with every stage device drawn as two instances of today's size
(`fins2d-r8k-split`), on `vdd` as today until the rail exists and on `vreg` after:

| Device or element | Today | Recommended |
|---|---|---|
| `vco_stage` `Nna`/`Nnb` (nmos_rvt, l=20n) | nfin=72 | two of nfin=72 |
| `vco_stage` `Npa`/`Npb` (pmos_rvt, l=20n) | nfin=88 | two of nfin=88 |
| `vco_stage` cross pair `Nx*` (rvt, l=20n) | nfin=22 | two of nfin=22 |
| `Cf1*`, `Cf2*` / `Cf3*` | 14.0 / 12.0 fF | 8.8 / 6.8 fF |
| `vco_bank` units `Cu1..Cu15` and switches `Ns1..Ns15` | 2.939..10.743 fF, nfin 11..43 | ×1.113: 3.271..11.957 fF, nfin 12..48 |
| `Rdeg` | 7k | 8k |
| legs, bias, decoder | as today | as today |

Its figures (tables above, and the whole `vco` bench at ss, tt and ff on fins2d-r8k, `--points vco`):

- The DR-35 sum fits with 61.8 mV left at ss, 125 °C and 78.5 mV at −40 °C with the legs on `vdd`,
  and 66.8 / 81.9 mV on a rail at `vdd` − 75 mV. Over seeds 1..10 on that rail the least left is
  57.9 mV at 125 °C and 72.1 mV at −40 °C (seed 7 both), against the architecture's target of 20 mV,
  and the fastest band's least seed is 5.63 GHz hot and 5.11 GHz cold.
- Range: the fastest band at 0.45 V is 6.18 GHz at ss, 125 °C and 5.94 GHz at −40 °C (today 5.85 at
  both), 5.93 / 5.69 GHz on the rail. The slowest band at 0.20 V is 2.39 GHz at ff, −40 °C and
  2.68 GHz at ff, 125 °C (today 2.46 / 2.64). The `vco` bench at ss gives 1.243..6.182 GHz, 62.5 %
  least overlap (codes 5, 6), 9.74 % largest step, the ring's top 6.82 GHz and the first divider's
  headroom 110.5 % over it (14.35 GHz), in 6 minutes. At ff (7 minutes) it gives 2.392..9.374 GHz,
  70.9 % least overlap (codes 14, 15), 8.69 % largest step, the ring's top 11.01 GHz and the divider
  at the bench's ceiling of 150 % over it. At tt (6 minutes) it gives 1.658..7.468 GHz, 67.3 %
  (codes 14, 15), 9.29 %, the top 8.52 GHz and the divider at its ceiling. Today's `vco` bench in the CI run of 1470c75 gave
  overlap and step 61.6 % / 9.80 % at ss, 67.6 % / 9.49 % at tt and 71.3 % / 8.98 % at ff.
- Kv/f: 0.96..1.00 /V at 0.20 V and 0.77..0.80 /V at 0.45 V at ss, 125 °C (the `vco` bench over all
  bands: 0.959..0.999 and 0.767..0.803), against today's 0.99..1.02 and 0.71..0.74. The low edge still
  sits above DR-3's 0.92 /V at every point (least 0.93 /V, ss, −40 °C), as today's does (least 0.98 /V).
- Current and power are today's: 374 + 242 µA at the top at ss, 125 °C (today 355 + 257), 472 µW
  (469), and 597 µW at tt (609).

What it costs:

- Twice the stage's fins (1224 to 2448 in the three stages) and 11 % more bank capacitance; the
  fixed capacitors shrink by 5.2 fF a node. Each bank unit's inner net keeps its wire load.
- The fastest band moves with temperature where today's is flat (5.94 GHz cold, 6.18 GHz hot at ss),
  so the bias's CTAT share (DR-6, DR-20) must be set again on this ring, and the temperature-end
  range rows run again.
- The ring swings to 0.39..0.43 V at ss where today's reaches 0.46..0.49 V, into clkbuf's AC-coupled
  receivers: the `duty` and `half` benches must be run on it. Noise was not read. The charge a node
  swings (C·`vring`, about 13.3 fC against 14.1 fC at ss, 125 °C) is within 6 % of today's, which
  points to about the same noise at the same power, but that is an estimate, not a run.
- Under mismatch at ss, −40 °C on the rail the fastest band spreads more than today's (σ 3.6 %
  against 2.6 % with the devices split, 4.8 % without), though its least seed (5.11 GHz) stays
  above the 5.0 GHz limit where today's (4.98 GHz) does not (section "Mismatch").

Wider legs at half the gate density (`fins2b-legs2`) are worth taking when the gate bias is remade
on `vreg`: they cost area only, lower the legs' conductance at 4·VT by a quarter and take a quarter
off the fastest band's drop across the rail (3.3 % against 4.3 % at ss, 125 °C). Longer legs
(`fins2b-fix80`) give nothing in this kit. A lower threshold flavour was not needed and was not run.

`cells/vco.sp` is not changed on this branch: the bias's temperature share, `duty`, `half`,
`vcomm`, `startup` and the loop have not been run on the new ring, and the rail does not exist.
The candidate is `CANDIDATES["fins2d-r8k-split"]` in `benches/headroom.py`.

## Not run

`vcomm` on 20 seeds, `duty`, `half`, `startup`, `loop` and the noise and jitter estimate were not
run on any candidate, nor the bias's temperature trim. No regulator exists yet, so the rail is an
ideal source, and the fixed leg's gate on it is `pbias` moved down by the drop.
