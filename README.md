# ocaclk7

ocaclk7 is a 3.0 to 5.0 GHz integer-N fabric-clock PLL for the network-on-chip of a switch die, on
the ASAP7 FinFET kit at 0.7 V ±5 %, -40 to 125 °C. A 250 MHz reference (through a real 50 Ω source)
is multiplied by N = 12..20 in 250 MHz steps. The oscillator is a three-stage pseudo-differential
ring whose process and temperature spread is taken by a 4-bit switched-capacitor band bank, found
at start-up by a binary search; a linear, lightly starved fine control then closes a loop of about
7 MHz with a small, steady gain. A second output, `clk_half`, runs at half the rate for the slower domains
of the network-on-chip while control bit 4 is set; its rising edges meet those of `clk_out` at their
20 fF trees. The IP is pre-layout: hand-written SPICE on the kit's predictive
models, with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on
every net. The datasheet is
`doc/datasheet.md`; the blocks' ports, budgets and figures are in `doc/blocks.md` and the benches
are described in `doc/benches.md`.

```
 ref_in ──Rs──► ┌─────┐ up,upb ┌──────┐ icp ┌─────┐ vctrl ┌──────────────┐ outp,outn ┌────────┐ clk_out
 (250 MHz)      │ pfd │───────►│  cp  │────►│ lpf │──────►│ vco (ring)   │──────────►│ clkbuf │──┬──► 20 fF tree
            ┌──►└─────┘ dn,dnb └──────┘     └─────┘       │ 3 pd stages  │           └────────┘  │
            │ fb      ▲ i[5:0], en, hold                  │ b[3:0]       │                       │
            │         │                          ┌──────┐ └──────────────┘                       │
            │  ┌──────┴───────────────┐          │ bias ├─► pbias, nbias (pbias filtered in vco)  │
            └──┤ mmd: 4 x div23 + ext │◄─────────└──────┘────────────────────────────────────────┤
               └──────────┬───────────┘     clocked from clk_out (DR-9)                          │
                          │                            ┌──────┐    ┌─────────┐                   │
                          │      half_en (retimed) ───►│ div2 │───►│ halfbuf │──► clk_half, 20 fF tree
                          │                            └──▲───┘    └─────────┘                   │
                          │                               └──────────────────────────────────────┘
                 p[3:0], ext, band, icode, hold, cp_en, bias_en, half_en from the logic (rtl/)
```

`clkbuf` drives the local net `clk_local`, which clocks `div2` and feeds `clkdly`, a copy of `div2`'s
clock-to-output path; one `halfbuf` after each drives its 20 fF tree, so `clk_out` and `clk_half`
leave through matched paths.

## Results

The clean-clone CI run of commit a4eaa7a (2026-12-25, on 2 pinned cores) ended **SIGNOFF OPEN**:
42 of 45 rows met, the three open being `hop_lock` (frequency hops) and the two rows of the regulated
ring supply (`supply_jitter`, `supply_push`), whose parts are not built yet (`signoff/pending`); the
five faults are caught and 396 tests pass. The loop bandwidth is judged at every corner and, for the
rows `bandwidth_high_cold` and `bandwidth_low_hot`, at ss, −40 °C and ff, 125 °C at both supply ends:
4.70 to 10.40 MHz over N, those conditions and R and C at ±20 %, phase margin at least 63.2° (the pump
table is centred over every corner's temperature and supply ends, `doc/notes/model-bandwidth-cold.md`).
The ring supply regulator (`cells/vreg.sp`) is built as a block and not yet in the core: `vreg_pm` is
judged on its own bench, with copies of today's ring legs as its load and an ideal `vref` (least
margin 56.3° at ff, −40 °C; `doc/notes/vreg-first-cut.md`). Its other figures are in `doc/blocks.md`.
The ring's headroom under the rail is studied in `doc/notes/ring-headroom-study.md`. Every other row
has a figure and is met at every corner it names, the stretch rows included (jitter 3.85 ps at tt
against 4 ps).
The ring's figures come from runs that start its supply node at its running level and refuse a ring
still settling, within 0.2 % of the ring timed for 60 ns (DR-40). The closed transistor loop starts in
lock and locks at tt, ss and ff at N = 20 and at ss at N = 12 (static phase error 2.77 and 3.32 ps at
ss), the half-rate output's rows are met at every corner and at ss, 0.735 V, −40 °C (skew at most
0.69 ps, shortest pulse at least 99.46 %), the divider counts every N from the slowest search clock at
ff, 125 °C at both supplies, and the logic routes clean at the generated `fb_clk` period. The jitter
estimate at ff, which no row binds, is 4.21 ps. The project's own open items (keys with no colon in
`signoff/pending`, which signoff does not judge) are the bandwidth under mismatch at ss, −40 °C,
0.735 V (12.05 MHz, where no row judges mismatch), Kv/f against DR-3's target after three recorded
attempts, `clk_out`'s duty at 3σ against the plan's ±3 % (σ 1.13 % over the bench's 20 seeds at ss),
and the sign-off's and the loop bench's CPU time against DR-13 and DR-44 (below, "Run times"). With
every wire load doubled (`make wire2` on 70f3568, `doc/wire-loads.md`) every row with a figure is met,
the `duty` rows and the loop at every corner included. The last `signoff run --release`, on 4942b5a (2026-12-22, before the half-rate
output), ended SIGNOFF PASS; with rows not built, a release cannot pass now.

<!-- results: generated by doc/tools/results_table.py; rerun it to change this table -->
signoff's table of the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: slowest band at the low edge of the fine window (transistor oscillator bench) | at most 3 | 2.4617 | GHz | ff | 1.1682 | 2.4617 | met on the schematic |
| Highest frequency reached: fastest band at the high edge of the fine window (transistor oscillator bench) | at least 5 | 5.8486 | GHz | ss | 5.8486 | 10.499 | met on the schematic |
| Least overlap of two adjacent bands, as a share of the narrower band's range (transistor oscillator bench) | at least 20 | 61.599 | % | ss | 61.599 | 71.317 | met on the schematic |
| Output duty cycle at 5 GHz into the 20 fF tree load, least over the mismatch seeds (ring and buffer bench) | at least 44 | 48.061 | % | ss | 48.061 | 48.061 | met on the schematic |
| Output duty cycle at 5 GHz into the 20 fF tree load, greatest over the mismatch seeds (ring and buffer bench) | at most 56 | 52.717 | % | ss | 52.717 | 52.717 | met on the schematic |
| Closed transistor loop at N = 20 reaches and holds lock, typical corner (1 = locked) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed transistor loop at N = 20 reaches and holds lock at every corner (1 = locked) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Systematic static phase error, magnitude, at the PFD inputs in lock (transistor loop run) | at most 40 | 2.7695 | ps | ss | 2.7695 | 2.7695 | met on the schematic |
| Model against transistors on the loop's response to the same phase step, largest difference as a share of the step | at most 20 | 0.85188 | % | ff | 0.71122 | 0.85188 | met on the schematic |
| Supply power in lock at 5 GHz, every analog block on transistors | at most 12 | 0.71128 | mW | tt | 0.71128 | 0.71128 | met on the schematic |
| Least closed-loop -3 dB bandwidth over N = 12 to 20 and the crossed resistor and capacitor extremes (model) | at least 4 | 4.7004 | MHz | ss | 4.7004 | 5.9854 | met on the schematic |
| Greatest closed-loop -3 dB bandwidth over N = 12 to 20 and the crossed resistor and capacitor extremes (model) | at most 12 | 9.912 | MHz | ff | 8.2884 | 9.912 | met on the schematic |
| Greatest closed-loop -3 dB bandwidth over N = 12 to 20 and the crossed resistor and capacitor extremes, slow transistors at -40 C and both supply ends (model) | at most 12 | 10.405 | MHz | ss temp=-40 vdd=0.665 | 10.305 | 10.405 | met on the schematic |
| Least closed-loop -3 dB bandwidth over N = 12 to 20 and the crossed resistor and capacitor extremes, fast transistors at 125 C and both supply ends (model) | at least 4 | 4.7972 | MHz | ff temp=125 vdd=0.735 | 4.7972 | 4.8329 | met on the schematic |
| Least phase margin over N = 12 to 20 and the crossed resistor and capacitor extremes (model) | at least 55 | 65.618 | deg | ff | 65.618 | 69.123 | met on the schematic |
| Integrated jitter, 100 kHz to 100 MHz, at 5 GHz (model estimate from measured noise) | at most 5 | 3.9252 | ps | ss | 3.9252 | 3.9252 | met on the schematic |
| Cold start to lock, band search included, worst over N = 12 to 20 (model around the real logic) | at most 5 | 2.986 | us | ss | 2.51 | 2.986 | met on the schematic |
| Least distance of the locked fine control from the edges of its window after the band search, over N (model) | at least 0 | 50.511 | mV | ss | 50.511 | 72.566 | met on the schematic |
| Reference spur from the pump's ripple in lock, with the oscillator's measured gain (pump bench) | at most -30 | -81.34 | dBc | ff | -84.513 | -81.34 | met on the schematic |
| Failed checks of the logic's self-checking bench, calibration failure case included | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic over the slow and fast corners, 5 % derate | at least 0 | 0.3239 | ns | tt | 0.3239 | 0.3239 | met |
| Worst hold slack of the routed logic over the slow and fast corners, 5 % derate | at least 0 | 0.0208 | ns | tt | 0.0208 | 0.0208 | met |
| Routing violations left by the logic's flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest distance between a rising edge of clk_half and the rising edge of clk_out it starts on, each at its 20 fF tree load, at N = 20 and 12 (transistor half-rate bench) | at most 10 | 0.69211 | ps | tt | 0.63372 | 0.69211 | met on the schematic |
| Shortest high or low pulse of clk_half over one rise and one fall of half_en in lock, as a share of one clk_out period (transistor half-rate bench) | at least 90 | 99.508 | % | ff | 99.508 | 99.91 | met on the schematic |
| clk_half duty cycle at 2.5 GHz into its 20 fF tree load, least over the mismatch seeds (ring, buffer and half-rate divider bench) | at least 47 | 49.073 | % | ss | 49.073 | 49.073 | met on the schematic |
| clk_half duty cycle at 2.5 GHz into its 20 fF tree load, greatest over the mismatch seeds (ring, buffer and half-rate divider bench) | at most 53 | 50.662 | % | ss | 50.662 | 50.662 | met on the schematic |
| Write of N to lock with hops enabled, into every N = 12..20 from both 12 and 20 after each has locked once: the later of lock and the phase error staying under 20 ps (model around the real logic) | at most 1 |  | us |  |  |  | not measured |
| Jitter, 100 kHz to 100 MHz, at 5 GHz, from 1 mV rms of white supply noise on vdd, through the loop, from the measured supply-to-frequency and supply-to-delay responses of the transistor core at N = 20's lock point (model from transistor runs) | at most 0.5 |  | ps |  |  |  | not measured |
| Magnitude of the ring's static supply pushing at N = 20's lock point, vdd +-10 mV, vctrl held, as a share of 5 GHz (transistors: bias, regulator, ring and output stage) | at most 5 |  | %/V |  |  |  | not measured |
| Phase margin of the ring supply regulator's loop, least over the ring's load range (every band, vctrl 0.20 to 0.45 V, hold) (transistor regulator bench) | at least 45 | 56.282 | deg | ff temp=-40 | 56.282 | 96.629 | met on the schematic |
| Integrated jitter, 100 kHz to 100 MHz, at 5 GHz, typical corner (model estimate) | at most 4 | 3.854 | ps | tt | 3.854 | 3.854 | met on the schematic (stretch) |
| Highest input frequency the first div23 divides correctly, over the ring's highest frequency (fastest band, fine control at the rail), less 1 | at least 20 | 122.94 | % | ss | 122.94 | 142.94 | met on the schematic (stretch) |
| Least distance of the fine control from its window edges after the search and a 20 C drift either way, over N (model) | at least 0 | 58.605 | mV | ss | 58.605 | 68.805 | met on the schematic (stretch) |
| Supply power in lock at 5 GHz, typical corner, on transistors | at most 10 | 0.71128 | mW | tt | 0.71128 | 0.71128 | met on the schematic (stretch) |
| Fastest band at vctrl = 0.45 V, least over 20 fixed mismatch seeds on bias, ring and buffer (transistor oscillator bench) | at least 5 | 5.6097 | GHz | ss | 5.6097 | 5.6097 | met on the schematic |
| Slowest band at vctrl = 0.20 V, greatest over 20 fixed mismatch seeds on bias, ring and buffer (transistor oscillator bench) | at most 3 | 2.5886 | GHz | ff | 2.5886 | 2.5886 | met on the schematic |
| Least closed-loop -3 dB bandwidth at N = 12 and 20 over 20 fixed mismatch seeds of the pump and ring (model, from each seed's DC operating points) | at least 4 | 5.3573 | MHz | ff | 5.3573 | 6.2974 | met on the schematic |
| Greatest closed-loop -3 dB bandwidth at N = 12 and 20 over 20 fixed mismatch seeds of the pump and ring (model, from each seed's DC operating points) | at most 12 | 8.9484 | MHz | ss | 7.322 | 8.9484 | met on the schematic |
| Slowest band at vctrl = 0.20 V at ff, -40 C and 125 C (transistor ring, bias at its operating point) | at most 3 | 2.6416 | GHz | ff temp=125 | 2.4606 | 2.6416 | met on the schematic |
| Fastest band at vctrl = 0.45 V at ss, -40 C and 125 C (transistor ring, bias at its operating point) | at least 5 | 5.8443 | GHz | ss temp=-40 | 5.8443 | 5.8478 | met on the schematic |
| DR-15: the ring's frequency error at the first band-search window (288 ns after bias_en, hold high) against its final frequency, code 8 at hold's level | at most 0.5 | 0.13643 | % | ss | 0.025094 | 0.13643 | met on the schematic |
| Closed transistor loop at N = 12 reaches and holds lock, slow corner (1 = locked) | at least 1 | 1 |  | ss | 1 | 1 | met on the schematic |
| Systematic static phase error, magnitude, at the PFD inputs in lock at N = 12 (transistor loop run) | at most 40 | 3.3205 | ps | ss | 3.3205 | 3.3205 | met on the schematic |
| PFD reset pulse, the overlap of up and dn at zero phase, at ss and ff and both temperature ends (pfd bench) | at least 40, at most 80 | 46.878 | ps | ff temp=-40 | 46.878 | 63.98 | met on the schematic |
| Divided periods not N clocks long, N = 12..20, three each, clocked at the slowest band's frequency at hold's level (transistor divider) | at most 0 | 0 |  | ff temp=125 vdd=0.665 | 0 | 0 | met on the schematic |
| Shortest high or low pulse of clk_half over one rise and one fall of half_en at r1's decision instant, ss, -40 C, 0.735 V (transistor half-rate bench) | at least 90 | 99.457 | % | ss temp=-40 vdd=0.735 | 99.457 | 99.457 | met on the schematic |
| Largest distance between a rising edge of clk_half and the rising edge of clk_out it starts on, at their 20 fF trees, N = 20 and 12, ss, -40 C, 0.735 V (transistor half-rate bench) | at most 10 | 0.57881 | ps | ss temp=-40 vdd=0.735 | 0.57881 | 0.57881 | met on the schematic |
<!-- end of results -->

## Use

```
make deps loop CORNER=tt   # installs the pinned Python packages, then the closed loop at tt
make test                  # the project's tests (pytest)
```

The project needs **`signoff`**, the sign-off tool installed on this workplace's machines
(`signoff help`). `make loop` (and `make vco`, `model`, `pump`, ...) runs its `signoff sim` on one
bench at one corner, and `make signoff` and CI run `signoff run signoff/ocaclk7.toml`. Its last line
decides, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason. ngspice 45, Verilator 5, Icarus Verilog, Yosys, OpenROAD
with its flow at `$FLOW_HOME` and the ASAP7 kit under `$PDK_ROOT/asap7` are needed too. CI
(`.ci/run`) installs make, g++ and the pinned Python packages, stops with a message where another tool
is missing, runs `make test`, runs `signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`. The runs made outside CI are listed in `doc/benches.md`.

## Folders

| Folder | What it holds |
|---|---|
| `cells/` | one leaf block a file, and the levels above (`mmd.sp`, `ocaclk7_core.sp`) |
| `benches/` | plain ngspice decks, under `behav/` the behavioural blocks of the loop's settling run, and the Python that writes and runs the command benches' decks (`measure.py` is their entry) |
| `model/` | the equations: the linear loop, the noise and supply-noise budgets, the pump table's generator, the real-number models' parameters, the area estimate, and `markers.py`, which places a generated block between two marker lines |
| `rtl/` | the control logic, its generated tables and its register map |
| `rnm/` | real-number models of every block |
| `tb/` | the logic's self-checking bench and reset test |
| `flow/` | the logic's stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked limits, the wire-load headers and `pending` |
| `tests/` | pytest files, `cases/` (inputs the project wrote), `faults/` (the planted faults) |
| `doc/` | the datasheet, the review table, the studies, `notes/` (one note a design failure) and the plots |
| `doc/tools/` | the generators of the datasheet's tables and plots, the README's results table and the wire-load table |

## Run times

Clean-clone `.ci/run` with an empty HOME, user plus system time from `/usr/bin/time -v`, each pinned
by `taskset` to 2 cores of its own on this 8-core machine, four side by side on 2026-12-24: 70f3568
(the results above), 1a1fa64 (the same code before the Python that writes decks moved to `benches/`),
2539cfc and the reference 677cc0c (the first loop's sign-off):

| Run | Cores | CPU time | Wall time | Share of the reference beside it |
|---|---:|---:|---:|---:|
| `.ci/run` of 70f3568 | 2 | 142.6 min (8455.6 s user + 100.3 s system) | 1:14:34 | 96.2 % |
| `.ci/run` of 1a1fa64 | 2 | 142.9 min (8474.2 s user + 101.4 s system) | 1:14:50 | 96.4 % |
| `.ci/run` of 2539cfc | 2 | 114.4 min (6774.6 s user + 88.9 s system) | 1:00:10 | 77.2 % |
| `.ci/run` of 677cc0c, the reference | 2 | 148.2 min (8870.1 s user + 23.7 s system) | 1:23:31 | |
| `.ci/run` of 1470c75, 2026-12-24, beside 2539cfc and 677cc0c | 2 | 129.9 min | 1:07:53 | 99.5 % |
| `.ci/run` of 9dd02f4 (the regulator's bench added), alone | 8 | 145.6 min (8637.1 s user + 99.7 s system) | 28:23 | |
| `.ci/run` of 9fbf1c2 (vref's study script and tests added; values equal to 9dd02f4's), alone | 8 | 132.8 min (7881.0 s user + 89.7 s system) | 25:27 | |
| `.ci/run` of a4eaa7a (the model bench at ss, −40 °C and ff, 125 °C, both supplies, added; the results above), alone, pinned to 2 of the 8 cores | 2 | 180.1 min (10691.1 s user + 115.0 s system) | 1:33:20 | |

The same machine ran slower than on the day before: 2539cfc took 114.4 CPU-minutes against 104.3 beside
1470c75. The references' own `.ci/run` now ends on the lock check, since the locked limits gained rows,
after running every bench. 70f3568's 1:14:34 on 2 cores is inside CI's 120 minutes. The values file
of 70f3568's sign-off and every figure printed by its benches are equal to 1a1fa64's. DR-13's 75 % is
missed and stands in `signoff/pending` (`dr13-cpu`, `doc/notes/cpu-half-rate-output.md`), and so does
DR-44's loop bench 30 % cheaper (`dr44-loop-cpu`, `doc/notes/loop-bench-cpu.md`). Bench minutes a
corner in the same side-by-side run, the sum of each bench's ngspice runs' wall times (one thread each)
from its `run times` line; benches run side by side on the 2 cores, so these include their contention:

| Bench | 70f3568 (tt / ss / ff) | 2539cfc (tt / ss / ff) |
|---|---|---|
| `loop` | 12.1 / 9.8 / 14.3 | 12.5 / 10.3 / 15.0 |
| `loop12` (ss) | 11.6 | |
| `vco` | 5.7 / 5.0 / 7.0 | 5.0 / 4.8 / 5.6 |
| `vcomm` (ss, ff) | 5.6 / 7.0 | 2.9 / 4.5 |
| `model` | 3.9 / 3.7 / 4.4 | 3.5 / 3.4 / 4.2 |
| `pump` | 0.9 / 1.1 / 1.4 | 0.7 / 0.7 / 0.9 |
| `half` (and ss, 0.735 V, −40 °C) | 0.7 / 0.6 / 1.0 (0.8) | 0.3 / 0.3 / 0.4 |
| `duty` (ss) | 5.1 | 4.3 |
| `mmd_slow` (ff, 125 °C, 0.665 and 0.735 V) | 3.9, 4.0 | 4.1, 4.1 |

The faults took 658 s of wall time, against 602 s for 2539cfc's beside it.

The `vreg` bench, added after that run, took 0.9 / 0.8, 0.7 / 0.7 and 1.2 / 0.9 ngspice-minutes at
tt, ss and ff, −40 / 125 °C, in the 8-core run of 9dd02f4 (5.2 in all).

a4eaa7a's run on 2 pinned cores is inside the 100 minutes and 190 CPU-minutes kept for CI, with 6.7
minutes and 9.9 CPU-minutes to spare. The `model` bench's four runs at the temperature and supply ends
took 3.6 / 3.7 (ff, 125 °C, 0.665 / 0.735 V) and 4.8 / 4.7 (ss, −40 °C) ngspice-minutes, beside
4.5 / 4.3 / 5.4 at tt / ss / ff; the `loop` bench took 14.1 / 12.6 / 18.1, against 12.1 / 9.8 / 14.3 in
70f3568's run. Its runs differ from then only by the pump codes, and no reference ran beside a4eaa7a,
so how much of that rise is the machine's is not known.
