"""The `mmd_slow` bench (DR-22): the divider counting N from the slowest clock of a band search.

The search counts at hold's level of vctrl with hold high; its slowest trial is band 15. The ring is
run there once (benches/ring.py) for its frequency, and that frequency reaches the divider from a
200 Ohm source with 20 ps edges (clk_out's driver, halfbuf's last stage) into the 20 fF tree; driven
through clkbuf the run needed 1 ps steps and about three times the CPU
(doc/notes/mmd-slow-bench-cost.md). One transient steps the program bits through N = 12..20; after
each change one divided period is let go and the next ones are counted in clk periods.
`mmd_wrong_periods` counts every divided period that is not N clocks long, and every period missing
from the count.
"""

import numpy as np

import pump
import ring
from spice import ROOT, Failed, emit, inner_nodes, rises, short_stop, subcircuits, wrdata

CODE = 15                      # slowest band
RATIOS = tuple(range(12, 21))
START = 2.0                    # divided periods let go at power-up (doc/notes/div-mmd-startup-count.md)
SETTLE = 1.0                   # divided periods let go after each change of N: a change can leave one short period
COUNTED = 3                    # divided periods counted at each N
EDGE = 20e-12
STEPS = ("5p", "2p", "1p")     # largest steps; a run that aborts is made again at the next

DECK = """
vsup vdd 0 {{vdd}}
* clk_out's driver: halfbuf's last stage (34 and 32 fins) as 200 Ohm behind 20 ps edges
vsrc src 0 PULSE(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {high:.4e} {period:.4e})
Rsrc src clk 200
Cwc clk 0 {{2f*wlscale*cscale}}
Ctree clk 0 20f
{bits}
xmmd clk p0 p1 p2 p3 ext fb vdd 0 mmd
Cwfb fb 0 {{0.5f*wlscale*cscale}}
* the PFD's receiver as the load on fb
NPL fbl fb vdd vdd pmos_lvt nfin=2 l=20n
NNL fbl fb 0 0 nmos_lvt nfin=2 l=20n
Cwfbl fbl 0 {{0.15f*wlscale*cscale}}
* the divider's dynamic nodes have no DC path: held at 0 V through the operating point
{hold}
.options rshunt=1e9
.options method=gear chgtol=1e-16
.tran STEP {stop:.4e} 0 STEP
.control
run
wrdata {name}.txt v(clk) v(fb)
.endc
"""


def program(ratio):
    """(p0, p1, p2, p3, ext) of the divider for N = ratio (cells/mmd.sp)."""
    if not 8 <= ratio <= 31:
        raise Failed(f"the divider has no setting for N = {ratio}")
    ext = int(ratio >= 16)
    rest = ratio - 8 - 8 * ext
    return tuple((rest >> bit) & 1 for bit in range(4)) + (ext,)


def schedule(period, ratios=RATIOS, start=START, settle=SETTLE, counted=COUNTED):
    """[(N, change, read_from, read_to)] in seconds: when each N is set and the window it is read in."""
    found, t = [], 0.0
    for k, ratio in enumerate(ratios):
        lead = (start if k == 0 else 0.0) + settle
        found.append((ratio, t, t + lead * ratio * period, t + (lead + counted + 1) * ratio * period))
        t = found[-1][3]
    return found


def bit_sources(plan, edge=20e-12):
    """PWL sources of the program bits that follow the plan's changes."""
    lines = []
    for bit, name in enumerate(("p0", "p1", "p2", "p3", "ext")):
        level = program(plan[0][0])[bit]
        points = [f"0 {level}"]
        for ratio, change, _, _ in plan[1:]:
            new = program(ratio)[bit]
            if new != level:
                points += [f"{change:.4e} {level}", f"{change + edge:.4e} {new}"]
                level = new
        scaled = " ".join(f"{p.split()[0]} {{{p.split()[1]}*vdd}}" for p in points)
        lines.append(f"v{name} {name} 0 pwl({scaled})")
        lines.append(f"Cw{name} {name} 0 {{0.5f*wlscale*cscale}}")
    return "\n".join(lines)


def counts(t, clk, fb, level, plan, counted=COUNTED):
    """{N: [clk periods in each divided period read]} and the number of wrong or missing periods.

    A divided period runs from one rising edge of fb to the next, both inside N's window; its length
    is the count of clk's rising edges after the first and up to the second."""
    t, clk, fb = (np.asarray(x, dtype=float) for x in (t, clk, fb))
    if t.ndim != 1 or len(t) < 3 or clk.shape != t.shape or fb.shape != t.shape:
        raise Failed("the divider run gave no usable waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(fb)) and np.all(np.diff(t) > 0)):
        raise Failed("the divider run's waveform is not a finite, rising time series")
    clocks, divided = rises(t, clk, level), rises(t, fb, level)
    if t[-1] < plan[-1][3] * 0.999:
        raise Failed(f"the divider run stopped at {t[-1] * 1e9:.2f} ns, before its last window ({plan[-1][3] * 1e9:.2f} ns)")
    found, wrong = {}, 0
    for ratio, _, low, high in plan:
        if np.count_nonzero((clocks > low) & (clocks <= high)) < ratio:
            raise Failed(f"no clock in N = {ratio}'s window")
        edges = divided[(divided > low) & (divided <= high)]
        lengths = [int(np.count_nonzero((clocks > a) & (clocks <= b))) for a, b in zip(edges[:-1], edges[1:])]
        found[ratio] = lengths
        wrong += sum(length != ratio for length in lengths) + max(0, counted - len(lengths))
    return found, wrong


def run(runner, frequency, name="mmd_slow"):
    """The divider's transient at clock `frequency`; returns (plan, t, clk, fb)."""
    period = 1.0 / frequency
    plan = schedule(period)
    parts = subcircuits(runner.cells.read_text() + "\n" + (ROOT / "cells/mmd.sp").read_text())
    nodes = inner_nodes(parts, "mmd", "xmmd.")
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in nodes[k:k + 8]) for k in range(0, len(nodes), 8))
    body = DECK.format(edge=EDGE, high=period / 2 - EDGE, period=period, bits=bit_sources(plan), hold=hold,
                       stop=plan[-1][3] + 0.5 * period, name=name)
    for k, step in enumerate(STEPS):
        tag = name if k == 0 else f"{name}_{step}"
        try:
            runner.run(tag, body.replace("STEP", step).replace(f"wrdata {name}.txt", f"wrdata {tag}.txt"),
                       includes=("cells/mmd.sp",))
            break
        except Failed as error:
            if k == len(STEPS) - 1:
                raise
            print(f"run {tag} stopped short at a {step} step ({short_stop(tag, error)}); again at {STEPS[k + 1]}")
    t, (clk, fb) = wrdata(runner.dir / f"{tag}.txt", 2)
    return plan, t, clk, fb


def mmd_slow_bench(runner):
    """mmd_wrong_periods at the corner: hold's level, band 15's frequency there, then the divider."""
    v_hold = pump.hold_level(runner)
    emit("hold_v", v_hold, "hold's level of vctrl (pump operating point)")
    frequency = ring.ring_pairs(runner, [(CODE, v_hold)], "mmd_slow_ring", guess=1.5e9, hold=1)[0]
    emit("f_clk_ghz", frequency / 1e9, f"band {CODE} at hold's level, hold high: the search's slowest trial")
    plan, t, clk, fb = run(runner, frequency)
    found, wrong = counts(t, clk, fb, runner.vdd / 2, plan)
    for ratio, lengths in found.items():
        print(f"at N {ratio}, divided periods of " + ", ".join(str(n) for n in lengths) + " clk periods")
    emit("mmd_wrong_periods", wrong, f"divided periods not N clk long or missing, N = 12..20, {COUNTED} each")
    print("run times (s): " + ", ".join(f"{key} {seconds:.0f}" for key, seconds in runner.seconds.items()))
