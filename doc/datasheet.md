# ocaclk7 datasheet

**ocaclk7** is an integer-N fabric-clock PLL for the network-on-chip of a switch die, on the ASAP7
FinFET kit at 0.7 V ±5 % and -40 to 125 °C. It multiplies a 250 MHz reference by N = 12..20 to
3.0..5.0 GHz in 250 MHz steps and drives a 20 fF clock tree. The oscillator is a three-stage
pseudo-differential ring whose process and temperature spread is taken by a 4-bit switched-capacitor
band bank, chosen at start-up by a binary search against the reference; a linear, lightly starved
fine control then closes a charge-pump loop of about 7 MHz (4.7 to 10.4 MHz over the corners and
temperature and supply ends of section 4 and R and C at ±20 %), its pump current set by the control
logic from N and the band. The IP is pre-layout: hand-written SPICE on the kit's predictive
models with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on
every net, and synthesisable SystemVerilog control logic. Every electrical figure below names its
bench, its corner and the run that made it, and is marked **schematic** (a transistor simulation)
or **model** (the loop model, the noise budget, or the real-number models around the real logic).

Contents: 1 The IP and its pins · 2 Operation · 3 Register map · 4 Electrical characteristics
(generated) · 5 The oscillator · 6 Area · 7 Plots · 8 What this datasheet does not give.

## 1 The IP and its pins

```
 ref_in ──Rs──► ┌─────┐ up,upb ┌──────┐ icp ┌─────┐ vctrl ┌──────────────┐ outp,outn ┌────────┐ clk_out
 (250 MHz)      │ pfd │───────►│  cp  │────►│ lpf │──────►│ vco (ring)   │──────────►│ clkbuf │──┬──► 20 fF tree
            ┌──►└─────┘ dn,dnb └──────┘     └─────┘       │ 3 pd stages  │           └────────┘  │
            │ fb      ▲ i[5:0], en, hold                  │ b[3:0]       │                       │
            │         │                          ┌──────┐ └──────────────┘                       │
            │  ┌──────┴───────────────┐          │ bias ├─► pbias, nbias (pbias filtered in vco)  │
            └──┤ mmd: 4 x div23 + ext │◄─────────└──────┘────────────────────────────────────────┘
               └──────────┬───────────┘     clocked from clk_out
                 p[3:0], ext│      ┌──────────────────────────────────────────────────┐
                            └──────┤ ocaclk7_ctrl: ref_clk domain; Gray fb counter    │◄─ rst_n, wr_en,
                                   │ and reference watchdog on fb_clk; sequencer,     │   wr_addr, wr_data
                                   │ band search, lock and loss of lock, registers    │─► lock, lol, cal_fail, band
                                   └──────────────────────────────────────────────────┘
```

The IP is two parts: the analog core `ocaclk7_core` (`cells/ocaclk7_core.sp`: bias, PFD, pump, loop
filter, ring, output buffer, half-rate output and the multi-modulus divider, with the wire loads between them) and the
control logic `ocaclk7_ctrl` (`rtl/ocaclk7_ctrl.sv`, which includes the generated pump table
`rtl/ocaclk7_tables.svh`). The pins of the IP are the core's reference, clock and supply pins and
the logic's reset, register and flag pins; the rest connect the two parts to each other.

### Pins of the IP

| Pin | Part | Dir | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| `ref_in` | core | in | 1 | | the 250 MHz reference into the PFD: a 0..vdd square, characterised with 25 ps edges behind a 50 Ω source. The same reference clocks the logic (`ref_clk`) |
| `clk_out` | core | out | 1 | | the fabric clock, f = N × 250 MHz, rail to rail from the output buffer; characterised into the 20 fF tree load. It also clocks the divider |
| `clk_half` | core | out | 1 | | half of `clk_out`'s rate while `half_en` (control bit 4) is high, low otherwise, with whole pulses only; its rising edges meet `clk_out`'s at their 20 fF tree loads within 10 ps |
| `vdd` | core, logic | supply | | | 0.70 V ± 5 % |
| `vss` | core, logic | supply | | | ground |
| `rst_n` | logic | in | 1 | | asynchronous reset, low active; released on each clock through two flops |
| `wr_en`, `wr_addr`, `wr_data` | logic | in | 1, 3, 8 | | register write port, synchronous to `ref_clk`, written on its rising edge (section 3) |
| `band` | logic | out | 4 | 8 | the band in use, also to the ring's `b3..b0`; code 0 is the fastest band |
| `lock` | logic | out | 1 | 0 | locked (section 2) |
| `lol` | logic | out | 1 | 0 | a loss of lock since the last write of N or control (sticky) |
| `cal_fail` | logic | out | 1 | 0 | the band search found N out of reach (sticky until reset or a write of N) |

Every output of the logic comes from a flop with an asynchronous reset, so each is known as soon as
`rst_n` is low, whichever clock runs.

### Connections between the core and the logic

| Core port | Logic port | Bits | Meaning |
|---|---|---|---|
| `ref_in` | `ref_clk` | 1 | the reference clocks everything in the logic but the two blocks on `fb_clk` |
| `fb` | `fb_clk` | 1 | the divider's output; clocks only the logic's Gray edge counter and its reference watchdog |
| `b3..b0` | `band` | 4 | the ring's band bank |
| `i5..i0` | `icode` | 6 | the pump's DAC code, Icp = code × 1 µA (reset value 0) |
| `p3..p0`, `ext` | `p`, `ext` | 4, 1 | the divider's program: N ≥ 16: `ext` = 1, `p` = N − 16; N < 16: `ext` = 0, `p` = N − 8 (reset 4, 1: N = 20) |
| `cp_en` | `cp_en` | 1 | pump on, loop closed (reset 0) |
| `hold` | `hold` | 1 | to pump and ring: `vctrl` parked at the hold level (0.4643·vdd), pump off, the ring's bias filter bypassed (reset 1) |
| `bias_en` | `bias_en` | 1 | bias on (reset 0) |
| `vctrl` | | 1 | the loop filter's node, brought out of the core (the benches probe it); it connects to nothing outside the core |

## 2 Operation

All counts are reference cycles of 4 ns, from *ocaclk7 control logic* (`rtl/README.md`), section
"Sequence and cycle counts".

1. **Reset.** `hold` high (`vctrl` parked, pump off, the ring's bias filter bypassed), `bias_en`
   low. `rst_n` is released through two `ref_clk` flops; on the next edge, with the control
   register's enable set (its reset value), `bias_en` rises.
2. **Park, 64 cycles (256 ns).** The bias starts with `hold` high, so the ring's fixed leg follows it
   within nanoseconds (DR-15). A rerun of the search passes through the same 64 cycles, so that
   `vctrl` is back at the hold level before the first count.
3. **Binary search, 4 steps × (8 settle + 32 count) = 160 cycles (0.64 µs).** With `hold` high the
   ring is counted at the hold level of `vctrl`. MSB first, each step sets its bit, waits 8 cycles
   and counts divided-clock edges over 32 cycles; a count above 32 is too fast and the bit stays set
   (more capacitance), otherwise it is cleared. The search never wraps.
4. **Brackets, 2 × (8 + 128) = 272 cycles (1.09 µs).** The found code c and c + 1 (14 and 15 when
   c = 15) are each counted over 128 cycles; the one nearer 128 is kept, ties to the lower code.
   **End stops:** code 0 kept with a count below `REACH_FAST_MIN` (N above the fastest band's reach),
   code 15 kept with a count above `REACH_SLOW_MAX` (N below the slowest band's reach), or a count of
   0 (no divided clock) end the search in `cal_fail`: the band is parked at the end stop, `hold`
   stays high, the pump off, `lock` low, and nothing reruns until reset or a write of N. The reach
   limits are generated from the ring's measured band table (`rtl/ocaclk7_tables.svh`).
5. **Release, 499 cycles (2.00 µs) after `rst_n` rises:** `hold` falls and `cp_en` rises together; the
   pump current is the table's entry for N and the kept band (or the Icp override).
6. **Lock detection.** From the release, the divided-clock edges are summed over blocks of 128
   cycles; `lock` rises at the end of the first block whose sum is within ±tol of 128 (tol in
   register 4, reset 1): at the earliest 128 cycles after the release, about 2.51 µs after `rst_n`
   rises. With no lock by the end of the fourth block (512 cycles) the search reruns from step 2.
   The cold-start lock time with the loop's own settling is the model's, in section 4.

**Loss of lock.** In lock, each of these clears `lock` and sets `lol`:
- two successive 128-cycle sums off 128 by more than 2;
- the running phase account: from the moment `lock` rises, every cycle adds the divided-clock edges
  counted in it minus one; when the account is more than 2 from zero the lock is lost. A steady 1 %
  frequency error is caught within about 300 cycles;
- the reference watchdog: `ref_clk`/2 is watched on `fb_clk`; 8 `fb` cycles without a change clear
  `lock` at once and set `lol`, since the rest of the logic stops with the reference.

**Relock.** With auto relock (control bit 1, reset 1) a loss of lock reruns the search from the
64-cycle park: 64 + 160 + 272 = 496 cycles (1.98 µs) to the release, then lock detection as in step
6. Without auto relock the loop stays closed on its band, with no 512-cycle rerun, and `lock` may
rise again. A write of N (accepted values only) restarts the whole sequence.

**Counting.** A 10-bit Gray counter of `fb_clk` edges runs free; `ref_clk` samples it on its falling
edge, 2 ns from any `fb` edge in lock, through two flops, and every count is the difference of two
samples, so a sample's error never adds up over windows (DR-1). The clock domain crossings are listed
in *ocaclk7 control logic* (`rtl/README.md`), section "Clock domain crossings".

**Half-rate output.** Control bit 4 drives the core's `half_en`. Because it comes from the
`ref_clk` domain, whose edges sit on `clk_out` edges in lock, `div2` retimes it into the clock's
domain by two flops before it reaches the toggle flop. `clk_half` therefore changes only on rising
clock edges, every pulse is a whole period, and it parks low when `half_en` falls. The `clk_out`
path carries `clkdly`, a copy of `div2`'s clock-to-output path, so the rising edges of both outputs
meet at their 20 fF tree loads whether `half_en` is high or low. After `half_en` rises, the first
rising edge of `clk_half` comes on the third or fourth rising edge of `clk_out`, depending on
whether the first flop samples the new level at once. After it falls, `clk_half` stops within the
same retiming delay, at the end of a whole high pulse, and stays low. With the ring stopped, a
cleared bit still brings `clk_half` low, since `div2`'s flops are cleared once `half_en` has been
low for about 3 ns (tt). Neither change restarts the sequence. The skew, shortest pulse, duty and
supply current are given in section 4, and the enable and disable are plotted in section 7.

## 3 Register map

Write only, through `wr_en`, `wr_addr[2:0]`, `wr_data[7:0]` on the rising edge of `ref_clk`; the state
comes out on the pins.

| Address | Register | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | control | enable | 0 | 1 | 1 runs the sequence; 0 stops it (bias off, `hold` high, pump off, `lock` low). A write that raises it starts the sequence (or returns to the failed state while `cal_fail` is set) |
| 0 | control | auto relock | 1 | 1 | a loss of lock reruns the search; 0 keeps the loop closed on its band and lets `lock` rise again |
| 0 | control | band override | 2 | 0 | `band` = register 3 and no search. The band is loaded from register 3 in every state while the bit is set, so it stays when the override ends |
| 0 | control | Icp override | 3 | 0 | `icode` = register 2 instead of the table |
| 0 | control | `half_en` | 4 | 0 | `clk_half` runs at half the rate of `clk_out` while set and parks low when cleared (section 2). A write that changes only this bit restarts nothing, so it can be raised and lowered in lock |
| 0 | control | | 7:5 | | ignored. Any write of control clears `lol` |
| 1 | N | N | 7:0 | 20 | 12..20 accepted (kept in 5 bits); any other value is refused and leaves N and the sequence as they were. An accepted write (even of the same N) restarts the sequence and clears `cal_fail`, `lock` and `lol` |
| 2 | Icp override | code | 5:0 | 22 | the pump code under the Icp override (Icp = code × 1 µA) |
| 3 | band override | code | 3:0 | 8 | the band under the band override |
| 4 | lock tolerance | tol | 7:0 | 1 | `lock` when a 128-cycle sum is within ±tol of 128; 0..2 accepted (kept in 2 bits), larger values refused |
| 5..7 | | | | | writes ignored |

A write of control or N does not clear `lol` while the watchdog's handshake runs.

## 4 Electrical characteristics

The tables of this section are generated from one sign-off run's folder by `doc/tools/datasheet.py`
(`make datasheet RUN="..."` after `make signoff`, which also redraws the plots of section 7); edit
the generator, not the tables. The specification's limits and the verdict of each row are
signoff's, in the README's results table of the same run; open items are in `signoff/pending`.

<!-- datasheet tables: generated by doc/tools/datasheet.py; rerun it to change them -->
Generated by `doc/tools/datasheet.py` from the sign-off run folder of **the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores)** (signoff's verdict of that run: **SIGNOFF OPEN**, its `report.json`). Every figure below is of that run: its bench is named in the row (the run's `spec/BENCH/CORNER/` folder) and its kind is **schematic** (a transistor simulation of the hand-written netlists on the kit's models) or **model** (the Python loop model, the noise budget, or the real-number models around the real logic, each taking its parameters from the transistor runs at the same corner). The tables report figures only; signoff's table of the same run holds them to the limits (README, Results).

### Corners

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The corners of the run, from the header each bench ran under (the `vco` bench's, `header.spice`). Resistors and capacitors are ideal and scale by the R and C factors; every wire load scales by the C factor.

| Corner | Process | vdd (V) | Temperature (°C) | R scale | C scale |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1 | 1 |
| ss | ss | 0.665 | 125 | 1.2 | 1.2 |
| ff | ff | 0.735 | -40 | 0.8 | 0.8 |

### Frequency range and bands

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The transistor ring, buffer and bias at each corner (`vco`: every band at four points of the fine window, 0.20..0.45 V; `vcomm`: 20 fixed seeds of 10 mV threshold offset on every transistor of the bias, ring and buffer, at ss and ff only).

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Slowest band (code 15) at vctrl = 0.20 V | 1.634 | 1.168 | 2.462 | GHz | schematic | `vco` |
| Fastest band (code 0) at vctrl = 0.45 V | 7.726 | 5.849 | 10.499 | GHz | schematic | `vco` |
| Least overlap of adjacent bands, share of the narrower band's range | 67.6 (codes 14, 15) | 61.6 (codes 6, 7) | 71.3 (codes 14, 15) | % | schematic | `vco` |
| Largest band step (at the bench's second point, 0.283 V) | 9.49 | 9.80 | 8.98 | % | schematic | `vco` |
| The ring's highest frequency (code 0, vctrl at the rail) | 8.759 | 6.371 | 12.307 | GHz | schematic | `vco` |
| Highest clock the first div23 divides by 2 and 3 (clocked from clkbuf) | 21.28 | 14.20 | 27.44 | GHz | schematic | `vco` |
| Fastest band at 0.45 V, least of 20 mismatch seeds | not run | 5.610 (seed 10) | not run | GHz | schematic | `vcomm` |
| its spread over the seeds, 1σ | not run | 2.25 | not run | % | schematic | `vcomm` |
| Slowest band at 0.20 V, greatest of 20 mismatch seeds | not run | not run | 2.589 (seed 15) | GHz | schematic | `vcomm` |
| its spread over the seeds, 1σ | not run | not run | 4.68 | % | schematic | `vcomm` |

### Tuning gain at the window's edges

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). Kv/f as the `vco` bench prints it; Kv is the slope of the same cubic through each band's four points, worked out here from the run's `vco_table.csv` (the generator checks that it gives the bench's Kv/f).

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Kv/f at 0.20 V, least..greatest over the 16 bands | 1.047..1.080 | 0.993..1.023 | 1.056..1.105 | 1/V | schematic | `vco` |
| Kv/f at 0.45 V, least..greatest over the 16 bands | 0.847..0.880 | 0.715..0.739 | 0.897..0.950 | 1/V | schematic | `vco` |
| Kv at 0.20 V, least..greatest over the 16 bands (worked out here from vco_table.csv) | 1.76..6.32 | 1.19..4.66 | 2.72..8.55 | GHz/V | schematic | `vco` |
| Kv at 0.45 V, least..greatest over the 16 bands (worked out here from vco_table.csv) | 1.86..6.55 | 1.08..4.18 | 3.07..9.42 | GHz/V | schematic | `vco` |

### Jitter at 5 GHz, 100 kHz to 100 MHz: an estimate

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). **An estimate, not a simulation of jitter**: the noise budget (`model/noise.py`) in the `model` bench, from the ring's impulse sensitivity and `.noise` of the transistor blocks at the corner, each source through the linear loop at N = 20, integrated from 100 kHz to 100 MHz. Lines marked assumed are floors the budget takes, not simulated.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Operating point at 5 GHz (band, vctrl) | band 4, 0.3366 V | band 0, 0.2657 V | band 8, 0.3076 V |  | model (estimate) | `model` |
| **Total, every line below (rss): estimate** | 3.85 | 3.93 | 4.21 | ps rms | model (estimate) | `model` |
| the ring (ISF with .noise at 8 held points of the cycle), high-passed by the loop | 3.27 | 3.53 | 3.09 | ps rms | model (estimate) | `model` |
| the loop filter's resistor R (4kTR through the loop) | 1.03 | 1.16 | 0.946 | ps rms | model (estimate) | `model` |
| the bias filter's resistor Rpb (4kTR through Cpb into the ring's fixed leg) | 1.70 | 1.13 | 2.66 | ps rms | model (estimate) | `model` |
| the bias cell's noise at pbias through Rpb-Cpb into the fixed leg | 0.225 | 0.184 | 0.293 | ps rms | model (estimate) | `model` |
| the pump (.noise, both halves on) | 0.367 | 0.503 | 0.360 | ps rms | model (estimate) | `model` |
| the reference, floor -150 dBc/Hz at 250 MHz (assumed) | 0.0868 | 0.0899 | 0.0868 | ps rms | model (estimate) | `model` |
| the PFD, floor -160 dBc/Hz at 250 MHz (assumed, not simulated) | 0.0274 | 0.0284 | 0.0274 | ps rms | model (estimate) | `model` |
| the divider, floor -160 dBc/Hz at 250 MHz (assumed, not simulated) | 0.0274 | 0.0284 | 0.0274 | ps rms | model (estimate) | `model` |
| in band: reference, PFD, pump and divider (rss) | 0.379 | 0.513 | 0.373 | ps rms | model (estimate) | `model` |

### Phase noise and figures of merit

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). From the same budget; the ring's power from the transistor run that measures its ISF.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| The free-running ring's phase noise at 1 MHz from 5 GHz | -77.7 | -76.9 | -78.5 | dBc/Hz | model | `model` |
| The ring's 1/f³ corner | 0.173 | 0.123 | 0.188 | MHz | model | `model` |
| The ring's figure of merit, its 1/f² part, ring power only | 155.6 | 156.0 | 155.4 | dBc/Hz | model | `model` |
| The ring's supply power at 5 GHz, buffer apart (the ISF run) | 0.472 | 0.336 | 0.595 | mW | schematic | `model` |
| The PLL's jitter figure of merit, 10 log(σ² P / 1 mW), P the ring's power (as the bench prints it) | -231.5 | -232.9 | -229.8 | dB | model | `model` |
| The same with P the whole core's power in lock (`loop` run B), worked out here | -229.8 | -230.7 | -228.1 | dB | model (σ) and schematic (P) | `model` |

### Reference spur and pump

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `pump` bench: PFD, pump and filter on transistors in lock with ideal edges at N = 20, the ring's Kv at the lock point from the transistor ring.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Band the search keeps for 5 GHz | 4 | 0 | 8 |  | schematic | `pump` |
| vctrl at 5 GHz in that band | 0.3366 | 0.2657 | 0.3075 | V | schematic | `pump` |
| Kv there (two points 20 mV apart) | 5.070 | 4.805 | 5.627 | GHz/V | schematic | `pump` |
| Kv/f there | 1.014 | 0.961 | 1.125 | 1/V | schematic | `pump` |
| Icp at code 22, mean of up and dn (DC, at the lock point) | 22.71 | 18.03 | 28.87 | µA | schematic | `pump` |
| up less dn at the lock point (DC) | -0.066 | -0.037 | -0.044 | % | schematic | `pump` |
| Static phase offset in lock, fb after ref | 2.36 | 3.17 | 0.85 | ps | schematic | `pump` |
| vctrl's ripple at fref, fundamental | 6.21 | 6.19 | 7.62 | µV | schematic | `pump` |
| **Reference spur**, 20 log10(Kv V1 / (2 fref)) | -84.0 | -84.5 | -81.3 | dBc | schematic | `pump` |

### Duty cycle

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `duty` bench, at ss only (the specification's corner): ring, buffer and the first `div23` at 5 GHz into the 20 fF tree load, matched and over 20 fixed mismatch seeds.

| Figure | ss | Unit | Kind | Bench |
|---|---|---|---|---|
| Band kept for 5 GHz (matched netlist) | 0 |  | schematic | `duty` |
| vctrl at 5 GHz in that band | 0.2657 | V | schematic | `duty` |
| Duty cycle, matched netlist, settled | 50.18 | % | schematic | `duty` |
| **Least** period's duty over 20 mismatch seeds | 48.06 (seed 9) | % | schematic | `duty` |
| **Greatest** period's duty over 20 mismatch seeds | 52.72 (seed 11) | % | schematic | `duty` |

### Half-rate output

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `half` bench: `clkbuf` driven at exactly 5 and 3 GHz (N = 20 and 12) by sines at the ring's swing through 1 kΩ, `div2`, `clkdly` and both output buffers into the 20 fF tree loads, the first two `div23` cells on `clk_out`. `half_en` rises and falls with 10 ps edges at the first retiming flop's decision instant, found at the corner by a bisection. The supply current is the mean over whole `clk_half` periods of `div2` and `clk_half`'s buffer on a supply of their own. The duty rows are the `duty` bench's runs at 5 GHz, at ss only.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| **Skew**, largest distance of a `clk_half` rising edge from its `clk_out` edge, N = 20 and 12 | 0.69 | 0.63 | 0.69 | ps | schematic | `half` |
| `clk_half` after `clk_out` at N = 20 (5 GHz), signed, the largest of three edges | -0.69 | -0.63 | -0.69 | ps | schematic | `half` |
| `clk_half` after `clk_out` at N = 12 (3 GHz), signed, the largest of three edges | -0.63 | -0.58 | -0.63 | ps | schematic | `half` |
| Shortest `clk_half` pulse over a rise and a fall of `half_en`, share of the `clk_out` period | 99.6 | 99.9 | 99.5 | % | schematic | `half` |
| Supply current of `div2` and `clk_half`'s buffer, `clk_half` at 2.5 GHz | 60.1 | 58.0 | 64.0 | µA | schematic | `half` |
| the same as power | 42.0 | 38.6 | 47.0 | µW | schematic | `half` |
| Supply current of the same, `clk_half` at 1.5 GHz | 36.1 | 35.0 | 38.4 | µA | schematic | `half` |
| **Least** period's duty of `clk_half` over 20 mismatch seeds | not run | 49.07 (seed 9) | not run | % | schematic | `duty` |
| **Greatest** period's duty of `clk_half` over 20 mismatch seeds | not run | 50.66 (seed 11) | not run | % | schematic | `duty` |

### Supply power in lock

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The whole core at 5 GHz (N = 20) in lock, every analog block on transistors.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| **Supply power in lock at 5 GHz**, every block on transistors (`loop` run B, before the step) | 0.711 | 0.550 | 0.874 | mW | schematic | `loop` |
| of which the ring, buffer apart (the model bench's ISF run) | 0.472 | 0.336 | 0.595 | mW | schematic | `model` |

### Cold start to lock over N

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). **Model**: the real-number models of every block, with each corner's parameters from its transistor runs, around the real logic (`rtl/ocaclk7_ctrl.sv`, Icarus), from reset; lock time from `rst_n`'s release, with the band and pump code the logic kept. The `logic` bench runs the same cold start at tt in its own bench.

| N | tt (µs) | ss (µs) | ff (µs) | tt, `logic` bench (µs) |
|---|---|---|---|---|
| 12 | 2.510 (band 10, code 15) | 2.510 (band 6, code 18) | 2.510 (band 14, code 12) | 2.510 (band 10, code 15) |
| 13 | 2.518 (band 9, code 15) | 2.834 (band 5, code 18) | 2.510 (band 14, code 12) | 2.526 (band 9, code 15) |
| 14 | 2.510 (band 8, code 15) | 2.986 (band 4, code 19) | 2.510 (band 13, code 12) | 2.510 (band 8, code 15) |
| 15 | 2.610 (band 7, code 15) | 2.874 (band 4, code 18) | 2.510 (band 12, code 12) | 2.510 (band 7, code 15) |
| 16 | 2.638 (band 6, code 15) | 2.546 (band 3, code 18) | 2.510 (band 11, code 12) | 2.634 (band 6, code 15) |
| 17 | 2.562 (band 6, code 15) | 2.894 (band 2, code 18) | 2.510 (band 10, code 12) | 2.566 (band 6, code 15) |
| 18 | 2.510 (band 5, code 15) | 2.810 (band 2, code 18) | 2.510 (band 10, code 12) | 2.510 (band 5, code 15) |
| 19 | 2.654 (band 4, code 15) | 2.578 (band 1, code 18) | 2.510 (band 9, code 12) | 2.654 (band 4, code 15) |
| 20 | 2.506 (band 4, code 15) | 2.974 (band 0, code 19) | 2.506 (band 8, code 12) | 2.506 (band 4, code 15) |
| worst (the bench's `lock_us`; the greatest of the `logic` bench's lines) | 2.654 | 2.986 | 2.510 | 2.654 |

### Loop bandwidth and phase margin over N

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). **Model**: `model/loop.py` at each N with the band the logic kept, the pump code its table gives, the ring's Kv/f at that N's lock point and the corner's R and C.

| N | tt -3 dB (MHz) | tt margin (°) | ss -3 dB (MHz) | ss margin (°) | ff -3 dB (MHz) | ff margin (°) |
|---|---|---|---|---|---|---|
| 12 | 6.99 | 70.0 | 7.61 | 70.1 | 6.62 | 66.1 |
| 13 | 7.03 | 70.0 | 7.69 | 70.0 | 6.26 | 65.6 |
| 14 | 7.09 | 70.0 | 8.29 | 69.6 | 6.33 | 65.7 |
| 15 | 7.20 | 70.0 | 7.10 | 70.4 | 6.39 | 65.8 |
| 16 | 7.26 | 70.0 | 7.37 | 70.3 | 6.41 | 65.8 |
| 17 | 6.94 | 70.0 | 7.64 | 70.1 | 6.52 | 66.0 |
| 18 | 7.12 | 70.0 | 7.05 | 70.4 | 6.28 | 65.7 |
| 19 | 7.21 | 70.0 | 7.38 | 70.2 | 6.42 | 65.9 |
| 20 | 6.95 | 70.0 | 8.17 | 69.7 | 6.47 | 65.9 |

### Loop bandwidth: the R and C extremes and mismatch

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). **Model**, over N = 12..20 with R and C each moved ±20 % against each other, and at N = 12 and 20 over 20 mismatch seeds of the pump and ring (each seed's DC operating points).

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Loop filter R, C1, C2 at the corner (netlist) | 8, 22, 0.44 | 9.6, 26.4, 0.528 | 6.4, 17.6, 0.352 | kΩ, pF, pF | model | `model` |
| Least -3 dB bandwidth over N and the crossed R, C extremes (±20 %) | 5.54 (N = 17, R -20%, C +20% of nominal) | 4.70 (N = 18, R -20%, C +20% of nominal) | 5.99 (N = 13, R -20%, C +20% of nominal) | MHz | model | `model` |
| Greatest -3 dB bandwidth over N and the crossed R, C extremes | 8.87 (N = 16, R +20%, C -20% of nominal) | 8.29 (N = 14, corner) | 9.91 (N = 12, R +20%, C -20% of nominal) | MHz | model | `model` |
| Least phase margin over N and the crossed R, C extremes | 69.1 (N = 17, R -20%, C +20% of nominal) | 68.0 (N = 18, R -20%, C +20% of nominal) | 65.6 (N = 13, corner) | ° | model | `model` |
| Least -3 dB bandwidth at N = 12 and 20 over 20 mismatch seeds of pump and ring | 5.59 (seed 9, N = 12: Icp 12.15 uA, Kv/f 1.046 /V) | 6.30 (seed 5, N = 12: Icp 13.98 uA, Kv/f 0.854 /V) | 5.36 (seed 9, N = 20: Icp 11.62 uA, Kv/f 1.225 /V) | MHz | model | `model` |
| Greatest -3 dB bandwidth at N = 12 and 20 over the same seeds | 7.76 (seed 2, N = 20: Icp 14.76 uA, Kv/f 1.181 /V) | 8.95 (seed 16, N = 20: Icp 15.88 uA, Kv/f 1.017 /V) | 7.32 (seed 16, N = 12: Icp 15.77 uA, Kv/f 1.272 /V) | MHz | model | `model` |

### Loop bandwidth at the temperature and supply ends

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). **Model**, as above, with every block measured at slow transistors and -40 °C, where the loop gain is highest, and at fast transistors and 125 °C, where it is lowest, at both supply ends (R and C at the corner's own values and crossed at ±20 %). No row holds the mismatch column at these ends (`signoff/pending`, `bandwidth-mm-cold`).

| Condition | Least -3 dB (MHz) | Greatest -3 dB (MHz) | Least margin (°) | Under mismatch, N = 12 and 20 (MHz) |
|---|---|---|---|---|
| ss at -40 °C, 0.665 V | 5.95 (N = 16, R -20%, C +20% of nominal) | 10.40 (N = 14, corner) | 68.0 | 6.99..11.51 |
| ss at -40 °C, 0.735 V | 5.86 (N = 19, R -20%, C +20% of nominal) | 10.31 (N = 14, corner) | 68.0 | 8.60..12.05 |
| ff at 125 °C, 0.665 V | 4.83 (N = 15, R -20%, C +20% of nominal) | 7.80 (N = 14, R +20%, C -20% of nominal) | 63.3 | 4.63..5.80 |
| ff at 125 °C, 0.735 V | 4.80 (N = 15, R -20%, C +20% of nominal) | 7.79 (N = 14, R +20%, C -20% of nominal) | 63.2 | 4.60..5.76 |

### Lock, static phase error and step response

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `loop` bench's two runs at N = 20 (DR-11): run A, the settling run (bias, PFD, pump and filter on transistors; ring, buffer and divider behavioural, fitted at the corner), with a 100 ps reference step; run B, ten reference cycles with every block on transistors, started in lock, with the same step. The window margins after the search are the `model` bench's.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| Band found by the bench's search on the transistor ring, at hold's level | 4 | 0 | 8 |  | schematic | `loop` |
| vctrl at 5 GHz; its distance from the nearer window edge (no mismatch) | 0.3368; 113.2 | 0.2656; 65.6 | 0.3076; 107.6 | V; mV | schematic | `loop` |
| Locked (1 = run A settles and takes back ≥ 75 % of the 100 ps step; run B counts N and corrects) | 1 | 1 | 1 |  | schematic | `loop` |
| **Static phase error**, magnitude of the mean fb - ref in lock (run A) | 1.85 | 2.77 | 0.03 | ps | schematic | `loop` |
| Run A: share of the step taken back (last 40 cycles) | 103.9 | 103.8 | 102.3 | % | schematic | `loop` |
| Run B against run A: error taken back over the 6 edges from the step | 48.9 against 48.1 | 52.8 against 50.3 | 47.5 against 46.6 | ps | schematic | `loop` |
| Model against run A on the same step: largest difference, share of the step | 0.84 | 0.71 | 0.85 | % | model against schematic | `loop` |
| Least distance of the locked vctrl from the window's edges after the search, over N, less 3σ of hold's level | 72.6 (N = 16, less 3 sigma of hold's level) | 50.5 (N = 20, less 3 sigma of hold's level) | 65.3 (N = 13, less 3 sigma of hold's level) | mV | model | `model` |
| The same after a 20 °C drift of the die | 68.8 (N = 16, 45 C) | 58.6 (N = 20, 105 C) | 66.9 (N = 13, -20 C) | mV | model | `model` |

### Start-up (DR-15)

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `startup` bench: bias, pump in hold, filter and ring from `bias_en` with `hold` high; the ring at code 8 at the first search window against its final frequency. pbias and hold's level are the `model` bench's DC operating points.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| pbias, the bias's operating point (loaded by the ring) | 0.3644 | 0.3666 | 0.3784 | V | schematic | `model` |
| hold's level of vctrl, where the search counts (DC) | 0.3217 | 0.3066 | 0.3378 | V | schematic | `model` |
| vctrl at the first search window (288 ns after bias_en); final | 322.7; 321.7 | 309.6; 306.6 | 338.0; 337.8 | mV | schematic | `startup` |
| The ring at code 8 at the first window; final | 3.4891; 3.4857 | 2.4983; 2.4949 | 5.1714; 5.1701 | GHz | schematic | `startup` |
| **DR-15 start error**, abs(f(window) / f(final) - 1) | 0.096 | 0.136 | 0.025 | % | schematic | `startup` |

### Temperature ends

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `vco_ends` deck (the transistor bias to its operating point, then the slowest band at 0.20 V and the fastest at 0.45 V) and the `pfd` deck, at ss and ff at -40 and 125 °C (schematic).

| Corner, temperature | pbias (mV) | slowest band, 0.20 V (GHz) | fastest band, 0.45 V (GHz) | PFD reset pulse (ps) | PFD skew, up less dn (ps) |
|---|---|---|---|---|---|
| ss, -40 °C | 302.9 | 1.107 | 5.844 | 60.7 | -0.060 |
| ss, 125 °C | 366.8 | 1.168 | 5.848 | 64.0 | -0.084 |
| ff, -40 °C | 378.4 | 2.461 | 10.487 | 46.9 | -0.051 |
| ff, 125 °C | 443.9 | 2.642 | 10.626 | 49.2 | -0.067 |

### Temperature drift at the lock point

Run: the clean-clone CI run of commit a4eaa7a (2026-12-25, 2 pinned cores). The `model` bench: the transistor ring and bias with the die 20 °C away from the corner's temperature, within -40..125 °C, at N = 20's lock point.

| Figure | tt | ss | ff | Unit | Kind | Bench |
|---|---|---|---|---|---|---|
| The ring 20 °C colder, at the N = 20 lock point's band and vctrl | -0.281 (ring at band 4, 0.337 V, die at 5 C) | -0.774 (ring at band 0, 0.266 V, die at 105 C) | not run (beyond -40 °C) | % | schematic | `model` |
| The ring 20 °C hotter, at the same point | 0.402 (ring at band 4, 0.337 V, die at 45 C) | not run (beyond 125 °C) | 0.175 (ring at band 8, 0.308 V, die at -20 C) | % | schematic | `model` |
<!-- end of datasheet tables -->

## 5 The oscillator

The ring (`cells/vco.sp`, ports `vctrl b0 b1 b2 b3 hold pbias outp outn vdd vss`) and its output
buffer (`cells/clkbuf.sp`, `inp inn out vdd vss`).

- **Structure.** Three pseudo-differential stages (cross-coupled inverter pairs) fed from one ring
  supply node, f ≈ I / (6·C·V_ring). The current comes from two legs: a fixed leg that mirrors the
  bias (about 80 % of the current) through an RC of 1.5 MΩ·rscale and 3 pF·cscale, bypassed while
  `hold` is high, and a fine leg with `vctrl` across a degenerated transconductor, mirrored, so the
  gain is nearly linear across the window.
- **Bands.** A 4-bit code, thermometer-decoded to 15 graded capacitor units on every ring node, with
  unit k = C0·(r − 1)·r^(k−1): equal steps in log f. Code 0 is the fastest band, code 15 the slowest.
- **Fine window.** `vctrl` 0.20..0.45 V; the search counts at the hold level (nominally 0.4643·vdd;
  its level at each corner is in section 4).
- **Figures of the sign-off run** (section 4): range, band step and overlap, Kv and Kv/f at both
  window edges, the ring's top against the first divider's reach, phase noise, 1/f³ corner, figure
  of merit and power, the range under mismatch and at both temperature ends, drift over 20 °C.
- **Output buffer.** Each ring phase is AC-coupled into an inverter self-biased at its own trip point,
  so the ring's levels and the receiver's offset drop out of the duty cycle; a tapered chain drives
  the 20 fF tree and the first divider cell.

### Supply pushing (measured outside CI)

No CI bench measures the ring's frequency against its supply. It was measured at tt on 2026-12-22
with the `vco_ends` deck (`benches/vco_ends.sp`): the transistor bias solved to its operating point
at the supply, its pbias copied onto the ring, then the slowest band (code 15) timed at
vctrl = 0.20 V and the fastest band (code 0) at 0.45 V, ring and buffer on transistors into the
20 fF tree load; the band bits are driven at vdd, as the logic drives them. Work tree of commit
4942b5a, the commit of the sign-off run, the same day; one ngspice thread a run, about 50 s a
temperature. Runs (folders under `build/`, not committed):

```
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at temp=25 --at vdd=0.665 -j 1 --out build/push-lo-25c
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at temp=25 --at vdd=0.7   -j 1 --out build/push-nom-25c
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at temp=25 --at vdd=0.735 -j 1 --out build/push-hi-25c
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at vdd=0.665 -j 1 --out build/push-lo
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at vdd=0.7   -j 1 --out build/push-nom
signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at vdd=0.735 -j 1 --out build/push-hi
```

`--at vdd=...` alone sets the supply as `signoff help spec` describes, but the bench's rows carry
their own `at = {temp = [-40, 125]}`, which stays in force: the last three runs ran at -40 and 125
°C (tt process, R and C nominal), not at tt's 25 °C. A second `--at temp=25` gives the 25 °C runs
(the first three). At 0.70 V and 25 °C the deck gives 1.6310 and 7.8199 GHz, against 1.6363 and
7.8235 GHz from the `vco` bench of the sign-off run.

| Temperature | Point | f at 0.665 V (GHz) | f at 0.700 V (GHz) | f at 0.735 V (GHz) | Pushing, 0.665..0.735 V (MHz/V) | lower half; upper half (MHz/V) | Pushing relative to f at 0.70 V (%/V) |
|---|---|---|---|---|---|---|---|
| 25 °C | slowest band, 0.20 V | 1.5952 | 1.6310 | 1.6605 | **933** | 1023; 843 | 57.2 |
| 25 °C | fastest band, 0.45 V | 7.6578 | 7.8199 | 7.9469 | **4130** | 4631; 3629 | 52.8 |
| -40 °C | slowest band, 0.20 V | 1.5721 | 1.6076 | 1.6368 | 924 | 1014; 834 | 57.5 |
| -40 °C | fastest band, 0.45 V | 7.6749 | 7.8295 | 7.9521 | 3960 | 4417; 3503 | 50.6 |
| 125 °C | slowest band, 0.20 V | 1.6757 | 1.7165 | 1.7492 | 1050 | 1166; 934 | 61.2 |
| 125 °C | fastest band, 0.45 V | 7.8340 | 8.0161 | 8.1570 | 4614 | 5203; 4026 | 57.6 |

Pushing = Δf/ΔV between the two supply ends, schematic (tt process, R and C nominal); the halves are
0.665..0.700 V and 0.700..0.735 V. The bias's pbias follows the supply (vdd − pbias 334.7..336.1 mV at
25 °C: 0.665 − 0.3303, 0.700 − 0.3645, 0.735 − 0.3989 V), so the fixed leg's gate drive moves by 1.3 mV
over the span. In relative terms the ring moves by about 0.5..0.6 % for
10 mV of supply at both ends of its range; the loop takes out a supply drift slower than its
bandwidth. The deck then timed the ring from its first periods, inside the start transient of vring
(DR-40); it now times from 2.5 ns, and this table was not run again. The pushing at 5 GHz at every
corner, from settled runs, is in the next table.

### Supply noise at 5 GHz (outside CI)

At each corner the ring is taken to N = 20's lock point as the logic's search finds it (band at
hold's level, vctrl for 5 GHz) and timed there with the supply 10 mV below and above the corner's
own, vctrl held. Every ring run starts vring at its running level and is run again from the level it
measured while its four timed periods still spread by more than 0.08 % (DR-40). In the noise band the
fixed leg's gate rides on vdd through Cpb, so pbias is moved with the supply. A supply deviation then
moves the ring's frequency by the pushing Kp, and the sampled loop passes the ring's phase to the
output through its own high-pass 1 − Gc/(1 + G*) (`model/loop.py`, `sampled_fm_to_output`: G* is the
loop seen at the reference edges, Gc the pump's charges as their mean current, from the same
matrices as the step response that meets run A). The loop is the corner's at the N = 20 lock point:
its Kv, the pump's current at the table's code there, and R and C from the netlist. White supply
noise of 1 mV rms spread evenly over 100 kHz..100 MHz, a one-sided density
S_v = (1 mV)² / (100 MHz − 100 kHz), gives

    jitter = sqrt(∫ Kp² S_v |2π/(j2πf) · (1 − Gc/(1 + G*))|² df) / (2π · 5 GHz),  f from 100 kHz to 100 MHz,

and it scales linearly with the noise's rms. Without the loop the same noise would give the last
column.

| Corner | Band, vctrl | f at vdd − 10 mV; + 10 mV (GHz) | Pushing (MHz/V) | Pushing (%/V) | Kv (GHz/V); Icp (µA); -3 dB (MHz) | **Jitter per mV rms (ps rms)** | Loop open (ps rms) |
|---|---|---|---|---|---|---|---|
| tt (0.700 V, 25 °C) | 4, 0.3366 V | 4.9797; 5.0195 | 1992 | 39.8 | 5.070; 15.50; 6.95 | **3.74** | 20.1 |
| ss (0.665 V, 125 °C) | 0, 0.2657 V | 4.9734; 5.0250 | 2577 | 51.5 | 4.805; 15.59; 8.18 | **4.66** | 25.9 |
| ff (0.735 V, -40 °C) | 8, 0.3075 V | 4.9832; 5.0147 | 1577 | 31.5 | 5.627; 15.76; 6.52 | **3.05** | 15.9 |

Schematic (ring, buffer, bias and pump on transistors) for the pushing, model for the jitter. Run:
`make supply` (`model/supply.py --corners tt ss ff`) on commit a4eaa7a, whose pump table centres the
bandwidth over every corner's temperature and supply ends, 2026-12-25; 3.8 CPU-minutes for the three
corners. The pushing is that of the settled ring runs of 2026-12-23 (commit 82e1e82 of branch
sampled46) to the last digit; the jitter moved with the pump's codes at tt and ss (3.53 and 4.29 ps
per mV on the table before).

Supply noise adds to the jitter estimate of section 4 in quadrature. The rest of the budget, folded
through the same sampled loop, is 3.85 / 3.93 / 4.21 ps at tt / ss / ff in the same CI run as section 4.
Against the 5 ps limit the supply may then carry about 0.85 / 0.66 / 0.88 mV rms over the band at
tt / ss / ff. The figure counts the ring's pushing alone: the supply's paths through the pump, bias,
buffer and divider are not included. It holds for noise that is white over the band; noise
concentrated near 20 MHz, where the high-pass peaks (1.08 / 1.13 / 1.05 at tt / ss / ff), costs more.

### Temperature drift (outside CI)

*Crossings of the specification's ranges: the ring and the bias* (`doc/crossings.md`), section "The
bias's temperature share, by temperature", gives the ring at a fixed code and vctrl from -40 to 125
°C, runs by hand on the cells of commit 466e0a2 (not those of the sign-off run): at most +1.46 %
over any 20 °C (ff, code 15, 0.20 V). The drift at the lock point of the sign-off run is in section 4.

## 6 Area

An estimate, never gated: about 3283 µm² in all, the loop filter's C1 (22 pF of metal capacitors)
the largest item, from *ocaclk7 area estimate* (`doc/area.md`), generated by `model/area.py`
(`make area`), which gives the method and the figures block by block. No block is drawn on this
kit; the logic's figure there is its synthesised cells at 70 % density, not the routed one.

## 7 Plots

All are drawn by `doc/tools/plots.py --signoff` (`make datasheet`) from the folder of the sign-off run
that section 4 names, and each names that run at its foot.

**Tuning curves** (`vco` bench, schematic): the 16 bands over the fine window at each corner, the
four measured points of each band and the cubic through them.

![Tuning curves at tt](tuning_tt.png) ![Tuning curves at ss](tuning_ss.png) ![Tuning curves at ff](tuning_ff.png)

**Lock transient** (`loop` bench, run A at tt, schematic with a behavioural ring and divider): vctrl
and the integrating capacitor's node after the 100 ps reference step, the phase error at the PFD
inputs at every reference edge, and `model/loop.py`'s response to the same step at the measured Kv,
Icp, R and C.

![Lock transient at tt](lock_tt.png)

**Phase noise by source** (`model` bench's noise budget at 5 GHz, model, **an estimate**): every
source of the jitter table through the loop, the total, and the free-running ring.

![Phase noise at tt](phase_noise_tt.png) ![Phase noise at ss](phase_noise_ss.png) ![Phase noise at ff](phase_noise_ff.png)

**Half-rate output at 5 GHz** (`half` bench, run `half_n20` at tt, schematic): `half_en` raised and
lowered on the clock edge where `div2`'s first retiming flop samples, with `clk_out` at the 5 GHz
lock frequency and `clk_out` and `clk_half` at their 20 fF trees. `clkbuf` is driven by sines at the
ring's swing in place of the ring. The picture below was drawn by `make datasheet` from the `half`
bench at tt of the sign-off run of section 4 (the clean-clone CI run of commit b3849aa), whose name
stands at its foot.

![Half-rate output enabled and disabled at 5 GHz, tt](half_enable.png)

**The routed logic** (`flow` bench, the stock OpenROAD flow on asap7): `ocaclk7_ctrl` synthesised
with `read_slang`, placed at 25 % utilisation of a core of 675 µm², clock tree, routed on M2..M7, timed
at the slow and fast library corners with a 5 % derate. In the run that section 4 names: 0 routing
violations, worst setup slack 0.535 ns (`fb_clk` at 1185.6 ps, the ring's top at ff over N = 12),
worst hold slack 0.020 ns (schematic of the logic: the flow's own reports). The picture is the flow's
routing view of a run of `flow/run.py` by hand on the same day with the same `flow/config.mk` and RTL,
downscaled.

![The routed logic](routed_logic.png)

## 8 What this datasheet does not give

- **Layout.** The IP is pre-layout: no analog block of ocaclk7 is drawn on this kit, so there is no
  extracted netlist, no parasitic from a drawing and no layout check; every net carries the
  architecture's stated wire load instead. How each margin moves with every wire load doubled is a
  separate study outside CI (`make wire2`, `doc/wire-loads.md`), not in this datasheet.
- **Passives.** Resistors and capacitors are ideal, spread ±20 % over corners (the R and C scales of
  the corners table, and both crossed extremes in the loop's rows); the kit has no resistor layer, so
  their area is an assumption (`doc/area.md`).
- **Jitter.** The jitter and phase-noise figures are an estimate from the noise budget, not a
  transient noise simulation of the loop; the reference, PFD and divider floors are assumed. The
  PLL's jitter figure of merit with the core's power is worked out from that estimate. The kit's
  model cards set no flicker coefficients, so the ring's flicker share and its 1/f³ corner rest on
  BSIM-CMG's defaults. With them ten times larger, the estimate reads 3.66 ps at ss and 3.99 ps at tt,
  and the corner 1.18 MHz and 1.40 MHz (`make flicker` on 9819383, `doc/flicker.md`).
- **The routed logic.** Its figures are the flow's at its slow and fast library corners with a 5 %
  derate; the logic's power and the crossing's metastability are not given.
- **Lock time** is the model's (real-number blocks around the real logic), not a transistor cold
  start; the closed transistor loop is run as the specification's two runs (DR-11), not as one whole
  transistor run from cold.
- **Supply.** The pushing and the jitter per mV rms of white supply noise are run outside CI (section 5),
  the jitter through the linear loop, not a transient run with noise on the supply; there is no
  ripple figure at a single frequency. Every other figure is at the corners' own supplies.
- **Corners.** Duty cycle is given at ss only, the range under mismatch at one end a corner (the
  fastest band at ss, the slowest at ff), and the
  range and PFD at the temperature ends at ss and ff only, as the benches run them; the spur is
  worked out from the ripple's fundamental on `vctrl` and the ring's Kv, not from the output's
  spectrum.
- **Open items.** What is not met yet, or has no row, is listed with its figure and reason in
  `signoff/pending`: today Kv/f against the plan's 0.8 /V ± 15 %, after three recorded attempts. The
  jitter estimate at ff has no row; section 4 gives it.
