# Benches

Runs without mismatch take the corner's netlist with each set of identical transistors in parallel
(the units of a bank: same subcircuit, nodes, model and values) written as one device with `m` set to
their count: the same equations with fewer device loads (`benches/spice.py`, `merge_parallel`;
`doc/notes/bench-parallel-merge.md`). Mismatch runs (`vcomm`, `duty`, the `model` bench's seeds) take
the netlist as written, each unit with its own offset. Where a transient stops short at its largest
step, the bench runs it again at the next smaller one and says so in its output, naming the run's log;
its figures come from the run that reached its end.

- **`vco`** (every corner): every band at four points of the window 0.20..0.45 V (a cubic a band),
  Kv/f at both edges, the ring's top and, against it, the first `div23` and `div2`, both clocked
  through the output stage from ideal edges into `clkbuf`. Ring runs start inside the cycle (the
  ring's nodes and the bank's off units set from the ring's own levels, vring at the running level
  that the bench's settled runs measured), let one period go and time four, at a largest step of 4 ps
  with 2 and 1 ps behind it (`doc/notes/loop-ring-start.md`). A point whose four periods spread by
  more than 0.08 % is run again from the level its run measured, then once more with 2.5 ns let go,
  and one still spread fails the bench (`doc/notes/vco-ring-settling.md`). On the
  bench's ideal supply nothing past `clkbuf`'s receivers reaches the ring (its frequency moved by under
  1e-5 with the whole output stage in place), so these runs, and every other run that times the ring
  alone (`vcomm`, `vco_ends`, the searches, the `model` bench's ring points and ISF), load `clkbuf`
  with `div2`'s and `clkdly`'s clock pins as one capacitor, 1.1 fF (0.74..0.85 fC an edge at 5 GHz,
  tt), where the whole stage tripled each run. Every other deck that holds `clkbuf` carries the whole
  output stage with `half_en` high.
- **`vcomm`** (ss, ff): 20 fixed seeds of the specification's mismatch (σ 10 mV on every transistor
  of the bias, ring and buffer), each seed's own bias operating point, then the range end that the
  corner's row judges: the fastest band at the window's top at ss, the slowest at its bottom at ff.
- **`vco_ends`** (ss, ff at -40 and 125 °C): a two-point deck for the range ends at both ends of
  temperature (DR-20), each timed over four periods from 2.5 ns on, when vring has settled from its
  operating point.
- **`startup`** (every corner): bias, pump in hold, filter and ring from `bias_en` with `hold` high;
  the ring's frequency at the first search window (288 ns) against its final one (DR-15).
- **`loop`** (every corner, N = 20) and **`loop12`** (ss, N = 12, `--n 12`), the specification's two
  runs (DR-11), each figure naming its run. The band is found by the logic's search on the transistor
  ring, counted at the pump's real `hold` level with `hold` high (DR-19), and both runs set the pump to
  the code that the logic's table (`rtl/ocaclk7_tables.svh`) gives for N and the band found, printed
  as `icode` (DR-21). Both start in lock (DR-41): two pre-runs of the front (three reference cycles
  each, vctrl held, the divided clock an ideal one at N fref) give its locked state and, from the
  pump's charge a cycle at two phase errors, the static error at which that charge is zero
  (`spe_expected_ps`; `doc/notes/loop-start-locked.md`). **Run A, settling:** bias, pfd, cp and lpf on
  transistors, closed on the behavioural ring, buffer and divider (`benches/behav/vcodiv_b.sp`) fitted
  to the transistor ring at the corner, started from the front's locked state with the divided clock at
  that static error and the PFD's flip-flops (masters too) cleared by `.ic` (DR-14); a 100 ps
  reference step after 14 edges, then 409 ns (465 ns in all), a 20 ps largest step between pump events
  with 5/2/1 ps behind it. The static phase error is the mean over the twelve edges before the step,
  once the error has settled there (a line through them moves by at most 0.5 ps, else the bench fails;
  the drift is printed as `spe_drift_ps`, and every edge before the step is printed;
  `doc/notes/loop-run-a-static-error.md`). **Run B:** the whole transistor core: two free-running
  passes (pump off, 2 ps largest step) to bring the core's own ring to N fref. The first, from the
  operating point with the divider held, lasts 11 `clk_out` periods after its first nanosecond; the
  second starts from the first's state at its end, front included, and lasts to the divided edge that
  the first places past its 2 ns of settling. Then ten reference cycles start in lock from the second
  pass's state of the ring, buffer and divider 1 ns before that edge, and the front's state from one
  locked pre-run at that vctrl and run A's static error, started from run A's locked front, with the
  same step (`doc/notes/loop-run-b-divider-edge.md`, `doc/notes/loop-bench-cpu.md`). The band bank's off units start at their settled offsets
  from their ring nodes, found by three runs of the ring alone, 15 periods each
  (`doc/notes/loop-run-b-bank-drift.md`). `locked` needs run A to settle (±5 ps, vctrl still) and to
  take back at least 75 % of the step, run B to start within 20 ps of run A's static error, count N in
  every divided period, correct with the right sign, take back at least half of run A's correction
  over the same edges and move the integrating capacitor at least half as far (DR-17). `step_err_pct`
  compares run A's error, edge by edge, with `model/loop.py`'s response to the same step at the
  corner's measured Kv, Icp, R and C.
- **`model`** (every corner, and for the bandwidth rows also ss at −40 °C and ff at 125 °C, each at
  0.665 and 0.735 V): the ring at `hold`'s level and at every N's lock point, the pump's
  current and hold level (DC operating points), R and C from the netlist; writes the real-number
  models' parameters, runs the real logic's cold start at every N around them (Icarus), then
  `model/loop.py` at every N with the band the logic kept and the table's pump code, at the corner's
  R and C and both crossed extremes; `model/noise.py` at 5 GHz; 20 mismatch seeds from DC operating
  points for the bandwidth under mismatch. The noise budget's ISF kicks are spaced by the ring's
  settled period, and the bench fails where their phases leave a gap wider than 2π/12 (`isf_gap_rad`).
  Its flicker figures rest on BSIM-CMG's default coefficients. `make flicker` runs the bench at ss
  and tt with them ten times larger, outside CI (`doc/flicker.md`).
- **`pump`** (every corner): PFD, pump and filter on transistors in lock with ideal edges, the ring's
  Kv at the lock point: spur = 20·log10(Kv·V1/(2·fref)), V1 the ripple's fundamental.
- **`duty`** (ss): ring, output stage and the first `div23` at 5 GHz over 20 mismatch seeds; the duty
  of `clk_out` and of `clk_half` from the same runs, `div2` started as if `half_en` had long been high;
  the standard deviation of each over the seeds is printed (`duty_sigma_pct`, `half_sigma_pct`).
- **`half`** (every corner): the output stage alone, clocked at exactly 5 and 3 GHz (N = 20 and 12)
  by two antiphase sines at the ring's swing through 1 kΩ each, in place of the ring, which would need
  a band search and a solve first. The skew is read at the two 20 fF trees, from each rising edge of
  `clk_half` to the nearest rising edge of `clk_out`. The enable run raises and lowers `half_en` with
  10 ps edges, as a `ref_clk` flop gives, at the decision instant of `div2`'s first retiming flop
  `r1`. A bisection of nine short runs finds that instant for the rise and the fall together, each
  between 72 ps before and 24 ps after its `clk_local` rise (`r1q`'s level at the next rise is the
  answer), and the ninth is the enable run itself, carried 6 ns past the fall through the delayed
  clear. It reads the shortest high or low pulse of `clk_half`. The decks carry the output stage's
  `.nodeset` (`doc/notes/half-bench-decision-instant.md`). `div2` and `clk_half`'s `halfbuf` sit on a
  supply source of their own, whose current is the mean over whole `clk_half` periods (`half_ua_n20`
  over `half_en`'s high span in that run, `half_ua_n12` over the skew's read span at 3 GHz). The
  bench also runs at ss, 0.735 V, -40 °C for the rows `half_pulse_cold` and `half_skew_cold` (DR-42).
  About 0.6 to 0.9 CPU-minutes a corner.
- **`logic`** (no corners): the logic's self-checking bench around the real-number models in
  Verilator (and a cold start in Icarus), and its reset test in Icarus from an all-X start.
- **`pfd`** (ss, ff at -40 and 125 °C): the reset pulse, kept as a row from the crossings.
- **`mmd_slow`** (ff at 125 °C, 0.665 and 0.735 V): the divider from the slowest clock a band search
  gives it (DR-22). Hold's level of vctrl (an operating point), band 15 timed there with `hold` high,
  then that frequency from a 200 Ω source with 20 ps edges (`clk_out`'s driver, `halfbuf`'s last stage) into the 20 fF tree
  and the divider, the program bits stepped through N = 12..20 in one transient; three divided
  periods counted at each N. `mmd_wrong_periods` counts those that are not N clocks long or missing.
- **`vreg`** (every corner, −40 and 125 °C): the ring supply regulator (`cells/vreg.sp`, which
  the bench includes until the library lists it) with `vref` from an ideal source. Its load is copies
  of the ring's legs on `vreg`, the fixed leg's gate held at the bias's Vsg under the rail, their
  drains into `vring` held at the running level that the bench's ring runs measure (fastest and
  slowest band, `vctrl` 0.20 and 0.45 V). At each load point: the loop gain by voltage injection where
  `vreg` enters the divider, the output impedance, the rejection of `vdd` and the quiescent power, from
  one `.ac`; then start-up from `en` at the largest load (the ring as its resistance and 1 pF), and a
  falling-`vdd` sweep of the nominal cell and 20 mismatch seeds for the dropout (1 % fall) and
  σ(`vreg`). `pm_min_deg` is the least margin over the load points.
- **`flow`** (no corners): `rtl/ocaclk7_ctrl.sv` through the stock OpenROAD flow on asap7
  (`flow/config.mk`, `flow/constraints.sdc`, run by `flow/run.py` in the run's folder): synthesis with
  `read_slang`, floorplan, placement, clock tree, routing and the final report at the slow and fast
  library corners with a 5 % derate; `ref_clk` at 250 MHz, `fb_clk` at the ring's top at ff over
  N = 12 (the period that `make tables` writes from the `vco` bench), and each clock-domain crossing
  of `rtl/README.md` declared at its first
  synchroniser flop. Prints the detailed router's violations and the worst setup and hold slack over
  both corners, read from the flow's own reports.

The dead-pump case (`tests/cases/loop_dead_pump.txt`) is the loop bench with the pump disabled; its
lock test must read 0 (DR-17). Crossings of the specification's ranges, run outside CI, are in
`doc/crossings.md` (ring and bias) and `doc/crossings_blocks.md` (pfd, cp, div23, mmd, clkbuf).

## Runs outside CI

| Target | What it runs | CPU time | Results in |
|---|---|---:|---|
| `make tables` | the `vco` bench at tt, ss and ff and the `model` bench at tt, ss and ff and at each one's −40 and 125 °C with 0.665 and 0.735 V, then `model/icp_table.py`: the pump table and end stops (`rtl/ocaclk7_tables.svh`), the logic bench's tt parameters and `fb_clk`'s period in `flow/constraints.sdc`; after any change to the ring, bias or pump | about 90 min | the generated files |
| `make ring-check` | band 0 at 0.20 V timed over 60 ns at tt, ss and ff against the `vco` bench's table | about 5 min | `doc/notes/vco-ring-settling.md` |
| `make supply` | the ring's pushing at 5 GHz and the jitter per mV rms of white supply noise through the loop at tt, ss and ff (`model/supply.py`) | about 3 min | `doc/datasheet.md`, section 5 |
| `make flicker` | the `model` bench at ss and tt with the flicker coefficients ten times BSIM-CMG's defaults | about 10 min | `doc/flicker.md` |
| `make wire2` | the whole sign-off with every wire load doubled | about 110 min | `doc/wire-loads.md` |
| `make area` | the area estimate from the netlists and the logic's cells | seconds | `doc/area.md` |
| `make datasheet RUN="..."` | the datasheet's tables and plots from the sign-off run in `build/signoff/ocaclk7` | seconds | `doc/datasheet.md`, `doc/*.png` |
| `make flow` | the logic's flow alone, on one core | about 5 min | `build/sim-flow` |
| `make case-NAME CORNER=X` | a deck of `tests/cases/` after the corner's header | seconds to 10 min | the note that names the case |

The last `make tables` ran on the cells of commit 60f36c1 (2026-12-25), with its runs made side by
side on 8 cores: the ring's top 8.759 / 6.371 / 12.307 GHz at tt / ss / ff, `fb_clk` 975.0 ps, pump codes
12 to 19, and by the table's own equations a bandwidth of 4.61 to 10.59 MHz over every condition and
R and C at ±20 % (13.3 % from the nearer limit at worst).
