ocaclk7 design review table
===========================

Every fault found in the plan's reviews (DR-1 to DR-12: the review of the plan; DR-13 to DR-20:
the review of the first loop; DR-21 to DR-33: the review of the built design and of the half-rate
output and frequency hops; DR-34 to DR-46: the review of the half-rate output, the benches' start
and the regulated ring supply) and both cases of the second review of the plan, each with its
failing case, its severity, the fix (or the reason for none), the test or run that covers it and
where it stands. A state names the run that gave its figure; "open" rows stand in
``signoff/pending`` with their reasons. Severity: *high* breaks a binding row or the product's
function; *medium* spends a margin or hides a fault from the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 28 6 25 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1
     - In lock, ``fb`` edges sit within the static phase error of ``ref``; a window started and
       stopped through synchronisers reads 31..33 at random and ``lol`` fires.
     - high
     - Free-running Gray counter on ``fb_clk``, sampled on ``ref_clk``'s falling edge; counts are
       differences of samples; ``lol`` needs two bad sums in a row.
     - ``logic`` bench case: the ``fb`` edge swept through ±50 ps of ``ref``, 10 000 cycles in
       lock, no ``lol``.
     - Built, met: the logic bench's case reads 0 ``lol`` or unlock events over 10 000 cycles (``logic`` bench, 0 failures in the CI run of 954818c). The simulators have no metastability, so the case checks the sampling scheme, not a synchroniser's failure rate.
   * - DR-2
     - W = 32 resolves 3.1 %; the nearer-band choice could keep a band 7.6 % off.
     - medium
     - Four binary steps at W = 32, then both bracketing bands counted over 128 cycles, ties to
       the lower code.
     - ``model`` bench ``window_margin_mv`` (row ``fine_window``) over every N at every corner.
     - Built, met: ``fine_window`` least 44.9 mV (ss) over N and corners (``model`` bench, CI run of 954818c).
   * - DR-3
     - A gate-driven fine leg is exponential near threshold: Kv/f 0.1..1.4 /V across the window.
     - high
     - ``vctrl`` across a degenerated transconductor, mirrored into the ring's supply node.
     - ``vco`` bench: Kv/f at both window edges, least and greatest over bands.
     - Built, target open: Kv/f 0.65..1.10 /V over corners and window edges (``vco`` bench, CI run of 954818c), against 0.8 ± 15 %; the 0.20 V edge is high at tt and ff, the 0.45 V edge low at ss. The loop's rows take it through the pump table (DR-18). Three attempts (``doc/notes/vco-kvf-attempt-1.md`` to ``-3.md``): a narrow, long transconductor met the target at the ``vco`` bench (0.684..0.914 /V) but its noise took the tt jitter estimate to 5.00 ps and the ring's top at ss under mismatch with doubled wire loads to 4.89 GHz, so it was not kept. ``vco-kvf`` in ``signoff/pending``.
   * - DR-4
     - The bank's capacitors scale with ``cscale`` on top of the devices' spread: the span
       misses 3.0 GHz at ff.
     - high
     - Span at tt set from the measured ss and ff ends; steps ≤ 10 %.
     - ``vco`` bench rows ``range_low``, ``range_high``, ``band_overlap`` at every corner.
     - Built, met: range 1.170..5.883 / 1.636..7.824 / 2.466..10.677 GHz at ss / tt / ff, least overlap 55.8 % (ss), largest step 9.88 % (ss) (``vco`` bench, CI run of 954818c).
   * - DR-5
     - The reference stops: the logic, clocked by ``ref_clk``, freezes with ``lock`` high.
     - high
     - A ``ref_clk``/2 toggle watched on ``fb_clk``; 8 ``fb`` cycles without it clear ``lock``
       and set ``lol``; a search whose ``fb`` side never answers ends in ``cal_fail``.
     - ``logic`` bench cases "reference stops in lock" and "divided clock absent during the
       search".
     - Built, met: the reference stopping in lock clears ``lock`` and sets ``lol`` 50 ns after the stop; a search with no divided clock ends in ``cal_fail`` (``logic`` bench, 0 failures in the CI run of 954818c).
   * - DR-6
     - Calibrated cold, the die heats; the ring slows at a fixed code and ``vctrl`` walks out of
       its window.
     - medium
     - A temperature share in the bias so that f at a fixed code moves ≤ 1.5 % over 20 °C
       (DR-20).
     - ``model`` bench ``drift_margin_mv`` (stretch row ``fine_window_drift``).
     - Built, met (stretch): ``fine_window_drift`` least 54.3 mV (ss) (``model`` bench, CI run of 954818c); the bias's temperature share (DR-20) holds the ring within +1.46 % over any 20 °C in the runs of ``doc/crossings.md``.
   * - DR-7
     - One 32-cycle count at an end stop raises ``cal_fail`` for a reachable N; an unreachable N
       reruns the search for ever.
     - high
     - End stops judged on the 128-cycle count against the measured reach; ``cal_fail`` sticky,
       code parked, ``lock`` low, auto relock stopped.
     - ``logic`` bench cases: N beyond reach at both ends (flags steady 20 µs), reachable N just
       inside each end.
     - Built, met: N beyond reach at both ends raises ``cal_fail`` with the flags steady for 20 µs; N just inside each end locks (``logic`` bench, the band table scaled by the bench, 0 failures in the CI run of 954818c).
   * - DR-8
     - The fixed leg carries most of the ring current from the bias mirror, unfiltered: its noise
       alone breaks 5 ps.
     - high
     - RC on the ring's bias gate, pole ≤ 300 kHz, bypassed while ``hold`` is high; a bias line in
       the jitter budget.
     - ``model`` bench: the bias line of the jitter budget.
     - Built: the RC on the ring's bias gate (1.5 MΩ·rscale, 3 pF·cscale), its bypass while ``hold`` is high (DR-15), and the bias line of the jitter budget: 0.19 ps at tt (``model`` bench, CI run of 954818c). The budget found a further source the plan did not list: the filter's own resistor Rpb through the fixed leg (``doc/notes/noise-bias-filter-resistor.md``), 4.22 ps at tt and 7.90 ps at ff with 1 pF; a larger RC and a larger Cpb alone (``doc/notes/noise-rpb-cpb-attempt-1.md``, ``doc/notes/noise-cpb-attempt-2.md``) each slowed the ring's start at ss past DR-15's bound, until the pump's hold amplifier took its bias off ``pbias`` (``doc/notes/noise-cpb-hold-bias-attempt-3.md``); with Cpb 3 pF (``doc/notes/noise-cpb-3p-ff-attempt-3.md``) the line is 1.45 ps at tt and 2.75 ps at ff (CI run of 954818c).
   * - DR-9
     - The first divider and its wire on one ring phase skew the phases by several ps.
     - medium
     - The divider is clocked from ``clk_out`` after ``clkbuf``; the duty bench includes the
       first ``div23``.
     - ``duty`` bench with the divider load; ``vco`` bench ``div_headroom_pct``.
     - Built, met: the divider is clocked from ``clk_out``; ``duty`` with the first ``div23`` under mismatch 48.71..51.73 % at ss (``duty`` bench); ``divider_headroom`` (stretch) least 72.3 % (ss) (``vco`` bench; both CI run of 954818c).
   * - DR-10
     - An Icp(N) table set at tt cannot restore the bandwidth at ss with crossed R and C.
     - high
     - 6-bit pump DAC (0..63 µA); the table takes N and the found band.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` over N and the
       crossed R/C extremes at every corner.
     - Built, met: the 6-bit DAC and the logic's table of N and band (``rtl/ocaclk7_tables.svh``, generated by ``model/icp_table.py``, ``make tables``); bandwidth 4.70..10.40 MHz, phase margin ≥ 63.2° over N, corners and their temperature and supply ends (``model`` bench, CI run of a4eaa7a and ``signoff sim`` at tt's ends on the same table).
   * - DR-11
     - The whole transistor loop takes 25 min to 2 h a corner.
     - medium
     - Over 30 minutes a corner, the specification's two runs (settling with behavioural ring and
       dividers fitted at the corner; ten reference cycles on transistors alone).
     - ``loop`` bench run time per corner (README).
     - Built: the ``loop`` bench's two runs, each figure naming its run: 9.7..15.8 minutes a corner in the CI run of 954818c (README, run times). The whole transistor loop as one run (``make loop-full``) was not run.
   * - DR-12
     - FinFET flicker in the starving legs and bias mirror gives a 1/f³ corner of 6..12 MHz.
     - high
     - Budget the ring through its ISF with flicker from ``.noise``; starving and mirror devices
       at twice the minimum length; the bias RC of DR-8.
     - ``model`` bench: the 1/f³ corner and each source of the jitter budget.
     - Built: the jitter budget from the ring's ISF (24 kicks in one transient) and ``.noise`` at 8 points of the cycle: 3.46 ps at ss (met), 3.65 ps at tt (stretch 4 ps, met), 4.30 ps at ff (no row), the ring's own line 3.17 ps at tt (``model`` bench, CI run of 954818c); 1/f³ corner 0.21..0.31 MHz in the noise budget run by hand (``build/noise/fresh-*``).
   * - DR-13
     - The sign-off took 262 CPU-minutes with three of its eight benches; it cannot land on a
       2-core machine.
     - high
     - The whole ``.ci/run`` within 75 % of that CPU time on the same machine: fast ring runs,
       shorter settling run, one free-running pass, mismatch on DC operating points, short
       faults.
     - The README's run-time table, both runs measured in one sitting.
     - Open, missed: the clean-clone CI run of 70f3568 took 142.6 CPU-minutes against 148.2 for
       677cc0c's sign-off beside it on 2 pinned cores each (96.2 %; 2539cfc beside both 77.2 %);
       1470c75 had taken 129.9 against 130.6 (99.5 %), after DR-40 to DR-45 added 25.6; def5331 had taken 127.3 against 156.4 on 4 cores (81.4 %), b3849aa (the half-rate output,
       ``mmd_slow``, five faults) had taken 166.8 against 175.5 (95.0 %), 954818c, before the
       half-rate output, 100.1 against 152.5 (65.6 %). Eleven attempts in
       ``doc/notes/cpu-half-rate-output.md``; ``signoff/pending``, ``dr13-cpu``.
   * - DR-14
     - Run B starts in an arbitrary PFD state at ss and ff; ``lock`` fails there.
     - high
     - An ``.ic`` that resets the PFD's flip-flops at the start of runs A and B.
     - Row ``lock`` at every corner.
     - Built, met: both runs start with all eight PFD flip-flop nodes cleared (masters too: at ss an armed master set its slave as the ``.ic`` let go); ``lock`` = 1 at tt, ss and ff (``loop`` bench, CI run of 954818c).
   * - DR-15
     - The band search counts a ring whose fixed leg is still starting behind its 1.5 µs filter.
     - high
     - A ``hold`` port on ``vco`` whose switch bypasses the filter's resistor while ``hold`` is
       high; the logic holds ``hold`` high from reset until the search ends.
     - A short transistor start-up run at every corner: the ring within 0.5 % of its final
       frequency by the first search window; the real-number ring carries filter and bypass.
     - Built, met: ``ring_start`` 0.10 / 0.14 / 0.03 % at tt / ss / ff (``startup`` bench, CI run of 954818c); the pump's hold amplifier takes its bias from a diode fed from ``nbias``, which carries no filter, so the bias filter's Cpb (3 pF) does not delay vctrl's start (``doc/notes/noise-cpb-hold-bias-attempt-3.md``); the real-number ring carries the filter and the bypass (``rnm/vco.sv``).
   * - DR-16
     - Mismatch spreads Icp over 10.6..36.4 µA and lifts the slowest band at ff to 3.75 GHz: the
       loop gain runs 0.45..2.07 of its plan.
     - high
     - Banks of separate instances in the pump's DAC and the ring's mirrors, degenerated only
       where V_DS ≥ 4·VT at ss; a wider bank ratio.
     - ``vcomm`` rows; the project's rows ``bandwidth_mm_low``/``bandwidth_mm_high``.
     - Built, met: the pump's DAC and hold amplifier, the ring's mirrors and the bias's pbias diode of separate instances; Icp at code 22 under mismatch 15.6..20.2 / 18.6..25.7 / 23.0..33.5 µA at ss / tt / ff (was 10.6..36.4 µA at tt; ``benches/pump.py`` by hand, 20 seeds, before the hold amplifier's bias moved, which the DAC does not use); ``bandwidth_mm_low`` 4.49 MHz (ff), ``bandwidth_mm_high`` 11.19 MHz (ss), ``range_low_mismatch`` 2.593 GHz (ff) (``model`` and ``vcomm`` benches, CI run of 954818c).
   * - DR-17
     - The lock test passes a loop whose pump does nothing.
     - high
     - Run A's correction ≥ 75 % of the step; run B's correction ≥ half of run A's over the same
       cycles and the integrating capacitor moving at least half as far; both runs start with the
       PFD reset; run A ≥ 450 ns.
     - ``loop`` bench figures; the dead-pump case in ``tests/cases/`` with its recorded result.
     - Built, met: run A's correction ≥ 75 % of the step, run B's correction and capacitor move ≥ half of run A's, both runs from a cleared PFD, run A 450 ns: ``lock`` = 1 at every corner (``loop`` bench, CI run of 954818c); the dead-pump deck in ``tests/cases/`` reads ``locked = 0`` (recorded with it).
   * - DR-18
     - A pump current that scales as N breaks the bandwidth at low N.
     - high
     - The table follows the ring's Kv/f at each N's lock point in the found band, never Icp ∝ N.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high`` at every N and corner.
     - Built, met: the table follows Kv/f at each N's lock point in each band, each entry centred over the loop gains a code unit of every corner and temperature and supply end that keeps it (``doc/notes/model-bandwidth-cold.md``); bandwidth 4.70..10.40 MHz over N, those conditions and the crossed R and C extremes, under mismatch at the sign-off corners 5.36..8.95 MHz (``model`` bench, CI run of a4eaa7a); 12.05 MHz at ss, −40 °C, 0.735 V, no row (``signoff/pending``, ``bandwidth-mm-cold``).
   * - DR-19
     - The search counted at 0.325 V while ``hold`` parks ``vctrl`` at 0.4643·vdd, and ``hold``'s
       level has a σ of about 20 mV under mismatch: the window at ss is thin.
     - medium
     - The search counts at ``hold``'s real level, in the benches and the model; A3 of averaged
       banks; 3σ of the hold level's offset carried in ``fine_window``.
     - ``model`` bench ``fine_window`` and ``fine_window_drift``; the window margin per corner.
     - Built: the search counts at the pump's real ``hold`` level with ``hold`` high (0.3066 / 0.3217 / 0.3378 V at ss / tt / ff), in the benches and the model; A3 of averaged banks (σ 4.8..5.1 mV); ``fine_window`` less 3σ: least 44.9 mV at ss after 3σ of the hold level (``model`` bench, CI run of 954818c). The ring runs about 0.9 % faster in lock than in the search (``pbf`` 1.4 mV under ``pbias`` from leakage across Rpb, with ``hold`` low): not yet in the window budget.
   * - DR-20
     - The ring speeds up with temperature: at ff, 0.735 V, 125 °C N = 12 is out of reach; the
       sign-off corners pair the mild ends.
     - high
     - A CTAT share beside the bias's PTAT core so that f at a fixed code moves ≤ ±1.5 % over any
       20 °C, the flat level and the bank's span chosen together.
     - The range at both temperature ends at ss and ff, rows of the project's configuration on a
       short two-point deck.
     - Built, met: a CTAT share (Vgs/Rc of a weakly inverted bank) beside the PTAT core; f at a fixed code moves at most +1.46 % over any 20 °C (``doc/crossings.md``); ``range_low_temp`` 2.639 GHz (ff, 125 °C), ``range_high_temp`` 5.883 GHz (ss, −40 °C) (``vco_ends`` bench, CI run of 954818c).
   * - DR-21
     - The loop bench ran the pump at code 22 at every corner, where the logic's table gives 18 for
       band 4 at tt, N = 20; run B drifted 6.8 to 1.2 ps before its step at ss, and the static
       phase error was read on a tail still falling.
     - medium
     - The bench takes the table's code for the band its own search finds and prints it; the bank's
       off units start at their settled offsets; run A steps after edge 30 and reads the static
       error over the 12 settled edges before the step, failing if it moves by more than 0.5 ps.
     - ``loop`` bench ``icode`` against the table (``tests/test_measure.py``); the loop rows.
     - Built, met: ``icode`` 18 / 26 / 12 at tt / ss / ff (bands 4 / 1 / 8), static phase error
       2.01 / 3.74 / 1.05 ps, moving 0.05 / 0.04 / −0.35 ps over its edges, run B's drift before the
       step −0.78 / 3.01 / 5.53 ps (``loop`` bench, CI run of def5331, the core's runs at chgtol
       1e-17; 0.96 / 2.26 / −1.17 ps at 1e-18 in the CI run of b3849aa). At ff the error still falls
       about 0.03 ps an edge before the step.
   * - DR-22
     - A lone ``div23`` at ff, 0.735 V, 125 °C clocked at 250 MHz loses its dynamic node and
       divides by 2, not 3; a slow band in the search stretches the high phases.
     - high
     - Keepers on ``y1`` and ``ym`` and a weak feedback inverter on ``q1`` (one fin, l = 80 nm);
       a short bench that counts N = 12..20 from band 15's frequency at ``hold``'s level.
     - Row ``mmd_slow_count`` at ff, 125 °C, 0.665 and 0.735 V (``mmd_slow`` bench).
     - Built, met: without the keepers N = 15 read as 11 at 0.665 V (``doc/notes/div-keepers-ff-hot.md``);
       with them 0 wrong periods at both supplies (``mmd_slow`` bench, CI run of b3849aa); the
       divider's headroom figures unchanged at ss and ff.
   * - DR-23
     - The band override loaded the band only in park and search, so clearing it in lock jumped
       the band under a closed loop.
     - medium
     - The override loads the band in every state; the band stays when the override ends.
     - ``logic`` bench case ``bandlock`` (set and cleared in lock at N = 16).
     - Built, met: band 6 kept after the override is cleared, no event (``logic`` bench, 0 failures,
       CI run of b3849aa; ``doc/notes/logic-band-override-stays.md``).
   * - DR-24
     - The flow timed ``fb_clk`` at 10.121 GHz over 12 while the ring tops at 12.414 GHz at ff;
       the end stops came from tt alone.
     - medium
     - ``make tables`` runs the ``vco`` bench at tt, ss and ff; ``model/icp_table.py`` writes the
       end stops (most lenient over the corners) and ``fb_clk``'s period between marker lines of
       ``flow/constraints.sdc``.
     - The ``flow`` rows at the generated period; the generator's tests (``tests/test_model.py``).
     - Built, met: period 966.6 ps (12 / 12.414 GHz); setup slack 0.3195 ns, hold 0.0236 ns, no
       routing violation (``flow`` bench, CI run of b3849aa, one core); end stops
       114 and 150, as before. Note that an N just past the reach at a corner is not flagged but
       fails to lock and reruns the search (up to 1.1 % past the fast reach at ff).
   * - DR-25
     - The kit's cards set no flicker coefficients; the flicker share rests on BSIM-CMG's defaults.
     - medium
     - The budget and the datasheet say so; ``make flicker`` runs the model bench on a copy of the
       card with NOIA, NOIB and NOIC ten times the defaults.
     - ``make flicker`` at ss and tt, outside CI (``doc/flicker.md``).
     - Run, recorded: jitter 3.66 ps at ss, 3.99 ps at tt, 1/f³ corner 1.18 and 1.40 MHz (on the
       noise branch's 9819383, before the half-rate output).
   * - DR-26
     - No supply figure that a die's noise can be judged by; the ring pushes 39..57 %/V.
     - medium
     - The datasheet gives the pushing at 5 GHz and the jitter per mV rms of white supply noise
       (100 kHz..100 MHz) through the loop's own high-pass, from ``model/supply.py``.
     - ``make supply``, outside CI.
     - Run, recorded: 61.3 / 91.4 / 42.3 %/V and 5.63 / 8.23 / 4.30 ps rms per mV rms at
       tt / ss / ff (datasheet, section 5), so the supply may carry about 0.44 mV rms at ss
       before it alone spends the jitter limit.
   * - DR-27
     - Project files cited issue numbers.
     - low
     - Reworded; the project's terms are its plan, review and specification.
     - ``git grep`` for an issue number finds none.
     - Built, met.
   * - DR-28
     - A hop cannot lock within 1.0 µs at ss from the search's residual alone.
     - high
     - Pre-steer C1 by a timed pump pulse from the stored residual.
     - ``model`` bench ``hop_lock_us``.
     - Open: frequency hops are not built (``signoff/pending``).
   * - DR-29
     - A short park does not move C1, which sits behind R.
     - high
     - Bypass R while ``hold`` is high, or park for 4·R·C1; R, C1 and A3's limit in the model.
     - The hop row; the cold-start rows signed again.
     - Open: frequency hops are not built.
   * - DR-30
     - A failed hop that waits 512 cycles before its search locks after the cold-start limit.
     - high
     - Judge a hop on its first 128-cycle block and the phase account; fall back at once.
     - A ``model`` bench case at ss with a stored band two codes off.
     - Open: frequency hops are not built.
   * - DR-31
     - A ``half`` bench with seeds of its own and a fault on it would overrun the CPU budget.
     - high
     - Every row measured once with the half-rate output in place and on; ``clk_half``'s duty
       from the ``duty`` bench's seeds; one short ``half`` run a corner, its fault aimed there.
       The ring's frequency runs on an ideal supply (``vco``, ``vcomm``, the searches, the
       ``model`` bench's ring points and ISF) load ``clkbuf`` with the stage's clock pins as one
       capacitor (1.1 fF), because nothing past ``clkbuf``'s receivers reaches the ring there and
       the whole stage tripled each such run (the ring moved by under 1e-5 with it); every other
       deck with ``clkbuf`` carries the whole stage, ``half_en`` high.
     - The clean-clone CI's CPU time against DR-13 (README, run times).
     - Built as described; the budget is missed (DR-13's row, ``doc/notes/cpu-half-rate-output.md``).
   * - DR-32
     - Stored bands could come from the band override; hops contradict auto relock and the Icp
       override.
     - medium
     - Entries only from a search's kept band; the override uses register 3; the Icp override
       wins; with auto relock off a failed hop sets ``lol``.
     - A logic bench case for each.
     - Open: frequency hops are not built.
   * - DR-33
     - The ISF's kicks, spaced for 5 GHz, covered 0.33..2.07 rad of a ring at 4.948 GHz; the
       flicker term read about 2× high.
     - medium
     - The ISF transient starts inside the cycle; a 2 ns free run gives the settled period, the
       kicks are spaced by it, and the bench fails where the widest gap between kick phases
       exceeds 2π/12; the coverage is printed.
     - ``model`` bench ``isf_gap_rad``, ``isf_span_rad``; ``tests/test_noise.py`` on a made-up ring.
     - Built, met: widest gap 0.352 / 0.369 / 0.341 rad, span 5.93 / 5.91 / 5.94 rad at
       tt / ss / ff; jitter 3.60 / 3.32 ps at tt / ss (4.38 at ff, which no row binds), the
       ring's flicker part 0.57 / 0.51 ps, 1/f³ corner 0.169 / 0.135 MHz (``model`` bench, CI run
       of b3849aa).
   * - DR-34
     - The ring pushes 2.82 GHz/V at the ss lock point (56 %/V); 1 mV rms of white supply noise
       costs about 5 ps rms, the whole jitter budget.
     - high
     - The ring's fixed leg and fine mirror on a regulated rail ``vreg``.
     - ``supply`` bench rows ``supply_jitter`` and ``supply_push`` at every corner; the closed-loop
       tone run outside CI.
     - Open: the regulated supply is not built (``signoff/pending``).
   * - DR-35
     - The regulator's dropout comes out of legs that hold 0.12..0.155 V at the fastest band,
       0.45 V, ss, 0.665 V.
     - high
     - Dropout + 3σ(``vreg``) + 4·VT under ``vdd`` − ``vring`` at that point and both temperature
       ends; fins before a lower threshold flavour.
     - The headroom row on the ``vcomm`` seeds.
     - Open, studied: today's ring holds 203 / 180 mV (``vdd`` − ``vring``) at ss, 0.665 V, 125 /
       −40 °C, 9.2 mV short of a 60 mV dropout, 15 mV of 3σ and 4·VT at 125 °C; the ring stage's
       fins doubled with the bank and fixed capacitors moved and ``Rdeg`` 8k leave 61.8 / 78.5 mV
       (``doc/notes/ring-headroom-study.md``, ``benches/headroom.py``, on an ideal rail). Not yet
       in ``cells/vco.sp``: its ``vcomm``, ``duty``, ``half``, ``loop`` and noise runs are not made.
   * - DR-36
     - An unfiltered ``vref`` caps the rejection at 20 dB and carries the bias's noise to the ring.
     - high
     - ``vref`` filtered to ``vss`` with its pole ≤ 300 kHz, bypassed while ``hold`` is high; its
       noise and the amplifier's in the budget.
     - The ``supply`` bench with the real bias; the budget's lines from ``.noise``.
     - Open, studied: a ``vref`` branch of 6 PTAT and 7 CTAT units into 138 kΩ, filtered by 400 kΩ
       and 3 pF (pole 92..207 kHz) with a ``hold`` bypass, moves +1.38 / +4.57 / +0.59 mV for 10 mV of
       ``vdd`` at tt / ss / ff against 0.1, because the bias core's own current moves 0.11..0.71 %;
       with ``hold`` high it still reaches only 169..267 mV by the first search window
       (``doc/notes/vref-study.md``). Not in ``cells/bias.sp``.
   * - DR-37
     - A PTAT ``vref`` moves the ring 3.4 % over 20 °C after the search.
     - high
     - ``vref`` from the bias's PTAT and CTAT shares summed flat; ``vreg`` within 7 mV over 20 °C.
     - The ``model`` bench's drift rows and the temperature-end range rows with ``vreg`` on
       transistors.
     - Open, studied: the same branch moves at most 2.43 / 3.97 / 2.23 mV over 20 °C at tt / ss /
       ff, inside the 5.2 mV that 7 mV of ``vreg`` allows (``doc/notes/vref-study.md``).
   * - DR-38
     - A single-pair error amplifier gives σ ≈ 14 mV on ``vreg``, which the headroom sum misses.
     - high
     - The pair, its loads and ``vref``'s element as banks of separate instances (σ near 5 mV).
     - Dropout, leg voltage and PSR on the 20 ``vcomm`` seeds at ss from DC points.
     - Built in the regulator (``cells/vreg.sp``: 32 one-fin pair units and 16 load units a
       side): σ(``vreg``) 4.5..5.4 mV over 20 seeds and 3.96 / 4.35 mV over 100 at ss, 125 °C and
       ff, −40 °C (``vreg`` bench and by hand, ``doc/notes/vreg-first-cut.md``); the ``vcomm``
       seeds' headroom row is not built.
   * - DR-39
     - A static ``supply`` bench counts the regulator's rejection twice and sees no delay pushing.
     - medium
     - A 10 mV supply step with ``vctrl`` held, the frequency read period by period and
       ``clk_out``'s edge shift, each folded through its own path; ``vreg``'s output impedance in
       ``loop.py``'s ring.
     - The ``supply`` bench; the closed-loop tone run at review.
     - Open: the ``vreg`` bench gives the output impedance at 5 MHz (1.6..14.9 Ω, at most 1.7 %
       of Kv through the fine leg's current) on copies of today's legs; the ``supply`` bench and
       ``loop.py``'s ring with it are not built.
   * - DR-40
     - The ring's frequency runs time it inside its start transient (``vring`` 7..35 mV high); the
       table reads band 0 at 0.20 V +2.9 % fast at ss, the supply pushing 1.6× high.
     - high
     - Every ring run starts ``vring``, the ring's nodes and the bank's off units at the running
       level that the bench's own runs measured; a point whose four periods spread by more than
       0.08 % is run again from its measured level, the third time with 2.5 ns let go, then fails
       the bench; ``vco_ends`` times from 2.5 ns; the tables made again (``make tables``).
     - ``tests/test_measure.py`` (a deck whose ``vring`` starts off its level, a ring that never
       settles); ``make ring-check``, band 0 at 0.20 V timed for 60 ns against the table.
     - Built, met: the table within −0.006 / −0.190 / +0.037 % of the 60 ns run at tt / ss / ff
       (``make ring-check`` on the tables of ba20b3e); ``vco``, ``vcomm``, ``vco_ends``, ``model``,
       ``pump``, ``startup``, ``logic`` and ``flow`` at their corners by ``signoff sim`` on branch
       settle, every row met; ``make supply`` on the settled ring gives 1.99 / 2.58 / 1.58 GHz/V at
       tt / ss / ff (``doc/datasheet.md``, section 5).
   * - DR-41
     - The loop bench's runs do not start at equilibrium: run A at ss fails its settling check on
       the settled tables, run B's error climbs 3.5 → 11.4 ps at ss.
     - high
     - Both runs start the front from two short locked pre-runs (``.ic``), run A's divided clock
       at the static error they predict, its step after 14 edges. The drift itself came from the
       behavioural ring's cubic, whose ``^`` dropped the sign below the window's middle (0.07 %
       slow at band 0, 0.26 V, ss); it is written as products
       (``doc/notes/loop-run-a-ring-cubic-sign.md``, ``doc/notes/loop-start-locked.md``).
     - Run A and run B at every corner with the settled tables and with doubled wire loads.
     - Built, met: static error 2.008 / 2.860 / 0.031 ps at tt / ss / ff, drift at most 0.018 ps over
       the 12 edges, run B started within 6.1 ps; with every wire load doubled locked at tt and ff
       (2.413 and 1.027 ps) (``loop`` bench by ``signoff sim``, branch loopeq). Run B's second free
       pass now starts from the first's state; in the clean-clone CI run of 70f3568 run B started
       within 0.44 / 1.33 / 0.60 ps of run A's static error at tt / ss / ff and 0.89 ps at N = 12
       (``doc/notes/loop-bench-cpu.md``).
   * - DR-42
     - The ``half`` bench fails its operating point at ss, 0.735 V, −40 °C and never enters the
       retiming flop's window.
     - medium
     - The stage's ``.nodeset``; ``half_en``'s 10 ps edges placed at ``r1``'s decision instant by a
       nine-run bisection at the corner, rise and fall together; the enable run carried 6 ns past
       the fall, through the delayed clear.
     - The ``half`` bench at ss, 0.735 V, −40 °C, kept as a crossing row.
     - Built, met: shortest pulse 99.62 / 99.91 / 99.51 %, skew 0.62 / 0.59 / 0.64 ps at tt / ss /
       ff, and 99.45 %, 0.52 ps at ss, 0.735 V, −40 °C (rows ``half_pulse_cold``, ``half_skew_cold``;
       ``half`` bench by ``signoff sim`` on a4c61a6, ``doc/notes/half-bench-decision-instant.md``).
   * - DR-43
     - ``clk_out``'s falling edge is ratioed in ``clkdly``: duty σ 1.03..1.18 % at ss, 3σ
       47.0..54.1 %.
     - medium
     - ``clkdly``'s ``tb`` pulled up through lvt devices that nothing opposes (the keeper's nmos
       leg held off), the rising path still ``div2``'s; the ``duty`` bench prints σ.
     - The ``duty`` bench (σ printed) and a case deck with the edge's device shifted 30 mV.
     - Built; the spread barely moved: σ of ``clk_out``'s duty 0.99 % over 60 seeds at ss (1.07 %
       before; 1.13 % over the bench's 20 seeds in the CI run of 70f3568), 3σ 47.26..53.23 %, so the plan's ±3 % is still missed (``signoff/pending``,
       ``clkout-duty-3sigma``); the rest of the spread is ``clkbuf``'s and ``halfbuf``'s offsets. The
       case deck ``clkdly_fall_vt`` moves the duty +0.51 / −0.45 % at ss (+0.91 / −0.74 before); skew
       0.69 / 0.63 / 0.69 ps (``doc/notes/clkdly-ratioed-fall.md``).
   * - DR-44
     - The sign-off's CPU compares only on equal pinned cores; on 2 cores 2539cfc took 94.7
       CPU-minutes against 118.4 for 677cc0c (80.0 %).
     - medium
     - New minutes from the loop bench's start (DR-41), not from tolerances.
     - Both on 2 pinned cores at each review (README, run times).
     - Open, missed after three recorded attempts (``signoff/pending``, ``dr44-loop-cpu``): on 2
       pinned cores each, side by side, 70f3568 took 142.6 CPU-minutes and 1:14:34, 2539cfc 114.4
       and 1:00:10, 677cc0c 148.2 and 1:23:31 (96.2 %; README, run times). The loop bench took
       12.1 / 9.8 / 14.3 minutes at tt / ss / ff against 2539cfc's 12.5 / 10.3 / 15.0 beside it
       (3 to 5 % less). Runs A and B, whose lengths DR-17 and the specification fix, are 68 to 71 % of
       the bench, so 30 % is out of reach by starts and lengths (``doc/notes/loop-bench-cpu.md``).
   * - DR-45
     - The loop bench works only near N = 20: at N = 12 and 15 at ss run B's first free pass is
       too short and the bench stops.
     - high
     - N a bench argument (``--n 12..20``), the free passes and the bank's drift runs scaled by the
       ring's period; the ``loop12`` bench at ss.
     - Project rows ``lock_n12`` and ``static_phase_error_n12`` at ss beside N = 20 at every corner.
     - Built, met: at N = 12, ss, band 6 at 0.3053 V, locked and counting 12, static error
       3.247 ps, step agreement 0.73 % (``loop12`` bench by ``signoff sim``, branch loopeq).
   * - DR-46
     - The supply-noise integral folds through the continuous loop with a half-period delay
       (|1/(1 + G)| 1.224 at 20 MHz at ss against the sampled loop's 1.140).
     - medium
     - The sampled loop's transfers in ``model/loop.py`` from the step agreement's matrices; the
       supply integral and every line of the noise budget fold through them.
     - ``tests/test_loop.py`` compares the two transfers far below the reference frequency.
     - Built, met: 1.139 at 20 MHz at ss against 1.222 for the continuous loop, within 2 % at
       100 kHz..1 MHz; the 10 mV, 20 MHz tone at the settled ss pushing gives 51.1 ps against the
       core's 50.8 (``doc/notes/loop-sampled-transfer.md``); jitter per mV rms 3.74 / 4.66 / 3.05 ps at
       tt / ss / ff (``make supply`` on a4eaa7a, ``doc/datasheet.md``, section 5).
   * - Cold crossing
     - At ss, −40 °C the table's ss codes give 14.8 MHz.
     - high
     - Entries centred over every corner's temperature and supply ends.
     - Rows ``bandwidth_high_cold``, ``bandwidth_low_hot``.
     - Built, met: 10.40 and 4.80 MHz (CI run of a4eaa7a).
   * - Second review, case 1
     - Lock stays high with the clock up to 1.5 % off: window sums restart at zero.
     - high
     - A running phase account from lock; ``lol`` when it moves by more than 2.
     - ``logic`` bench case: a steady 1 % frequency error in lock raises ``lol``.
     - Built, met: a ring pinned 1 % slow and 1 % fast in lock raises ``lol`` after 1.016 µs (``logic`` bench, 0 failures in the CI run of 954818c); the logic fault ``logic_phase_account_one_sided`` removes half of the rule and is caught (same run).
   * - Second review, case 2
     - Bias mismatch can take 5 GHz out of reach.
     - high
     - The bias of averaging banks; the ring's mirrors of separate instances (DR-16).
     - ``vcomm`` rows ``range_high_mismatch`` (ss) and ``range_low_mismatch`` (ff).
     - Built, met: ``range_high_mismatch`` 5.623 GHz (ss), ``range_low_mismatch`` 2.593 GHz (ff) (``vcomm`` bench, CI run of 954818c).
