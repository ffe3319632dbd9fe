"""The ring's benches: every band over the fine window (`vco`), the range under mismatch (`vcomm`),
the first divider against the ring's top, and the band search that the loop starts from."""

import math
import re
from typing import NamedTuple

import numpy as np

from spice import (BANDS, OPTIONS, finer, short_stop, V_MID, WINDOW, Failed, code_bits, emit, inner_nodes, rises, subcircuits,
                   wrdata)
import mismatch
import outstage


BIAS_BODY = """
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en 0 pbias nbias vref vdd 0 bias
xreg en vref vreg vdd 0 vreg
vvc vctrl 0 0.325
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xvco vctrl b0 b1 b2 b3 0 nbias vreg outp outn vdd 0 vco
xbuf outp outn clk vdd 0 clkbuf
.options rshunt=1e9
.op
.control
run
print v(nbias) v(vref) v(vreg) v(xvco.pbf)
.endc
"""


class Bias(NamedTuple):
    """What the ring's decks hold at the bias's operating point: nbias (the fixed leg's current, made
    again on vreg inside the vco) and vref (the regulator's reference)."""
    nbias: float
    vref: float


def bias_point(runner, cells=None, name="bias_op", extra=""):
    """The bias cell's nbias and vref at this corner, loaded by the regulator and the ring (code 8,
    mid-window): an operating point of the transistor bias, regulator, ring and buffer. The ring's
    frequency runs hold nbias and vref there: the bias reaches the fixed leg through its RC of about
    100 kHz (DR-8), so over a run of a few ns the ring sees the bias's operating point, and the 145
    transistors of the bias are spared the transient's every step. The regulator runs in every ring
    deck, since its output follows the ring's load. extra goes ahead of the circuit (a .temp line)."""
    log = runner.run(name, (extra + "\n" if extra else "") + BIAS_BODY, cells=cells)
    found = {}
    for node in ("nbias", "vref", "vreg", "xvco.pbf"):
        match = re.findall(rf"(?im)^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise Failed(f"the bias's operating point printed no v({node})")
        found[node] = float(match[-1])
    print(f"bias point {name}: nbias {found['nbias']:.5f} V, vref {found['vref']:.5f} V, vreg {found['vreg']:.5f} V, "
          f"fixed leg's gate {found['vreg'] - found['xvco.pbf']:.5f} V under vreg")
    return Bias(found["nbias"], found["vref"])


RING_BODY = """
vsup vdd 0 {{vdd}}
* nbias and vref held at the transistor bias's operating point (see bias_point)
vnb nbias 0 {bias.nbias:.6f}
vref vref 0 {bias.vref:.6f}
xreg vdd vref vreg vdd 0 vreg
vvc vctrl 0 {vctrl}
{bands}
* hold low as in lock; high as in the band search, where its switch bypasses the bias filter's Rpb
vhold hold 0 {{{hold}*vdd}}
xvco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd 0 vco
Cwp outp 0 {{0.5f*wlscale*cscale}}
Cwn outn 0 {{0.5f*wlscale*cscale}}
* clkbuf into the output stage's clock pins (outstage.ring_load)
{stage}
* start inside the cycle: the ring's nodes held through the operating point where a running ring
* has them just before outp - outn rises through zero, and the bank's off units with no charge on
* their capacitors, as they run; released, the ring is in its cycle from the first period
{start}
* 1 GOhm from every node: the ring's balanced DC point needs it to converge at ff (doc/notes/vco-dc-point.md)
.options rshunt=1e9
{options}
"""
# One instant of the running ring (tt, code 8, mid-window), in parts of its supply node vring: stage
# 3's outputs crossing, stage 1 high/low, stage 2 low/high (outp -> r1p -> r2p -> outp inverts).
SNAPSHOT = {"outp": 0.45, "outn": 0.55, "xvco.r1p": 1.0, "xvco.r1n": 0.0, "xvco.r2p": 0.0, "xvco.r2n": 1.0}
BANK = {"xvco.r1p": "xk1a", "xvco.r1n": "xk1b", "xvco.r2p": "xk2a", "xvco.r2n": "xk2b", "outp": "xk3a", "outn": "xk3b"}
VRING_OF_VDD = 0.57  # vring / vdd, about (0.40 V at tt, the doubled stage on vreg); the operating point solves vring itself
SKIP = 1           # periods let go after the start
CYCLES = 4         # periods timed a point: a noiseless run needs no averaging
# A ring run is refused while its timed periods still spread by more than this share of their mean.
# Started off its running level, vring settles on Cdec with tau 0.22..0.35 ns, and 1 mV of it is
# about 0.1 % of the fastest bands' period (doc/notes/vco-ring-settling.md).
SETTLED = 8e-4
STARTS = 3         # runs of a point: from the level known, from the level measured, then LATE
LATE = 2.5e-9      # the last run lets this much go before it times (s): a slower state than vring's settles
STEPS = (4e-12, 2e-12, 1e-12)  # largest steps: 4 ps (50 a period at 5 GHz), the ladder behind it


def start_levels(code, vdd, prefix="", offsets=None, vring=None):
    """{node: volts} that start the ring inside its cycle at band `code`: the ring's six nodes from
    SNAPSHOT, and each unit of the bank that the code leaves off (units code+1..15) with its switch
    node at its ring node's level, so its capacitor starts with no charge, as it runs (a start from
    the balanced operating point leaves those nodes at 0 V, and they pump up over nanoseconds), or
    offsets[unit] volts from it where given (the loop bench's settled offsets, loopruns.bank_offsets).
    With vring given, vring itself is held there and the snapshot scaled to it; without, the snapshot
    is taken at VRING_OF_VDD of vdd and the operating point leaves vring 7..35 mV above its running level.
    prefix names the instance that holds the ring's outputs and xvco (\"xcore.\" in the core)."""
    supply = VRING_OF_VDD * vdd if vring is None else vring
    level = {prefix + node: part * supply for node, part in SNAPSHOT.items()}
    found = dict(level)
    if vring is not None:
        found[prefix + "xvco.vring"] = vring
    for node, bank in BANK.items():
        found.update({f"{prefix}xvco.{bank}.x{unit}": level[prefix + node] + (offsets or {}).get(unit, 0.0)
                      for unit in range(code + 1, BANDS)})
    return found


def ic_lines(levels, digits=4):
    """.ic lines, eight nodes a line, of a {node: volts} map, to `digits` decimals of a volt."""
    ic = [f"v({node})={volts:.{digits}f}" for node, volts in levels.items()]
    return "\n".join(".ic " + " ".join(ic[k:k + 8]) for k in range(0, len(ic), 8))


def ring_start(code, vdd, prefix="", vring=None):
    return ic_lines(start_levels(code, vdd, prefix, vring=vring))


def ring_deck(pairs, guesses, vdd, bias, largest=STEPS[0], hold=0, starts=None, extra="", late=0.0):
    """One ngspice run that measures the ring at each (band code, vctrl) of pairs, in turn; every pair
    has the same code (the start's .ic depends on it).

    Each transient starts inside the cycle (ring_start), with vring at starts[k] where given (the
    snapshot scaled to it), lets SKIP periods go (or, with `late`, that many seconds) and times CYCLES
    periods of the differential output, printing each timed rise and vring's mean over each timed
    period. Its length comes from a low guess of the frequency (SKIP + CYCLES + 1.5 periods of it, after
    `late`) and its largest step is `largest`, at most a fiftieth of the guessed period. extra goes
    ahead of the circuit (a .temp line)."""
    code = pairs[0][0]
    if any(c != code for c, _ in pairs):
        raise Failed("ring_deck: one run holds one band code")
    starts = [None] * len(pairs) if starts is None else list(starts)
    held = [x is not None for x in starts]
    if any(held) and not all(held):
        raise Failed("ring_deck: every pair of a run starts at a given vring, or none")
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(code)))
    if all(held):
        parts = start_levels(code, vdd, vring=1.0)
        ic = [f"v({node})={{{part:.4f}*vring_start}}" for node, part in parts.items()]
        start = f".param vring_start={starts[0]:.5f}\n" + "\n".join(".ic " + " ".join(ic[k:k + 8]) for k in range(0, len(ic), 8))
    else:
        start = ring_start(code, vdd)
    body = RING_BODY.format(vctrl=pairs[0][1], bands=bands, options=OPTIONS, bias=bias, start=start, hold=int(hold),
                            stage=outstage.ring_load())
    control = [".control", "set noaskquit"]
    for k, ((_, v), guess) in enumerate(zip(pairs, guesses)):
        stop = late + (SKIP + CYCLES + 1.5) / guess
        step = min(largest, 1.0 / (50 * guess))
        timing = [f"rise={1 + SKIP + j}" for j in range(CYCLES + 1)] if not late else \
            [f"rise={1 + j} td={late:.4e}" for j in range(CYCLES + 1)]
        if k and all(held) and starts[k] != starts[k - 1]:
            control += [f"alterparam vring_start={starts[k]:.5f}", "reset"]
        control += [f"alter vvc dc={v:.6g}",
                    f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                    "let vd = v(outp) - v(outn)"]
        control += [f"meas tran t{k}_{j} when vd=0 {when}" for j, when in enumerate(timing)]
        control += [f"meas tran vr{k}_{j} avg v(xvco.vring) from=$&t{k}_{j} to=$&t{k}_{j + 1}" for j in range(CYCLES)]
        control += [f"let f{k} = {CYCLES}/(t{k}_{CYCLES}-t{k}_0)",
                    f"print f{k} " + " ".join(f"t{k}_{j}" for j in range(CYCLES + 1)) + " " + " ".join(f"vr{k}_{j}" for j in range(CYCLES)),
                    "destroy all"]
    control += ["quit", ".endc"]
    return (extra + "\n" if extra else "") + body + "\n".join(control)


def settled_spread(periods):
    """(max - min) / mean of the timed periods: a ring still settling from its start spreads them."""
    periods = np.asarray(periods, float)
    if periods.ndim != 1 or len(periods) < 2 or not np.all(np.isfinite(periods)) or not np.all(periods > 0):
        raise Failed("settled_spread: two or more positive periods")
    return float((periods.max() - periods.min()) / periods.mean())


def next_start(means):
    """The running vring a run's per-period means point to: the last mean, carried on by the geometric
    tail through the last three where they fall or rise steadily."""
    a, b, c = (float(x) for x in means[-3:])
    if (a - b) * (b - c) > 0 and abs(c - b) < 0.9 * abs(b - a):
        return c - (c - b) ** 2 / ((c - b) - (b - a))
    return c


def level_key(runner, cells, bias, hold=0, extra=""):
    """What a ring run's running vring rests on, besides vctrl and the code (which moves it by under 0.1 mV)."""
    return (str(cells or ""), (round(bias.nbias, 6), round(bias.vref, 6)), int(hold), round(runner.vdd, 6), extra)


def level_guess(runner, key, v):
    """vring's running level at vctrl v from the runs already settled on this runner: those with the
    same key, else those with the same hold and supply (another seed or bias), else the same extra
    (hold's other level); None where none."""
    levels = getattr(runner, "ring_levels", None) or {}
    samples = (levels.get(key) or [item for other, items in levels.items() if other[2:] == key[2:] for item in items]
               or [item for other, items in levels.items() if other[4] == key[4] for item in items])
    if not samples:
        return None
    near = sorted(samples, key=lambda item: abs(item[0] - v))
    if abs(near[0][0] - v) < 1e-6 or len(near) < 2 or abs(near[1][0] - near[0][0]) < 1e-6:
        return near[0][1]
    (v0, x0), (v1, x1) = near[:2]
    return x0 + (x1 - x0) * (v - v0) / (v1 - v0)


def timed_runs(runner, group, low, starts, tag, cells, bias, hold, extra, late=0.0):
    """[(f, periods, vring means)] of one ring run of `group`, down the ladder of STEPS: a run stopped
    short is made again at the next step, one too short for its cycles also twice as long."""
    scale = 1.0
    for attempt, largest in enumerate(STEPS):
        rung = tag if attempt == 0 else f"{tag}_{largest * 1e12:.0f}p"
        try:
            log = runner.run(rung, ring_deck(group, [g * scale for g in low], runner.vdd, bias, largest, hold, starts, extra, late),
                             cells=cells)
            names = [f"f{k}" for k in range(len(group))]
            names += [f"t{k}_{j}" for k in range(len(group)) for j in range(CYCLES + 1)]
            names += [f"vr{k}_{j}" for k in range(len(group)) for j in range(CYCLES)]
            values = runner.values(log, names)
            return [(values[f"f{k}"], np.diff([values[f"t{k}_{j}"] for j in range(CYCLES + 1)]),
                     [values[f"vr{k}_{j}"] for j in range(CYCLES)]) for k in range(len(group))]
        except Failed as error:
            if attempt == len(STEPS) - 1:
                raise
            stopped = re.search(r"(?i)too small|aborted", str(error)) is not None
            if stopped:
                why = f"stopped short at a {largest * 1e12:.0f} ps step ({short_stop(rung, error)})"
            else:
                why, scale = "was too short for its cycles", 0.5 * scale
            print(f"ring run {rung} {why}; again at {STEPS[attempt + 1] * 1e12:.0f} ps" + ("" if stopped else ", twice as long"))


def ring_pairs(runner, pairs, name, cells=None, guess=2e9, bias=None, guesses=None, hold=0, extra=""):
    """The ring's frequency (Hz) at each (code, vctrl) pair: one run for each run of pairs with the same
    code. A guess of each point's lowest frequency (guesses, one a pair, or guess for all) sizes its
    run (timed_runs: the ladder of steps and lengths).
    Each point starts with vring at its running level as the runs already settled on this runner give
    it (level_guess), or from the operating point where none has. A point whose timed periods spread by
    more than SETTLED is run again from the running level its run measured (next_start), and the last
    of STARTS runs also lets LATE go before it times; one still unsettled then fails the bench.
    nbias and vref are held at bias, by default the corner's bias operating point (bias_point); hold is low (in
    lock) or high (the band search: Rpb bypassed, so pbf sits at the diode's level, without the drop that the
    filter node's leakage makes across Rpb in lock)."""
    if bias is None:
        bias = runner.bias if runner.bias is not None else runner.set_bias(bias_point(runner))
    guesses = [guess] * len(pairs) if guesses is None else list(guesses)
    if len(guesses) != len(pairs):
        raise Failed("ring_pairs: one guess a pair")
    if getattr(runner, "ring_levels", None) is None:
        runner.ring_levels = {}
    key = level_key(runner, cells, bias, hold, extra)
    found, start = [None] * len(pairs), 0
    while start < len(pairs):
        end = start
        while end < len(pairs) and pairs[end][0] == pairs[start][0]:
            end += 1
        tag = name if (start, end) == (0, len(pairs)) else f"{name}_{start}"
        todo = list(range(start, end))
        guessed = [level_guess(runner, key, pairs[i][1]) for i in todo]
        levels = dict(zip(todo, guessed)) if all(x is not None for x in guessed) else dict.fromkeys(todo)
        for attempt in range(STARTS):
            rung = tag if attempt == 0 else f"{tag}_s{attempt}"
            late = LATE if attempt == STARTS - 1 else 0.0
            runs = timed_runs(runner, [pairs[i] for i in todo], [guesses[i] for i in todo], [levels[i] for i in todo],
                              rung, cells, bias, hold, extra, late)
            left = []
            for i, (f, periods, means) in zip(todo, runs):
                spread = settled_spread(periods)
                if spread <= SETTLED:
                    found[i] = f
                    runner.ring_levels.setdefault(key, []).append((pairs[i][1], means[-1]))
                else:
                    levels[i] = next_start(means)
                    left.append((i, spread))
            if not left:
                break
            worst = max(spread for _, spread in left)
            if attempt == STARTS - 1:
                raise Failed(f"ring run {rung}: the timed periods still spread by {100 * worst:.3f} % "
                             f"({100 * SETTLED:.2f} % allowed) after {STARTS} starts")
            print(f"ring run {rung}: {len(left)} point(s) not settled (periods spread by up to {100 * worst:.3f} %); "
                  f"again from the running vring measured" + (f", timed after {LATE * 1e9:g} ns" if attempt == STARTS - 2 else ""))
            todo = [i for i, _ in left]
        start = end
    return np.array(found)


def ring_sweep(runner, code, points, tag, cells=None, guess=2e9, guesses=None, hold=0):
    """The ring's frequency at one band for each vctrl in points (Hz), from one run."""
    return ring_pairs(runner, [(code, v) for v in points], f"ring_{tag}_b{code}", cells, guess, guesses=guesses, hold=hold)


def cubic_through(points, freqs):
    """Coefficients (f0, k1, k2, k3) of f(v) = f0 + k1 x + k2 x^2 + k3 x^3, x = v - V_MID."""
    x = np.asarray(points) - V_MID
    degree = min(3, len(points) - 1)
    coefficients = np.polyfit(x, freqs, degree)[::-1]
    return np.concatenate([coefficients, np.zeros(4 - len(coefficients))])


def cubic(c, v):
    x = v - V_MID
    return c[0] + c[1] * x + c[2] * x ** 2 + c[3] * x ** 3


def cubic_slope(c, v):
    x = v - V_MID
    return c[1] + 2 * c[2] * x + 3 * c[3] * x ** 2


def vco_bench(runner):
    """Every band over the fine window: range, overlap, Kv/f at both edges, the ring's top speed and
    the first divider's headroom over it (DR-3, DR-4, DR-9)."""
    points = np.linspace(WINDOW[0], WINDOW[1], 4)  # a cubic through four points a band
    rows, guesses = [], [4e9] * len(points)
    for code in range(BANDS):  # fastest band first; each point's guess is the last band's there less a step
        rows.append(ring_sweep(runner, code, points, "band", guesses=guesses))
        guesses = list(0.85 * rows[-1])
    table = np.array(rows)
    with open(runner.dir / "vco_table.csv", "w") as stream:
        stream.write("code," + ",".join(f"f_at_{v:.4f}V_hz" for v in points) + "\n")
        for code, row in enumerate(table):
            stream.write(f"{code}," + ",".join(f"{f:.6e}" for f in row) + "\n")
    fits = [cubic_through(points, row) for row in table]
    low, high = table[:, 0], table[:, -1]
    if not (np.all(high > low) and np.all(np.diff(table[:, 1]) < 0)):
        raise Failed("the tuning curves are not monotonic: frequency must rise with vctrl and fall with the code")
    overlaps = []
    for code in range(BANDS - 1):
        shared = min(high[code], high[code + 1]) - max(low[code], low[code + 1])
        narrower = min(high[code] - low[code], high[code + 1] - low[code + 1])
        overlaps.append(100.0 * shared / narrower)
    steps = 100.0 * (table[:-1, 1] / table[1:, 1] - 1.0)
    kvf_low = [cubic_slope(c, WINDOW[0]) / cubic(c, WINDOW[0]) for c in fits]
    kvf_high = [cubic_slope(c, WINDOW[1]) / cubic(c, WINDOW[1]) for c in fits]
    emit("f_low_ghz", low.min() / 1e9, "slowest band at vctrl = 0.20 V")
    emit("f_high_ghz", high.max() / 1e9, "fastest band at vctrl = 0.45 V")
    emit("overlap_min_pct", min(overlaps), f"least adjacent-band overlap, between codes {int(np.argmin(overlaps))} and {int(np.argmin(overlaps)) + 1}")
    emit("step_max_pct", steps.max(), "largest band step at mid-window")
    emit("kvf_low_edge_min", min(kvf_low), "Kv/f at 0.20 V, least over bands, 1/V")
    emit("kvf_low_edge_max", max(kvf_low), "Kv/f at 0.20 V, greatest over bands, 1/V")
    emit("kvf_high_edge_min", min(kvf_high), "Kv/f at 0.45 V, least over bands, 1/V")
    emit("kvf_high_edge_max", max(kvf_high), "Kv/f at 0.45 V, greatest over bands, 1/V")
    f_top = ring_sweep(runner, 0, [runner.vdd], "top", guess=0.9 * table[0, -1])[0]
    emit("f_top_ghz", f_top / 1e9, "the ring's highest frequency: code 0, vctrl at the rail")
    f_div = divider_limit(runner, f_top)
    emit("div_fmax_ghz", f_div / 1e9, "highest clock at which the first div23 divides by 2 and 3 and div2 by 2, from clk_out")
    emit("div_headroom_pct", 100.0 * (f_div / f_top - 1.0), "over the ring's highest frequency, less 1")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))


DIV_BODY = """
vsup vdd 0 {{vdd}}
vp p 0 {{{p}*vdd}}
vmi mi 0 {{vdd}}
* each period from the middle of a rising edge, so that the coupling capacitors start settled: from
* a start at one rail, clkbuf gave no edge for 1.3 ns at ss with the output stage in place
vinp inp 0 PWL({wave_p}) r=0
vinn inn 0 PWL({wave_n}) r=0
{stage}
{enable}
{stage_start}
xdiv clk mi p mo co vdd 0 div23
Cwco co 0 {{0.5f*wlscale*cscale}}
xnext co vdd 0 mo2 co2 vdd 0 div23
* the TSPC nodes and the buffer's AC-coupled inputs have no DC path of their own; trapezoidal runs
* of the divider aborted (doc/notes/div-trap-abort.md), so this deck runs gear, and the cells' inner
* nodes are held at 0 V through the operating point (doc/notes/loop-core-op.md)
{hold}
.options rshunt=1e9
{options}
.tran {tstep} {stop}
.control
run
wrdata {name}.txt v(clk) v(co) v(clk_half)
.endc
"""


# the divider runs judge whole counts: gear at the charge tolerance of mmd_slow and the half bench,
# the kit-wide 1e-18 behind it for a run that stops short (doc/notes/vco-div-chgtol.md)
DIV_OPTIONS = (".options method=gear chgtol=1e-16", ".options method=gear chgtol=1e-18")


def divides(runner, f, ratio, cycles=6, settle=2):
    """Whether the first div23, clocked from clk_out at f, gives `cycles` outputs of exactly `ratio` inputs
    each, and div2 (half_en high) gives clk_half edges exactly two clk_out periods apart over them.

    clkbuf is driven by ideal complementary rail-to-rail edges (a fifth of the period each), the
    cell's own load is the second cell of the chain, and the first `settle` output periods are let settle."""
    period = 1.0 / f
    name = f"div_{ratio}_{f / 1e9:.3f}g"
    stop = (cycles + settle + 2) * ratio * period
    parts = subcircuits(runner.cells.read_text())
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                     for cell in ("xdiv", "xnext"))
    shape = [(0, 0.5), (0.1, 1), (0.4, 1), (0.6, 0), (0.9, 0), (1, 0.5)]
    wave_p = " ".join(f"{at * period:.4e} {{{level}*vdd}}" for at, level in shape)
    wave_n = " ".join(f"{at * period:.4e} {{{1 - level}*vdd}}" for at, level in shape)
    body = DIV_BODY.format(hold=hold, p=1 if ratio == 3 else 0, wave_p=wave_p, wave_n=wave_n,
                           period=f"{period:.4e}", tstep=f"{period / 50:.3e}", stop=f"{stop:.4e}", name=name,
                           stage=outstage.stage(inp="inp", inn="inn"), enable=outstage.half_en(),
                           stage_start=outstage.start(runner.vdd), options="OPTIONS")
    tag = finer(runner, name, body, DIV_OPTIONS)
    t, (clk, co, half) = wrdata(runner.dir / f"{tag}.txt", 3)
    edges_in, edges_out = rises(t, clk, runner.vdd / 2), rises(t, co, runner.vdd / 2)
    edges_half = rises(t, half, runner.vdd / 2)
    edges_out = edges_out[edges_out > settle * ratio * period]
    edges_half = edges_half[edges_half > settle * ratio * period]
    if len(edges_out) < cycles - 1 or len(edges_half) < 2:
        return False
    counts = [np.count_nonzero((edges_in > a) & (edges_in <= b)) for a, b in zip(edges_out[:-1], edges_out[1:])]
    # clk_half's edges meet clk_out's (the half bench's skew), so its periods are counted half a clock early
    halves = [np.count_nonzero((edges_in > a - period / 2) & (edges_in <= b - period / 2))
              for a, b in zip(edges_half[:-1], edges_half[1:])]
    return all(count == ratio for count in counts) and all(count == 2 for count in halves)


def divider_limit(runner, f_top, steps=5, ceiling=2.5):
    """The highest clock (within 3 %) at which the first div23 divides by both 2 and 3, by bisection in
    log f between the ring's top frequency and `ceiling` times it (a divider that still divides there
    is reported at the ceiling); one that fails at the ring's top is searched down to half of it."""
    def good(f):
        return divides(runner, f, 2) and divides(runner, f, 3)
    low, high = f_top, ceiling * f_top
    if not good(low):
        low, high = 0.5 * f_top, f_top
        if not good(low):
            raise Failed(f"the first div23 fails already at {low / 1e9:.2f} GHz")
    elif good(high):
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if good(middle) else (low, middle)
    return low


# The range end that each corner's row judges (second review, case 2): the top of the range is least at
# ss and its bottom highest at ff, so the seeds run the fastest band at ss and the slowest at ff alone;
# another corner (by hand) runs both.
MISMATCH_ENDS = {"ss": ("high",), "ff": ("low",)}
# each end: (band, vctrl), its figures' prefix, words, and the worst of the seeds (the name's tail, the pick)
RANGE_ENDS = {"high": ((0, WINDOW[1]), "f_high", "fastest band at 0.45 V", "min", "least"),
              "low": ((BANDS - 1, WINDOW[0]), "f_low", "slowest band at 0.20 V", "max", "greatest")}


def vco_mismatch(runner, seeds=20):
    """The range under mismatch (second review of the plan, case 2): the bias's current feeds the ring's
    fixed leg, so a threshold offset in the bias moves every band. For fixed seeds 1..seeds, every
    transistor of the bias, ring and buffer gets its own 10 mV-sigma offset, and the ring's range end
    that the corner's row judges is measured (MISMATCH_ENDS): the fastest band at the window's top, the
    slowest at its bottom. The figure is a frequency, which the ring's own devices move besides the leg
    current, so each seed takes the bias's operating point and a short ring run (started inside the
    cycle, four periods timed)."""
    which = MISMATCH_ENDS.get(getattr(runner, "corner", None), ("high", "low"))
    ends = [RANGE_ENDS[key][0] for key in which]
    if len(which) < 2:
        other = RANGE_ENDS["low" if which == ("high",) else "high"][2]
        print(f"corner {runner.corner}: the {other} under mismatch is not run here (its row sits at the other corner)")
    nominal = ring_pairs(runner, ends, "ring_mm0")  # sizes the seeds' runs
    for key, value in zip(which, nominal):
        emit(f"{RANGE_ENDS[key][1]}_nom_ghz", value / 1e9, f"{RANGE_ENDS[key][2]}, no mismatch")
    text = runner.cells.read_text()
    found = []
    for seed in range(1, seeds + 1):
        sample, count = mismatch.apply(text, seed)
        if count == 0:
            raise Failed("the netlist has no transistor to give an offset to")
        path = runner.dir / f"cells_mm{seed}.spice"
        path.write_text(sample)
        bias = bias_point(runner, cells=path, name=f"bias_op_mm{seed}")
        found.append(ring_pairs(runner, ends, f"ring_mm{seed}", cells=path, bias=bias, guesses=list(0.7 * nominal)))
    emit("mm_devices", count, "transistors given an offset in each sample")
    for values, key in zip(np.array(found).T, which):
        _, prefix, what, tail, pick = RANGE_ENDS[key]
        worst = int(values.argmin() if tail == "min" else values.argmax())
        emit(f"{prefix}_mm_{tail}_ghz", values[worst] / 1e9, f"{what}, {pick} of {seeds} seeds (seed {worst + 1})")
        emit(f"{prefix}_mm_sigma_pct", 100 * values.std(ddof=1) / values.mean(), "its spread, 1 sigma")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))


def hold_level(runner):
    """hold's real level of vctrl at the corner (DR-19): the pump helper's operating point of bias, cp
    (A3 driving, pump off) and filter (benches/pump.py). Without it the search has no level to count
    at, and the bench fails."""
    try:
        import pump
    except ImportError as error:
        raise Failed("benches/pump.py (hold_level) is missing: the band search cannot count at hold's real level") from error
    return pump.hold_level(runner)


def find_band(runner, target, v_search=None, guess=2e9):
    """The band the logic's search would keep (architecture, DR-2): binary, MSB first, at vctrl =
    v_search, by default hold's real level at the corner (hold_level, DR-19); a bit stays set while
    the ring is still too fast; then the nearer of the two bracketing bands. Returns (code, {code: Hz}).
    The ring runs with hold high, as in the search (Rpb bypassed, DR-15). The first run is sized by
    `guess`, each later one by the nearest code measured (8.5 % a step)."""
    if v_search is None:
        v_search = hold_level(runner)
    measured = {}

    def f(code):
        if code not in measured:
            low = guess
            if measured:
                near = min(measured, key=lambda c: abs(c - code))
                low = 0.85 * measured[near] / 1.1 ** max(0, code - near)
            measured[code] = ring_sweep(runner, code, [v_search], "search", guess=low, hold=1)[0]
        return measured[code]

    code = 0
    for bit in (3, 2, 1, 0):
        if f(code | (1 << bit)) > target:
            code |= 1 << bit
    chosen = min([c for c in (code, code + 1) if c < BANDS], key=lambda c: abs(f(c) - target))
    return chosen, measured


def solve(c, target):
    """vctrl in the window where the fitted curve gives target; Failed if out of reach."""
    low, high = WINDOW
    if not cubic(c, low) <= target <= cubic(c, high):
        raise Failed(f"{target / 1e9:.3f} GHz is outside this band's reach {cubic(c, low) / 1e9:.3f}..{cubic(c, high) / 1e9:.3f} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if cubic(c, middle) < target else (low, middle)
    return 0.5 * (low + high)
