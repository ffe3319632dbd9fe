"""The `half` bench: skew between clk_half and clk_out at their 20 fF trees, clk_half's shortest
pulse over one rise and one fall of half_en, and the supply current of div2 and clk_half's halfbuf.

clkbuf is driven at exactly the lock frequency (5 GHz and 3 GHz, N = 20 and 12) by two antiphase
sine waves at the ring's own swing (0 to VRING_OF_VDD of vdd, model/ring.py) through SOURCE_OHM each,
in place of the ring: a ring at a band and vctrl of that frequency would need the band search and a
solve at every corner first, and the skew and pulses depend on clkbuf's edges, not on the ring. The
sines start at their mean, so the coupling capacitors start settled. clk_out carries the divider's
first two div23 cells, as in the core.

Run A (5 GHz) and run C (3 GHz) raise half_en at the start and read the skew after SKIP clk_half
periods. Run B (5 GHz) raises half_en and lowers it again each at the instant clk_local (div2's clock)
rises through vdd/2 in run A, where the first retiming flop samples, the worst phase for it; the
shortest pulse of clk_half over the run is read as a share of the clk_out period.
"""

import numpy as np

import outstage
from ring import VRING_OF_VDD
from spice import Failed, emit, finer, inner_nodes, rises, subcircuits, wrdata

SOURCE_OHM = 1e3
SKIP = 2            # clk_half periods let go after half_en rises (run C) or after its first (run B)
READ = 3            # clk_half periods whose rising edges are read for the skew
STEP = 2e-12       # largest step: at 4 ps (50 a period at 5 GHz) runs stopped short at ff on outp
# gear, as the duty bench runs the divider (doc/notes/div-trap-abort.md); 1e-16 C halves the run
# against 1e-18 and moved the skew by 0.03 ps at tt; a run that stops short is made again at 1e-18
HALF_OPTIONS = (".options method=gear chgtol=1e-16", ".options method=gear chgtol=1e-18")
CLOCK_EDGES = 4     # clk_local edges timed in run A
# run B: half_en rises on clk_local's RISE_EDGE-th edge, falls HIGH_EDGES edges later, and the run
# ends TAIL_EDGES after the fall
RISE_EDGE = 3
HIGH_EDGES = 10
TAIL_EDGES = 4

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
{enable}
* the divider's first two cells on clk_out, dividing by 2
xdiv clk_out vdd 0 mo co vdd 0 div23
Cwco co 0 {{0.5f*wlscale*cscale}}
xnext co vdd 0 mo2 co2 vdd 0 div23
{hold}
.options rshunt=1e9
{options}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata {name}.txt v(clk_out) v(clk_half) v(clk_local) v(half_en) i(vhalf)
.endc
"""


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


def run(runner, f, edges, stop, name):
    """One transient at clock frequency f, half_en moving at `edges`; (t, [clk_out, clk_half, clk_local, half_en,
    i(vhalf)])."""
    parts = subcircuits(runner.cells.read_text())
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                     for cell in ("xdiv", "xnext"))
    body = DECK.format(mid=VRING_OF_VDD / 2, f=f, ohm=SOURCE_OHM,
                       stage=outstage.stage(clk_out="clk_out", clk_half="clk_half", half_vdd="vdd_half"),
                       enable=outstage.half_en(edges=edges), hold=hold, step=STEP,
                       stop=stop, name=name, options="OPTIONS")
    tag = finer(runner, name, body, HALF_OPTIONS)
    return wrdata(runner.dir / f"{tag}.txt", 5)


def read_skew(t, clk_out, clk_half, vdd, f, skip, name):
    """READ signed skews from the clk_half rising edge after `skip` of them."""
    half_rises = rises(t, clk_half, vdd / 2)
    if len(half_rises) < skip + READ:
        raise Failed(f"run {name}: clk_half rose {len(half_rises)} times, {skip + READ} needed")
    return skews(t, clk_out, clk_half, vdd / 2, start=half_rises[skip] - 0.25 / f)[:READ]


def half_bench(runner):
    f = 5e9
    t, (_, _, clk_local, _, _) = run(runner, f, (), (CLOCK_EDGES + 0.5) / f, "half_clock")
    clock = rises(t, clk_local, runner.vdd / 2)
    if len(clock) < CLOCK_EDGES:
        raise Failed(f"run half_clock: clk_local rose {len(clock)} times, {CLOCK_EDGES} needed")
    # later edges by the last period timed; half_en's drive crosses vdd/2 half an edge after its start,
    # and its 1 kOhm and 0.5 fF add under 1 ps
    period = clock[-1] - clock[-2]
    rise, fall = (clock[-1] + (k - len(clock) + 1) * period - outstage.EN_EDGE / 2
                  for k in (RISE_EDGE, RISE_EDGE + HIGH_EDGES))
    t, (clk_out, clk_half, _, _, current) = run(runner, f, (rise, fall), fall + (TAIL_EDGES + 0.5) / f, "half_n20")
    found = {20: read_skew(t, clk_out, clk_half, runner.vdd, f, 1, "half_n20")}
    drawn = {20: supply_current(t, current, clk_half, runner.vdd / 2, rise, fall)}
    widths = pulses(t, clk_half, runner.vdd, start=rise)
    emit("pulses", len(widths), "whole high and low pulses of clk_half over half_en's rise and fall (run half_n20)")
    emit("pulse_min_pct", 100 * float(np.min(widths)) * f, "shortest of them, as a share of the clk_out period")
    if np.max(clk_half[t > fall + 3 / f]) > runner.vdd / 2:
        raise Failed("run half_n20: clk_half is not parked low three clk periods after half_en falls")
    f = 3e9
    t, (clk_out, clk_half, _, _, current) = run(runner, f, (outstage.EN_RISE,), (2 * (SKIP + READ) + 3.5) / f, "half_n12")
    found[12] = read_skew(t, clk_out, clk_half, runner.vdd, f, SKIP, "half_n12")
    drawn[12] = supply_current(t, current, clk_half, runner.vdd / 2, rises(t, clk_half, runner.vdd / 2)[SKIP])
    for n, values in found.items():
        emit(f"skew_n{n}_ps", 1e12 * largest(values),
             f"clk_half after clk_out at N = {n}, the largest of {len(values)} edges (run half_n{n})")
    emit("skew_ps", 1e12 * abs(largest(np.concatenate(list(found.values())))),
         "largest distance between a clk_half edge and its clk_out edge, N = 20 and 12")
    spans = {20: "over half_en's enabled span", 12: f"from clk_half's rise number {SKIP + 1} to the run's end"}
    for n, amps in drawn.items():
        emit(f"half_ua_n{n}", 1e6 * amps, f"supply current of div2 and clk_half's halfbuf, clk_half at {n / 8:g} GHz, "
             f"mean of the whole clk_half periods {spans[n]} (run half_n{n})")
        emit(f"half_uw_n{n}", 1e6 * amps * runner.vdd, f"the same as power at vdd {runner.vdd:g} V")
    emit("half_cpu_s", sum(runner.seconds.values()), "the bench's ngspice seconds")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
