"""The `half` bench: skew between clk_half and clk_out at their 20 fF trees, clk_half's shortest
pulse over one rise and one fall of half_en placed where div2's first retiming flop decides, and the
supply current of div2 and clk_half's halfbuf.

clkbuf is driven at exactly the lock frequency (5 GHz and 3 GHz, N = 20 and 12) by two antiphase
sine waves at the ring's own swing (0 to VRING_OF_VDD of vdd, benches/ring.py) through SOURCE_OHM each,
in place of the ring: a ring at a band and vctrl of that frequency would need the band search and a
solve at every corner first, and the skew and pulses depend on clkbuf's edges, not on the ring. The
sines start at their mean, so the coupling capacitors start settled, and the stage starts from its
.nodeset with clk_local low (benches/outstage.py, `guess`).

The skew runs (5 and 3 GHz) raise half_en once, early, with clk_out carrying the divider's first
two div23 cells as in the core, and read the skew a few clk_half periods on. The enable runs leave
the divider out: it sits past clkdly and halfbuf, so it reaches neither clk_local nor clk_half, and
it doubled their cost. r1, the first retiming flop, takes a rising half_en only once div2's clear has
let go, so it decides tens of ps before clk_local's crossing (doc/notes/half-bench-decision-instant.md).
A bisection over SEARCH_RUNS short runs finds, for the rise and for the fall together, the delay of
half_en against clk_local at which r1 passes from taking the move on that edge to taking it on the
next. The last of these runs is the enable run itself, both edges in the middle of the brackets the
others left, and it runs on past the delayed clear.
"""

import numpy as np

import outstage
from ring import VRING_OF_VDD
from spice import Failed, emit, finer, inner_nodes, rises, subcircuits, wrdata

SOURCE_OHM = 1e3
SKIP = 2            # clk_half periods let go after half_en rises in the skew run at 3 GHz (one at 5 GHz)
READ = 3            # clk_half periods whose rising edges are read for the skew
STEP = 2e-12       # largest step: at 4 ps (50 a period at 5 GHz) runs stopped short at ff on outp
# gear, as the duty bench runs the divider (doc/notes/div-trap-abort.md); 1e-16 C halves the run
# against 1e-18 and moved the skew by 0.03 ps at tt; a run that stops short is made again at 1e-18
HALF_OPTIONS = (".options method=gear chgtol=1e-16", ".options method=gear chgtol=1e-18")
# half_en from a flop on ref_clk: 10 ps edges through its output resistance
EDGE = 10e-12
# enable runs: half_en rises at r1's decision on clk_local's rise number RISE_EDGE (from 0) and falls
# at it HIGH_EDGES rises later, so that clk_half gives high and low pulses between
RISE_EDGE = 1
HIGH_EDGES = 4
# r1's decision: half_en's mid-crossing against the clk_local rise, searched between these delays
SEARCH_SPAN = (-72e-12, 24e-12)
SEARCH_RUNS = 9
# div2's clear comes 2.1 to 4.6 ns after half_en falls (ff to ss, -40 C); the enable run goes on past it
CLEAR_WAIT = 6e-9
TAIL_EDGES = 3      # clk periods the enable run must go on after the clear

WAVES = "v(clk_out) v(clk_half) v(clk_local) v(half_en) i(vhalf)"
FLOP = "v(xdiv2.r1q) v(xdiv2.clr)"

DECK = """
vsup vdd 0 {{vdd}}
* div2 and clk_half's halfbuf on a supply of their own, for their current
vhalf vdd_half 0 {{vdd}}
vp sp 0 sin({{{mid}*vdd}} {{{mid}*vdd}} {f:.6e} 0 0 0)
vn sn 0 sin({{{mid}*vdd}} {{{mid}*vdd}} {f:.6e} 0 0 180)
rp sp outp {ohm:g}
rn sn outn {ohm:g}
Cwp outp 0 {{0.5f*wlscale*cscale}}
Cwn outn 0 {{0.5f*wlscale*cscale}}
{stage}
{guess}
{enable}
{divider}
.options rshunt=1e9
{options}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata {name}.txt {waves}
wrdata {name}_flop.txt {flop}
.endc
"""

DIVIDER = """* the divider's first two cells on clk_out, dividing by 2
xdiv clk_out vdd 0 mo co vdd 0 div23
Cwco co 0 {{0.5f*wlscale*cscale}}
xnext co vdd 0 mo2 co2 vdd 0 div23
{hold}"""


def skews(t, clk_out, clk_half, level, start=0.0):
    """Signed delay (s) of each rising edge of clk_half after `start` from the nearest rising edge of
    clk_out. Failed with no such edge, or with fewer than two clk_out edges."""
    t, clk_out, clk_half = (np.asarray(x, dtype=float) for x in (t, clk_out, clk_half))
    if t.ndim != 1 or t.shape != clk_out.shape or t.shape != clk_half.shape or len(t) < 4 \
            or not (np.all(np.isfinite(clk_out)) and np.all(np.isfinite(clk_half))):
        raise Failed("skews: a record of times and finite values of both clocks is needed")
    out, half = rises(t, clk_out, level), rises(t, clk_half, level)
    half = half[half >= start]
    if len(out) < 2 or len(half) < 1:
        raise Failed("skews: no rising edge of clk_half after the start, or too few of clk_out")
    return np.array([edge - out[np.argmin(np.abs(out - edge))] for edge in half])


def largest(values):
    """The value of greatest magnitude, with its sign; Failed with none."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise Failed("largest: no finite values")
    return float(values[np.argmax(np.abs(values))])


def pulses(t, v, vdd, start=0.0, stop=None):
    """Every whole high and low pulse (s) of v between its first and last crossing of vdd/2 after
    `start` (and before `stop`): the parked levels around them are not pulses. A pulse that does not
    pass a fifth of vdd from the rail it heads for exactly once each way (a runt, or one with a dip in
    it) counts as 0. Failed with fewer than two crossings."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise Failed("pulses: a record of increasing times and finite values is needed")
    keep = (t >= start) & (t <= (t[-1] if stop is None else stop))
    t, v = t[keep], v[keep]
    up, down = rises(t, v, vdd / 2), rises(t, -v, -vdd / 2)
    edges = sorted([(x, 1) for x in up] + [(x, -1) for x in down])
    if len(edges) < 2:
        raise Failed("pulses: fewer than two crossings of vdd/2")
    found = []
    for (a, sense), (b, _) in zip(edges[:-1], edges[1:]):
        first, last = np.searchsorted(t, a) - 1, np.searchsorted(t, b) + 1
        level = 0.8 * vdd if sense > 0 else 0.2 * vdd
        passes = len(rises(t[first:last], v[first:last], level)) + len(rises(t[first:last], -v[first:last], -level))
        found.append(b - a if passes == 2 else 0.0)
    return np.array(found)


def supply_current(t, current, clock, level, start, stop=None):
    """Mean current (A) drawn from a supply source whose ngspice branch current is `current` (negative
    while it delivers), over the whole periods of `clock` between its first rise through `level` at or
    after `start` and its last rise at or before `stop`. Failed without one whole period."""
    t, current, clock = (np.asarray(x, dtype=float) for x in (t, current, clock))
    if t.ndim != 1 or t.shape != current.shape or t.shape != clock.shape or len(t) < 4 \
            or not (np.all(np.isfinite(current)) and np.all(np.isfinite(clock))) or np.any(np.diff(t) <= 0):
        raise Failed("supply_current: a record of increasing times and finite values of current and clock is needed")
    edges = rises(t, clock, level)
    edges = edges[(edges >= start) & (edges <= (t[-1] if stop is None else stop))]
    if len(edges) < 2:
        raise Failed("supply_current: no whole period of the clock in the window")
    first, last = edges[0], edges[-1]
    inside = (t > first) & (t < last)
    x = np.concatenate([[first], t[inside], [last]])
    y = np.concatenate([[np.interp(first, t, current)], current[inside], [np.interp(last, t, current)]])
    return -float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))) / (last - first)


def decisions(trial, spans, runs):
    """Bisection, side by side, of the delays of `spans` (early, late), each between a delay at which
    the flop takes the enable's move on its clock edge and one at which it takes it on the next.
    trial(delays) makes one run of all of them and returns, for each, True where it was taken on the
    edge. Returns one (taken, not taken) pair a delay, both tried. Failed where a delay never gave one
    of the two answers (its instant lies outside its span) or a trial does not answer each delay."""
    if runs < 1 or not spans or any(not early < late for early, late in spans):
        raise Failed("decisions: each span must run from an early delay to a later one, over at least one run")
    bounds = [list(span) for span in spans]
    seen = [set() for _ in spans]
    for _ in range(runs):
        middles = tuple((early + late) / 2 for early, late in bounds)
        answers = trial(middles)
        if not isinstance(answers, (tuple, list)) or len(answers) != len(spans) \
                or any(not isinstance(answer, (bool, np.bool_)) for answer in answers):
            raise Failed(f"decisions: the trial at {middles} did not answer each delay with taken or not")
        for bound, found, middle, answer in zip(bounds, seen, middles, answers):
            bound[0 if answer else 1] = middle
            found.add(bool(answer))
    for (early, late), found in zip(spans, seen):
        if len(found) < 2:
            raise Failed(f"decisions: every trial between {early * 1e12:g} and {late * 1e12:g} ps was "
                         f"{'taken on its edge' if True in found else 'taken on the next'}; the instant lies outside")
    return [tuple(bound) for bound in bounds]


def taken(t, q, clock, edge, rising, vdd):
    """Whether a flop with output q took its input's move (rising or falling) on the clock rise number
    `edge` of the times `clock`, or before it: q's level at the next rise, where the next flop samples
    it. Failed where q had already moved at rise `edge`, or is still undecided at the next one."""
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    if t.ndim != 1 or t.shape != q.shape or len(t) < 4 or not np.all(np.isfinite(q)) or np.any(np.diff(t) <= 0):
        raise Failed("taken: a record of increasing times and finite values is needed")
    if len(clock) < edge + 2 or clock[edge + 1] > t[-1]:
        raise Failed(f"taken: the record holds {len(clock)} clock rises, {edge + 2} needed")
    before, after = np.interp(clock[edge], t, q) / vdd, np.interp(clock[edge + 1], t, q) / vdd
    early = before > 0.2 if rising else before < 0.8
    if early:
        raise Failed(f"taken: the flop's output was at {before:.2f} vdd at clock rise {edge}, before the move")
    if 0.2 < after < 0.8:
        raise Failed(f"taken: the flop's output was still at {after:.2f} vdd at clock rise {edge + 1}")
    return bool((after > 0.5) == rising)


def clock_to_output(t, q, clock, edge, rising, vdd):
    """Delay (s) from the clock rise that a flop took its input on (number `edge`, or the next) to its
    output's crossing of vdd/2."""
    moved = rises(t, q, vdd / 2) if rising else rises(t, -np.asarray(q), -vdd / 2)
    took = clock[edge] if taken(t, q, clock, edge, rising, vdd) else clock[edge + 1]
    after = moved[moved > took]
    if len(after) == 0:
        raise Failed("clock_to_output: the flop's output did not move after its clock edge")
    return float(after[0] - took)


def enable(edges):
    """half_en, low through the operating point, moving at each time of `edges` (its drive's start)."""
    level, now, points = ["0", "{vdd}"], 0, ["0 0"]
    for start in edges:
        points += [f"{start:.6e} {level[now]}", f"{start + EDGE:.6e} {level[1 - now]}"]
        now = 1 - now
    if not edges:
        points.append("1 0")
    return "\n".join([f"vhen hen_drive 0 pwl({' '.join(points)})",
                      f"rhen hen_drive half_en {outstage.EN_SOURCE_OHM:g}",
                      "Cw_hen half_en 0 {0.5f*wlscale*cscale}"])


def run(runner, f, edges, stop, name, divider):
    """One transient at clock frequency f, half_en's drive moving at `edges`, with or without the
    divider on clk_out; (t, [clk_out, clk_half, clk_local, half_en, i(vhalf), r1q, clr])."""
    hold = ""
    if divider:
        parts = subcircuits(runner.cells.read_text())
        hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                         for cell in ("xdiv", "xnext"))
    body = DECK.format(mid=VRING_OF_VDD / 2, f=f, ohm=SOURCE_OHM,
                       stage=outstage.stage(clk_out="clk_out", clk_half="clk_half", half_vdd="vdd_half"),
                       guess=outstage.guess(runner.vdd), enable=enable(edges),
                       divider=DIVIDER.format(hold=hold) if divider else "* clk_out's divider left out",
                       step=STEP, stop=stop, name=name, waves=WAVES, flop=FLOP, options="OPTIONS")
    tag = finer(runner, name, body, HALF_OPTIONS)
    t, waves = wrdata(runner.dir / f"{tag}.txt", 5)
    flop_t, flop = wrdata(runner.dir / f"{name}_flop.txt", 2)
    if not np.array_equal(flop_t, t):
        raise Failed(f"run {tag}: its two records do not share their times")
    return t, waves + flop


def read_skew(t, clk_out, clk_half, vdd, f, skip, name):
    """READ signed skews from the clk_half rising edge after `skip` of them."""
    half_rises = rises(t, clk_half, vdd / 2)
    if len(half_rises) < skip + READ:
        raise Failed(f"run {name}: clk_half rose {len(half_rises)} times, {skip + READ} needed")
    return skews(t, clk_out, clk_half, vdd / 2, start=half_rises[skip] - 0.25 / f)[:READ]


def half_bench(runner):
    vdd, f = runner.vdd, 5e9
    fall_edge = RISE_EDGE + HIGH_EDGES

    # clk_local's rises, later ones by the last period timed
    t, waves = run(runner, f, (), (RISE_EDGE + 2.5) / f, "half_clock", divider=False)
    clock = rises(t, waves[2], vdd / 2)
    if len(clock) < RISE_EDGE + 2:
        raise Failed(f"run half_clock: clk_local rose {len(clock)} times, {RISE_EDGE + 2} needed")
    period = clock[-1] - clock[-2]
    nominal = (clock[RISE_EDGE], clock[-1] + (fall_edge - len(clock) + 1) * period)

    # r1's decision instants, rise and fall together; the last trial is the enable run itself, which
    # goes on past the delayed clear
    record = {}

    def trial(delays):
        last = len(record) == SEARCH_RUNS - 1
        name = "half_n20" if last else f"half_search{len(record)}"
        edges = tuple(edge + delay - EDGE / 2 for edge, delay in zip(nominal, delays))
        stop = nominal[1] + (CLEAR_WAIT if last else 1.25 * period)
        record[name] = run(runner, f, edges, stop, name, divider=False)
        t, waves = record[name]
        clock = rises(t, waves[2], vdd / 2)
        return (taken(t, waves[5], clock, RISE_EDGE, True, vdd), taken(t, waves[5], clock, fall_edge, False, vdd))

    found = decisions(trial, [SEARCH_SPAN, SEARCH_SPAN], SEARCH_RUNS)
    t, (clk_out, clk_half, clk_local, enabled, _, r1q, clear) = record["half_n20"]
    clock = rises(t, clk_local, vdd / 2)
    moves = (rises(t, enabled, vdd / 2), rises(t, -enabled, -vdd / 2))
    if len(moves[0]) != 1 or len(moves[1]) != 1:
        raise Failed("run half_n20: half_en did not rise and fall once each")
    for (early, late), sense, edge, rising, moved in zip(found, ("rise", "fall"), (RISE_EDGE, fall_edge), (True, False),
                                                         (moves[0][0], moves[1][0])):
        emit(f"r1_{sense}_lead_ps", 1e12 * (clock[edge] - moved),
             f"half_en's {sense} crossing before clk_local's rise number {edge} in run half_n20, the last of "
             f"{SEARCH_RUNS} runs that bracket r1's decision")
        emit(f"r1_{sense}_bracket_ps", 1e12 * (late - early), "the width of their last bracket, one end run half_n20")
        emit(f"r1_{sense}_taken_edge", edge + (0 if taken(t, r1q, clock, edge, rising, vdd) else 1),
             "the clk_local rise on which r1 took it in run half_n20")
        emit(f"r1_{sense}_cq_ps", 1e12 * clock_to_output(t, r1q, clock, edge, rising, vdd), "r1's clock to output there")
    start = moves[0][0]
    widths = pulses(t, clk_half, vdd, start=start)
    emit("pulses", len(widths), "whole high and low pulses of clk_half over half_en's rise and fall (run half_n20)")
    emit("pulse_min_pct", 100 * float(np.min(widths)) * f, "shortest of them, as a share of the clk_out period")
    cleared = rises(t, clear, vdd / 2)
    cleared = cleared[cleared > moves[1][0]]
    if len(cleared) == 0 or cleared[0] > t[-1] - TAIL_EDGES / f:
        raise Failed(f"run half_n20: div2's delayed clear did not come {TAIL_EDGES} clk periods before the run's end")
    emit("clear_ns", 1e9 * (cleared[0] - moves[1][0]), "div2's clear after half_en falls (run half_n20)")
    # r1 takes the fall on the next edge at the latest, r2 one later and the toggle flop parks on the third
    if np.max(clk_half[t > moves[1][0] + 4 / f]) > vdd / 2:
        raise Failed("run half_n20: clk_half is not parked low from four clk periods after half_en falls "
                     "to the run's end, past the delayed clear")

    # skew and supply current, clk_out carrying its divider. At 5 GHz half_en rises half a period after
    # clk_local's rise RISE_EDGE, so clk_half meets the phase of the divider's divide-by-2 that it met
    # before the search; clk_out's delay alternates by about 0.1 ps with that phase, and the other one
    # reads 0.06 ps less at tt.
    found, drawn = {}, {}
    for n, f, edge, skip in ((20, 5e9, nominal[0] + period / 2, 1), (12, 3e9, outstage.EN_RISE, SKIP)):
        name = f"half_skew_n{n}"
        t, (clk_out, clk_half, _, _, current, _, _) = run(runner, f, (edge,), edge + (2 * (skip + READ) + 3.5) / f,
                                                          name, divider=True)
        found[n] = read_skew(t, clk_out, clk_half, vdd, f, skip, name)
        drawn[n] = supply_current(t, current, clk_half, vdd / 2, rises(t, clk_half, vdd / 2)[skip])
    for n, values in found.items():
        emit(f"skew_n{n}_ps", 1e12 * largest(values),
             f"clk_half after clk_out at N = {n}, the largest of {len(values)} edges (run half_skew_n{n})")
    emit("skew_ps", 1e12 * abs(largest(np.concatenate(list(found.values())))),
         "largest distance between a clk_half edge and its clk_out edge, N = 20 and 12")
    for n, amps in drawn.items():
        emit(f"half_ua_n{n}", 1e6 * amps, f"supply current of div2 and clk_half's halfbuf, clk_half at {n / 8:g} GHz, "
             f"mean of the whole clk_half periods from the first skew read to the run's end (run half_skew_n{n})")
        emit(f"half_uw_n{n}", 1e6 * amps * vdd, f"the same as power at vdd {vdd:g} V")
    emit("half_cpu_s", sum(runner.seconds.values()), "the bench's ngspice seconds")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
