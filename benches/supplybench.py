"""The `supply` bench (DR-39): the ring's static pushing at N = 20's lock point from two settled runs at
vdd -+ 10 mV, each from its own operating point with the bias on transistors, and a 10 mV step of vdd on
the bias, ring and output stage, read period by period as the ring's frequency and as clk_out's delay
against the ring's own edges; model/supply.py folds both through the sampled loop.

The module is not named supply.py because model/supply.py, which holds the fold, is imported by that name
from the same path.
"""

import math

import numpy as np

import loopruns
import outstage
import pump
import ring
import supply
from spice import F_TARGET, OPTIONS, Failed, code_bits, emit, finer, inner_nodes, subcircuits, wrdata

N = 20
SPAN = supply.SPAN
STEP_EDGE = 10e-12
# let go before the step: clkbuf's coupling (Rf Cc 2.4 ns at tt) and the regulator's start; at ss on
# the regulated ring the frequency still fell 0.25 MHz over periods 40..60 (about 4 ns a time constant)
PRE_PERIODS = 120
FLAT_PERIODS = 20      # the last periods before the step, which must be flat
POST_PERIODS = 120     # after the step: the delay settles within about 15 periods, the frequency within 60 at tt
TAIL_PERIODS = 20      # the last periods after the step, whose mean is the settled response
# pre-step and tail spread allowed, as a share of the step's own settled move, with a floor each for a
# move near zero (the frequency as a share of f, the delay in s)
FLAT_SHARE = 0.03
FLOOR_F = 2e-6
FLOOR_D = 5e-15
# the first div23 on clk_out needs gear (doc/notes/div-trap-abort.md); 1e-16 C stopped at 0.07 ns at tt,
# so the run takes the loop's charge tolerance at a 4 ps largest step, then 2 ps
STEP_OPTIONS = (".options method=gear chgtol=1e-18\n.tran 4e-12 {stop:.4e} 0 4e-12",
                ".options method=gear chgtol=1e-18\n.tran 2e-12 {stop:.4e} 0 2e-12")


def circuit(code, vctrl, supply_line, stage=True):
    """The instance lines of every supply bench deck, the one place that names the blocks' ports: the bias
    (enabled from vdd, as the logic's high follows its supply, hold low as in lock), the regulator from
    the bias's vref, the ring on it at band `code` with vctrl held, and either the whole output stage with
    clk_out's first div23 as in the core (stage) or clkbuf's receivers alone as the vco bench loads the
    ring. Returns (lines, slow), slow the node expressions through which the bias's own supply dependence
    reaches the ring's legs, each behind its filter: vref's and the fixed leg's gate."""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" if value else f"vb{bit} b{bit} 0 0"
                      for bit, value in enumerate(code_bits(code)))
    lines = [supply_line,
             "vhold hold 0 0",
             "xbias vdd hold pbias nbias vref vdd 0 bias",
             "Cw_pbias pbias 0 {0.5f*wlscale*cscale}",
             "Cw_nbias nbias 0 {0.5f*wlscale*cscale}",
             "Cw_vref vref 0 {0.5f*wlscale*cscale}",
             "xvreg vdd vref vreg vdd 0 vreg",
             "Cw_vreg vreg 0 {0.5f*wlscale*cscale}",
             f"vvc vctrl 0 {vctrl:.6f}",
             bands,
             "xvco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd 0 vco",
             "Cwp outp 0 {0.5f*wlscale*cscale}",
             "Cwn outn 0 {0.5f*wlscale*cscale}"]
    if stage:
        lines += [outstage.stage(),
                  outstage.half_en(edges=(), start_high=True),
                  "xdiv clk vdd 0 mo co vdd 0 div23",
                  "Cwco co 0 {0.5f*wlscale*cscale}",
                  "xnext co vdd 0 mo2 co2 vdd 0 div23"]
    else:
        lines.append(outstage.ring_load())
    return "\n".join(lines), ("v(vref)", "v(vreg)-v(xvco.pbf)")


STATIC_BODY = """
{circuit}
{start}
.options rshunt=1e9
{options}
.control
set noaskquit
tran {step:.3e} {stop:.4e} 0 {step:.3e}
let vd = v(outp) - v(outn)
{measures}
quit
.endc
"""


def static_frequency(runner, code, vctrl, guess, tag, vring=None):
    """The ring's frequency (Hz) at runner's supply, bias on transistors, from its own operating point,
    timed as ring.ring_pairs times it: SKIP periods let go, CYCLES timed, the run made again from the
    running vring it measured while the timed periods spread by more than ring.SETTLED, the last of
    ring.STARTS runs after ring.LATE. Returns (f, the running vring)."""
    for attempt in range(ring.STARTS):
        late = ring.LATE if attempt == ring.STARTS - 1 else 0.0
        stop = late + (ring.SKIP + ring.CYCLES + 1.5) / guess
        step = min(ring.STEPS[1], 1.0 / (50 * guess))
        if vring is None:
            start = ring.ring_start(code, runner.vdd)
        else:
            start = ring.ic_lines(ring.start_levels(code, runner.vdd, vring=vring))
        timing = [f"rise={1 + ring.SKIP + j}" for j in range(ring.CYCLES + 1)] if not late else \
            [f"rise={1 + j} td={late:.4e}" for j in range(ring.CYCLES + 1)]
        measures = [f"meas tran t{j} when vd=0 {when}" for j, when in enumerate(timing)]
        measures += [f"meas tran vr{j} avg v(xvco.vring) from=$&t{j} to=$&t{j + 1}" for j in range(ring.CYCLES)]
        measures.append("print " + " ".join(f"t{j}" for j in range(ring.CYCLES + 1)) + " "
                        + " ".join(f"vr{j}" for j in range(ring.CYCLES)))
        body = STATIC_BODY.format(circuit=circuit(code, vctrl, "vsup vdd 0 {vdd}", stage=False)[0], start=start,
                                  options=OPTIONS, step=step, stop=stop, measures="\n".join(measures))
        name = tag if attempt == 0 else f"{tag}_s{attempt}"
        log = runner.run(name, body)
        values = runner.values(log, [f"t{j}" for j in range(ring.CYCLES + 1)] + [f"vr{j}" for j in range(ring.CYCLES)])
        edges = [values[f"t{j}"] for j in range(ring.CYCLES + 1)]
        means = [values[f"vr{j}"] for j in range(ring.CYCLES)]
        periods = np.diff(edges)
        spread = ring.settled_spread(periods)
        if spread <= ring.SETTLED:
            return ring.CYCLES / (edges[-1] - edges[0]), means[-1]
        vring = ring.next_start(means)
        print(f"supply run {name}: periods spread by {100 * spread:.3f} %; again from the running vring measured")
    raise Failed(f"supply run {name}: the timed periods still spread by {100 * spread:.3f} % after {ring.STARTS} starts")


STEP_BODY = """
{circuit}
{start}
{hold}
.options rshunt=1e9
OPTIONS
.control
run
wrdata {name}.txt v(vdd) v(outp) v(outn) v(clk_local) v(dly_local) v(clk)
.endc
"""


def step_run(runner, name, code, vctrl, vring, offsets, t_step, stop, step=SPAN):
    """One transient of bias, ring and output stage at the lock point, vdd stepping by `step` at t_step
    over STEP_EDGE. The ring starts inside its cycle at its running vring with the bank's off units at
    their settled offsets, the output stage as the ring's start has it, div2 toggling. Returns
    (t, vdd, ring difference, clk_local, dly_local, clk_out)."""
    level = runner.vdd
    supply_line = (f"vsup vdd 0 pwl(0 {level:.5f} {t_step:.5e} {level:.5f} {t_step + STEP_EDGE:.5e} "
                   f"{level + step:.5f})")
    parts = subcircuits(runner.cells.read_text())
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                     for cell in ("xdiv", "xnext"))
    start = ring.ic_lines(ring.start_levels(code, runner.vdd, offsets=offsets, vring=vring)) + "\n" \
        + outstage.start(runner.vdd, toggling=True)
    body = STEP_BODY.format(circuit=circuit(code, vctrl, supply_line)[0], start=start, hold=hold, name=name)
    done = finer(runner, name, body, [option.format(stop=stop) for option in STEP_OPTIONS])
    t, (vdd, outp, outn, local, dly, clk) = wrdata(runner.dir / f"{done}.txt", 6)
    return t, vdd, outp - outn, local, dly, clk


def crossings(t, v, level=0.0):
    """(rising, falling) times at which v crosses level, by linear interpolation; level may be an array
    (a threshold that follows the supply)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    x = v - level
    found = []
    for sign in (1, -1):
        y = sign * x
        i = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        found.append(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
    return found


def record(t, *columns):
    """The run's record as float arrays; Failed unless the times increase and every value is finite."""
    t = np.asarray(t, float)
    values = [np.asarray(c, float) for c in columns]
    if t.ndim != 1 or len(t) < 8 or np.any(np.diff(t) <= 0) or any(v.shape != t.shape or not np.all(np.isfinite(v))
                                                                   for v in values):
        raise Failed("supply step: a record of increasing times and finite values is needed")
    return t, values


def periods(t, difference):
    """(middles, frequencies): one reading a ring period, from each rise of the ring's difference through
    zero to the next, placed at the period's middle."""
    t, (difference,) = record(t, difference)
    rising, _ = crossings(t, difference)
    if len(rising) < 3:
        raise Failed(f"supply step: the ring gave {len(rising)} rises")
    return 0.5 * (rising[1:] + rising[:-1]), 1.0 / np.diff(rising)


def chain_delays(edges, stages, period):
    """Delay (s) from the ring edge that starts each output edge to it, walking back through the stages:
    stages lists the crossings (either direction) of each node upstream, nearest the output first, the
    ring's last. At each node the latest crossing before the time reached is taken, which is the causing
    one while every stage's delay is under half a ring period; a stage slower than 0.45 of a period
    fails. Edges with no crossing upstream of them are dropped."""
    found, kept = [], []
    for edge in np.asarray(edges, float):
        now, whole = edge, True
        for nodes in stages:
            before = nodes[nodes < now]
            if len(before) == 0:
                whole = False
                break
            if now - before[-1] > 0.45 * period:
                raise Failed(f"supply step: a stage of the output path took {(now - before[-1]) * 1e12:.1f} ps, "
                             f"over 0.45 of the ring's {period * 1e12:.1f} ps period")
            now = before[-1]
        if whole:
            found.append(edge - now)
            kept.append(edge)
    return np.array(kept), np.array(found)


AC_BODY = """
{circuit}
.options rshunt=1e9
.ac dec 20 1k 1g
.control
run
{lets}
wrdata {name}.txt {columns}
quit
.endc
"""


def slow_pole(runner, code, vctrl, name="supply_slow_ac"):
    """The pole (Hz) of the slow paths (circuit's slow expressions), each where its transfer from vdd
    falls to 1/sqrt(2) of its value at 1 kHz, from .ac at the lock point's operating point: the highest
    of them, which lets the most of the bias's share into the loop's band. Returns (pole, {expression: pole})."""
    lines, slow = circuit(code, vctrl, "vsup vdd 0 dc {vdd} ac 1", stage=False)
    lets = "\n".join(f"let slow{k} = {expression}" for k, expression in enumerate(slow))
    columns = " ".join(f"mag(slow{k})" for k in range(len(slow)))
    runner.run(name, AC_BODY.format(circuit=lines, lets=lets, columns=columns, name=name))
    data = np.loadtxt(runner.dir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(slow):
        raise Failed(f"{name}: the .ac run wrote not the {len(slow)} transfers asked for")
    poles = {expression: pole_of(data[:, 0], data[:, 2 * k + 1]) for k, expression in enumerate(slow)}
    return max(poles.values()), poles


def pole_of(f, magnitude):
    """The first frequency at which magnitude falls through 1/sqrt(2) of its first value, interpolated in
    log f; Failed where it never does or the first value is not positive."""
    f, magnitude = np.asarray(f, float), np.asarray(magnitude, float)
    if f.ndim != 1 or f.shape != magnitude.shape or len(f) < 2 or not np.all(np.isfinite(magnitude)) \
            or not magnitude[0] > 0 or np.any(np.diff(f) <= 0):
        raise Failed("slow path: a transfer at increasing frequencies with a positive first value is needed")
    level = magnitude / magnitude[0] - 1 / math.sqrt(2)
    below = np.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise Failed("slow path: its transfer never falls to 1/sqrt(2) of its low-frequency value")
    k = below[0]
    x = math.log(f[k - 1]) + level[k - 1] / (level[k - 1] - level[k]) * math.log(f[k] / f[k - 1])
    return math.exp(x)


def flat_check(values, scale, floor, what):
    """The mean of a window of readings; Failed where the means of its halves differ by more than the
    largest of FLAT_SHARE of `scale` (the step's settled move), `floor` and three standard errors of
    that difference. The readings of a gear run scatter by about 1e-4 of f period to period at a 4 ps
    step, which a move of a few hundred kHz does not outgrow, so a window is refused for a trend beyond
    its own scatter."""
    values = np.asarray(values, float)
    if len(values) < 4 or not np.all(np.isfinite(values)):
        raise Failed(f"supply step: too few readings for {what}")
    half = len(values) // 2
    first, second = values[:half], values[half:]
    drift = abs(second.mean() - first.mean())
    error = math.sqrt(first.var(ddof=1) / len(first) + second.var(ddof=1) / len(second))
    allowed = max(FLAT_SHARE * abs(scale), floor, 3 * error)
    if drift > allowed:
        raise Failed(f"supply step: {what} drifts by {drift:.4g} across its window ({allowed:.4g} allowed)")
    return float(values.mean()), drift


def settle_time(times, values, share=0.05):
    """The time after which a step response stays within `share` of its move from its last value."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > share * abs(final))[0]
    return float(times[outside[-1] + 1]) if len(outside) and outside[-1] + 1 < len(times) else float(times[0])


def step_response(t, vdd, difference, local, dly, clk, t_step, move=SPAN):
    """The step's readings: the ring's frequency period by period and clk_out's delay from the ring edge
    that starts it, each as (times after the step, change per volt), with the pre-step values and their
    drift. The FLAT_PERIODS before the step must be flat and the TAIL_PERIODS at the end settled, each
    within FLAT_SHARE of the step's own settled move (flat_check). A pair of readings is averaged into
    one, since clk_out's divider alternates its load."""
    t, (vdd, difference, local, dly, clk) = record(t, vdd, difference, local, dly, clk)
    middles, freqs = periods(t, difference)
    period = 1.0 / np.median(freqs)
    rising, falling = crossings(t, difference)
    ring_edges = np.sort(np.concatenate([rising, falling]))
    upstream = [np.sort(np.concatenate(crossings(t, node, vdd / 2))) for node in (dly, local)] + [ring_edges]
    edges, delays = chain_delays(crossings(t, clk, vdd / 2)[0], upstream, period)

    def pairs(times, values):
        count = len(times) // 2 * 2
        return times[:count].reshape(-1, 2).mean(axis=1), values[:count].reshape(-1, 2).mean(axis=1)

    found = {}
    for key, (times, values, floor) in {"f": (middles, freqs, FLOOR_F * np.median(freqs)),
                                        "d": (edges, delays, FLOOR_D)}.items():
        before = times < t_step - period
        after = times > t_step
        if np.count_nonzero(before) < FLAT_PERIODS or np.count_nonzero(after) < TAIL_PERIODS + 4:
            raise Failed(f"supply step: too few readings before or after the step ({key})")
        pre_t, pre_v = pairs(times[before][-FLAT_PERIODS:], values[before][-FLAT_PERIODS:])
        post_t, post_v = pairs(times[after], values[after])
        tail = TAIL_PERIODS // 2
        level = pre_v.mean()
        settled = post_v[-tail:].mean() - level
        pre, pre_drift = flat_check(pre_v, settled, floor, f"the pre-step {'frequency' if key == 'f' else 'delay'}")
        _, tail_drift = flat_check(post_v[-tail:], settled, floor,
                                   f"the settled {'frequency' if key == 'f' else 'delay'} after the step")
        response = (post_v - pre) / move
        response[-tail:] = response[-tail:].mean()
        found[key] = {"times": post_t - t_step, "response": response, "pre": pre, "pre_drift": pre_drift,
                      "tail_drift": tail_drift, "settled": settled / move}
    return found


def write_csv(path, found):
    with open(path, "w") as stream:
        stream.write("path,t_after_step_ns,response_per_v\n")
        for key, unit in (("f", 1.0), ("d", 1.0)):
            for time, value in zip(found[key]["times"], found[key]["response"] * unit):
                stream.write(f"{'frequency_hz' if key == 'f' else 'delay_s'},{time * 1e9:.5f},{value:.6e}\n")


def supply_bench(runner):
    band, v_lock, kv, code, p = supply.lock_loop(runner)
    emit("band", band, "the band the search keeps for 5 GHz")
    emit("v_lock", v_lock, "vctrl at 5 GHz in that band, V, held")
    bias = runner.bias if runner.bias is not None else runner.set_bias(ring.bias_point(runner))

    # static pushing, bias on transistors, each supply from its own operating point
    found, held = {}, {}
    for sign, tag in ((-1, "low"), (1, "high")):
        moved = supply.at_supply(runner, runner.vdd + sign * SPAN, tag)
        found[tag], _ = static_frequency(moved, band, v_lock, 0.85 * F_TARGET, f"supply_static_{tag}")
        # nbias and vref held at the bias's operating point (model/supply.py): the bias's own share is the difference
        held[tag] = ring.ring_pairs(moved, [(band, v_lock)], f"supply_held_{tag}", guess=0.85 * F_TARGET,
                                    bias=bias)[0]
    static = supply.pushing(found["low"], found["high"], runner.vdd - SPAN, runner.vdd + SPAN)
    emit("f_low_ghz", found["low"] / 1e9, f"vdd {runner.vdd - SPAN:.3f} V, bias on transistors, settled")
    emit("f_high_ghz", found["high"] / 1e9, f"vdd {runner.vdd + SPAN:.3f} V")
    emit("push_pct_per_v", 100 * abs(static) / F_TARGET, f"static pushing {static / 1e9:.4f} GHz/V, as a share of 5 GHz")
    held_push = supply.pushing(held["low"], held["high"], runner.vdd - SPAN, runner.vdd + SPAN)
    emit("push_held_pct_per_v", 100 * held_push / F_TARGET, "the same with nbias and vref held at the bias's operating point")

    pole, poles = slow_pole(runner, band, v_lock)
    emit("slow_pole_khz", pole / 1e3, "the highest of the bias's filters (" + ", ".join(
        f"{expression} {value / 1e3:.1f} kHz" for expression, value in poles.items()) + ")")

    # the step: vring at its running level, the bank's off units at their settled offsets
    key = ring.level_key(runner, None, bias, 0, "")
    vring = ring.level_guess(runner, key, v_lock)
    offsets = loopruns.bank_offsets(runner, band, v_lock)
    period = 1.0 / F_TARGET
    t_step = PRE_PERIODS * period
    run = step_run(runner, "supply_step", band, v_lock, vring, offsets, t_step, (PRE_PERIODS + POST_PERIODS) * period)
    step = step_response(*run, t_step)
    write_csv(runner.dir / "supply_step.csv", step)
    fast, delay = step["f"], step["d"]
    emit("step_pre_ghz", fast["pre"] / 1e9, f"the ring before the step, drift {fast['pre_drift'] / 1e3:.1f} kHz across "
                                           f"its last {FLAT_PERIODS} periods")
    emit("step_settled_pct_per_v", 100 * fast["settled"] / F_TARGET, "the fast paths' pushing, the step's settled value")
    emit("step_settle_ns", 1e9 * settle_time(fast["times"], fast["response"]), "frequency within 5 % of it")
    emit("delay_pre_ps", delay["pre"] * 1e12, "clk_out after the ring edge that starts it")
    emit("delay_ps_per_v", delay["settled"] * 1e12, "clk_out's delay per volt of vdd, settled")
    emit("delay_settle_ns", 1e9 * settle_time(delay["times"], delay["response"]), "delay within 5 % of it")

    def pushing_of(f):
        return supply.joined_pushing(f, supply.step_to_response(fast["times"], fast["response"], f), fast["settled"],
                                     static, pole)

    def delay_of(f):
        return supply.step_to_response(delay["times"], delay["response"], f)

    def none(f):
        return np.zeros(np.shape(f), complex)

    jitter = supply.folded_jitter_s(p, pushing_of, delay_of)
    emit("jitter_freq_ps_per_mv", supply.folded_jitter_s(p, pushing_of, none) * 1e12, "the frequency path alone")
    emit("jitter_delay_ps_per_mv", supply.folded_jitter_s(p, none, delay_of) * 1e12, "the delay path alone")
    emit("jitter_ps_per_mv", jitter * 1e12, "1 mV rms of white vdd noise, 100 kHz..100 MHz, through the sampled loop")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
