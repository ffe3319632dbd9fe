"""The `duty` bench: the ring, the output stage and the first div23 at 5 GHz under the specification's
mismatch at the slow corner (rows duty_low, duty_high, half_duty_low, half_duty_high).

The lock point (band, vctrl for 5 GHz) is found once at the corner on the matched netlist. Each of 20
fixed seeds then gets its own bias operating point (ring.bias_point with the seed's cells) and one
short transient: the ring started inside its cycle, the output stage (benches/outstage.py) into both
20 fF trees and the first div23 clocked from clk_out as in DR-9, a few periods, each period's duty of
clk_out and of clk_half read at vdd/2. div2 starts as if half_en had long been high, and the
clk_half pulses that begin within SKIP periods are let go with the ring's start. Each clock's worst
period over the seeds is printed, and the standard deviation of the seeds' mean duties.

clkbuf's receivers are AC-coupled and self-biased (Rf Cc about 2.4 ns, twelve periods at 5 GHz,
doc/notes/clkbuf-bench-settling.md), so a start from the operating point would read a drifting duty.
The coupling capacitors therefore start charged as a settled run has them: a long matched run gives
each receiver gate's settled offset from its own trip level at the start's ring phase (outp - outn
rising through its start value), and each seed's gates start at that seed's trip levels (from its
bias operating point) plus that offset.
"""

import re

import numpy as np

import outstage
import ring
from spice import F_TARGET, SETTLE_OPTIONS, Failed, code_bits, finer, emit, inner_nodes, rises, subcircuits, wrdata
import pump

SEEDS = 20
LONG_PERIODS = 48   # the matched run that settles clkbuf's coupling (doc/notes/clkbuf-bench-settling.md); 32 left the
                    # short start 0.29 % off with the doubled wire loads (doc/wire-loads.md)
SKIP = 2            # periods let go in a seed's run
READ = 3            # periods of clk_out read in a seed's run (the divider's load alternates)
TAIL = 3            # periods more, so that two whole periods of clk_half follow SKIP
STEP = 4e-12        # largest step: 50 a period at 5 GHz (the truncation-error control cuts it at edges)
# gear: trapezoidal runs of the divider aborted (doc/notes/div-trap-abort.md); a charge tolerance of
# 1e-16 C halves the run against 1e-18 and moved the duty by 0.03 % (tt); a run that stops short is
# made again at 1e-18
DUTY_OPTIONS = (".options method=gear chgtol=1e-16", SETTLE_OPTIONS)

DECK = """
vsup vdd 0 {{vdd}}
* nbias and vref held at the seed's bias operating point (ring.bias_point)
vnb nbias 0 {bias.nbias:.6f}
vref vref 0 {bias.vref:.6f}
xreg vdd vref vreg vdd 0 vreg
vvc vctrl 0 {vctrl:.6f}
{bands}
xvco vctrl b0 b1 b2 b3 0 nbias vreg outp outn vdd 0 vco
Cwp outp 0 {{0.5f*wlscale*cscale}}
Cwn outn 0 {{0.5f*wlscale*cscale}}
* the output stage, div2 started toggling with half_en high (benches/outstage.py)
{stage}
{enable}
{running}
* the first div23 of the divider, clocked from clk_out (DR-9), dividing by 2, loaded by the second
xdiv clk vdd 0 mo co vdd 0 div23
Cwco co 0 {{0.5f*wlscale*cscale}}
xnext co vdd 0 mo2 co2 vdd 0 div23
{start}
{receivers}
{hold}
.options rshunt=1e9
{options}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata {name}.txt v(clk) v(outp) v(outn) v(xbuf.ga) v(xbuf.gb) v(clk_half)
.endc
"""


def duties(t, v, level, start=None):
    """Duty (%) of each whole period of v from its first rise through `level` after `start`: the time
    above the level over the period, from rise to rise. Failed with fewer than two whole periods."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise Failed("duties: a record of increasing times and finite values is needed")
    up = rises(t, v, level)
    down = rises(t, -v, -level)
    if start is not None:
        up, down = up[up >= start], down[down >= start]
    found = []
    for a, b in zip(up[:-1], up[1:]):
        fall = down[(down > a) & (down < b)]
        if len(fall) != 1:
            raise Failed(f"duties: the period from {a:.4e} s has {len(fall)} falls through the level")
        found.append(100.0 * (fall[0] - a) / (b - a))
    if len(found) < 2:
        raise Failed("duties: fewer than two whole periods")
    return np.array(found)


def at_phase(t, difference, level, value):
    """value at each instant `difference` rises through `level`, by linear interpolation. Failed on a
    record that is not one of increasing times and finite values, or with fewer than two instants."""
    t, difference, value = (np.asarray(x, dtype=float) for x in (t, difference, value))
    if (t.ndim != 1 or t.shape != difference.shape or t.shape != value.shape or len(t) < 4
            or not np.all(np.isfinite(difference)) or not np.all(np.isfinite(value)) or np.any(np.diff(t) <= 0)):
        raise Failed("at_phase: a record of increasing times and finite values is needed")
    instants = rises(t, difference, level)
    if len(instants) < 2:
        raise Failed(f"at_phase: the difference rises through {level:.4g} fewer than twice")
    return np.interp(instants, t, value)


def extremes(per_seed):
    """(least, its seed, greatest, its seed) over {seed: array of duties}; seeds as given."""
    if not per_seed:
        raise Failed("extremes: no seeds")
    low = min(per_seed, key=lambda s: np.min(per_seed[s]))
    high = max(per_seed, key=lambda s: np.max(per_seed[s]))
    return float(np.min(per_seed[low])), low, float(np.max(per_seed[high])), high


def spread(per_seed):
    """Standard deviation (n - 1) over seeds of each seed's mean duty, from {seed: array of duties}.
    Failed with fewer than two seeds or a value that is not finite."""
    means = np.array([np.mean(values) for values in per_seed.values()], dtype=float)
    if len(means) < 2 or not np.all(np.isfinite(means)):
        raise Failed("spread: two seeds or more with finite duties are needed")
    return float(np.std(means, ddof=1))


def settled(series, first=8, width=3):
    """The value a series settling as one decaying exponential (one value a period) tends to: the
    means of three windows of `width` values, equally spaced from index `first`, through Aitken's
    delta-squared, c - (c - b)^2 / ((c - b) - (b - a)). A series that no longer shrinks its steps
    (settled, or noise) gives its last window's mean. Failed if too short for three windows."""
    x = np.asarray(series, dtype=float)
    spacing = (len(x) - width - first) // 2
    if x.ndim != 1 or spacing < width or not np.all(np.isfinite(x)):
        raise Failed("settled: too short a series for three windows")
    a, b, c = (x[first + k * spacing:first + k * spacing + width].mean() for k in range(3))
    d1, d2 = b - a, c - b
    if d1 == 0 or d2 / d1 <= 0 or d2 / d1 >= 1:
        return float(c)
    return float(c - d2 ** 2 / (d2 - d1))


def bias_and_trips(runner, cells, name):
    """The bias point (ring.bias_point) and the clkbuf receivers' trip levels: the same operating point, in
    which each AC-coupled gate sits at its own inverter's trip (Rf carries no DC)."""
    bias = ring.bias_point(runner, cells=cells, name=name)
    log = (runner.dir / f"{name}.log").read_text()
    found = {}
    for node in ("xbuf.ga", "xbuf.gb"):
        match = re.findall(rf"(?im)^\s*{re.escape(node)}\s+([-+0-9.eE]+)\s*$", log)
        if not match:
            raise Failed(f"the operating point {name} printed no {node}")
        found[node] = float(match[-1])
    return bias, found


def run(runner, name, band, vctrl, bias, gates, periods, cells=None):
    """One ring + clkbuf + div23 transient of `periods` periods at 5 GHz; gates: {node: volts} that the
    receivers' gates start at (None: left to the operating point)."""
    parts = subcircuits(runner.cells.read_text())
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                     for cell in ("xdiv", "xnext"))
    receivers = ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in gates.items()) if gates else ""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(band)))
    body = DECK.format(bias=bias, vctrl=vctrl, bands=bands, start=ring.ring_start(band, runner.vdd), receivers=receivers,
                       hold=hold, options="OPTIONS", step=STEP, stop=periods / F_TARGET, name=name,
                       stage=outstage.stage(), enable=outstage.half_en(edges=(), start_high=True),
                       running=outstage.start(runner.vdd, toggling=True))
    tag = finer(runner, name, body, DUTY_OPTIONS, cells=cells)
    return wrdata(runner.dir / f"{tag}.txt", 6)


HOLD_SHARE = 130.0 / 280.0  # hold's divider in cells/cp.sp (R2 / (R1 + R2)): the search's level by design


def duty_bench(runner, seeds=SEEDS):
    # the search's level by design: the duty bench's netlist holds the ring's cells, not the pump
    band, v_lock, kv, _ = pump.lock_point(runner, v_search=HOLD_SHARE * runner.vdd)
    emit("band", band, "the band the search keeps for 5 GHz (matched netlist)")
    emit("v_lock", v_lock, "vctrl at 5 GHz in that band, V")
    # the matched run from the operating point, LONG_PERIODS long; each coupling capacitor's voltage
    # (ring phase less receiver gate) at the instants outp - outn rises through its value at the ring's
    # start, against the receiver's trip level (its gate's operating point)
    bias, trips = bias_and_trips(runner, None, "duty_bias_op")
    t, (clk, outp, outn, ga, gb, _) = run(runner, "duty_long", band, v_lock, bias, None, LONG_PERIODS)
    start = ring.start_levels(band, runner.vdd)
    # read at the start's own phase, not at the zero crossing: a gate follows only 0.89 of the ring's
    # move at ss with doubled wire loads (Cc against the gate and its wire), so a capacitor's voltage
    # read 24 mV of ring swing away started each gate 2.5 mV off (doc/notes/wire2-duty-bench-attempt-2.md)
    phase = start["outp"] - start["outn"]
    # at ss the coupling is still moving after LONG_PERIODS (Rf Cc is longer there): each capacitor's
    # voltage and the duty are taken where their exponential settling tends (settled)
    cap = {"xbuf.ga": settled(at_phase(t, outp - outn, phase, outp - ga)),
           "xbuf.gb": settled(at_phase(t, outp - outn, phase, outn - gb))}
    offset = {"xbuf.ga": start["outp"] - cap["xbuf.ga"] - trips["xbuf.ga"],
              "xbuf.gb": start["outn"] - cap["xbuf.gb"] - trips["xbuf.gb"]}
    long_duty = duties(t, clk, runner.vdd / 2)
    settled_duty = settled(long_duty)
    emit("duty_matched_pct", settled_duty, f"matched netlist, settled (run duty_long: {long_duty[-1]:.3f} % at its last period, "
                                           "the rest of its exponential settling added)")
    short = run(runner, "duty_short0", band, v_lock, bias, {n: trips[n] + offset[n] for n in offset}, SKIP + READ + TAIL)
    check = duties(short[0], short[1][0], runner.vdd / 2, start=SKIP / F_TARGET)[:READ]
    emit("duty_short_matched_pct", float(np.mean(check)), "matched netlist, the seeds' short start (run duty_short0)")
    if abs(np.mean(check) - settled_duty) > 0.25:
        raise Failed(f"the seeds' short start gives {np.mean(check):.2f} % on the matched netlist against "
                     f"{settled_duty:.2f} % settled: their duties would not be the settled ones")
    per_seed, per_seed_half = {}, {}
    for seed in range(1, seeds + 1):
        cells = pump.seed_cells(runner, seed)
        bias_s, trips_s = bias_and_trips(runner, cells, f"duty_bias_op_mm{seed}")
        t, (clk, *_, half) = run(runner, f"duty_mm{seed}", band, v_lock, bias_s,
                                 {n: trips_s[n] + offset[n] for n in offset}, SKIP + READ + TAIL, cells=cells)
        per_seed[seed] = duties(t, clk, runner.vdd / 2, start=SKIP / F_TARGET)[:READ]
        per_seed_half[seed] = duties(t, half, runner.vdd / 2, start=SKIP / F_TARGET)
    low, s_low, high, s_high = extremes(per_seed)
    emit("duty_min_pct", low, f"least period's duty of clk_out over {seeds} seeds (seed {s_low})")
    emit("duty_max_pct", high, f"greatest period's duty of clk_out over {seeds} seeds (seed {s_high})")
    emit("duty_sigma_pct", spread(per_seed), f"standard deviation of clk_out's duty over the {seeds} seeds, each seed's mean")
    low, s_low, high, s_high = extremes(per_seed_half)
    emit("half_min_pct", low, f"least period's duty of clk_half over the same runs (seed {s_low})")
    emit("half_max_pct", high, f"greatest period's duty of clk_half over the same runs (seed {s_high})")
    emit("half_sigma_pct", spread(per_seed_half), "standard deviation of clk_half's duty over the same seeds, each seed's mean")
    emit("duty_cpu_s", sum(runner.seconds.values()), "the bench's ngspice seconds")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
