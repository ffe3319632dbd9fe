"""The loop bench's transistor runs (DR-11): run A, the settling run (bias, pfd, cp, lpf on transistors,
ring and dividers behavioural, fitted at the corner), and run B, ten reference cycles on transistors
alone, started in lock; the lock test over both (DR-14, DR-17), the comparison of run A's step with
model/loop.py (step_agreement); and the whole transistor loop, run by hand for its run time."""

import re
import time

import numpy as np

import icp_table
import outstage
from spice import (BANDS, FREF, N_LOOP, OPTIONS, ROOT, SETTLE_OPTIONS, START_TOLERANCE_PS, STEP_PS, V_MID, WINDOW,
                   Failed, code_bits, short_stop, emit, inner_nodes, ladder, node_voltages, rises, subcircuits, wrdata)
from ring import (RING_BODY, bias_point, cubic_slope, cubic_through, find_band, hold_level, ic_lines,
                  level_guess, level_key, ring_sweep, solve, start_levels)


N_RANGE = (12, 20)  # the specification's division ratios, every one a setting of the loop bench


def check_n(n):
    """n as an int within N_RANGE; Failed otherwise."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not N_RANGE[0] <= n <= N_RANGE[1]:
        raise Failed(f"the loop bench's division ratio must be a whole number from {N_RANGE[0]} to {N_RANGE[1]}, not {n!r}")
    return int(n)


def ring_period(n):
    """One period of clk_out in lock at N = n (s)."""
    return 1.0 / (check_n(n) * FREF)


def pump_code(band, n=N_LOOP, path=None):
    """The pump code that the logic sets for N and the found band: its generated table's entry (DR-21)."""
    table, _, _ = icp_table.read_svh(path)
    return table[(n, band)]


def controls(runner, code, icode, n=N_LOOP, cp_en=1):
    """Sources for the static control pins: band, pump code, divider program, enables."""
    ext, program = (1, n - 16) if n >= 16 else (0, n - 8)
    lines = [f"vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(code_bits(code))]
    lines += [f"vi{k} i{k} 0 {{{(icode >> k) & 1}*vdd}}" for k in range(6)]
    lines += [f"vp{k} p{k} 0 {{{(program >> k) & 1}*vdd}}" for k in range(4)]
    lines += [f"vext ext 0 {{{ext}*vdd}}", f"vcpen cpen 0 {{{cp_en}*vdd}}", "vhold hold 0 0", "vben ben 0 {vdd}"]
    return "\n".join(lines)


REFERENCE = """
* The reference: a 0..vdd square at 250 MHz with 25 ps edges (10..90 %, tanh-shaped), behind 50 Ohm;
* its phase steps later by {step} in the middle of a low half-period, where the wave is flat. A
* B-source with no breakpoints: a PULSE source's breakpoints stopped runs at ff
* (doc/notes/loop-reference-breakpoint.md).
bref rsrc 0 V={{vdd}}/2*(1 + tanh({sharp}*sin(2*pi*({fref:.6e}*(time - {t0}) - (time > {tstep} ? {shift} : 0)))))
rs rsrc ref_in 50
"""
EDGE_SHARPNESS = 56.0  # tanh(g sin): 10..90 % in 2.197/(2 pi fref g) = 25 ps at 250 MHz


def reference(first_edge, step_s, step_after_edges):
    """A reference whose rising edges cross vdd/2 at first_edge + k 4 ns, delayed by step_s from the
    edge after the `step_after_edges`-th on."""
    tstep = first_edge + (step_after_edges - 1) / FREF + 0.75 / FREF
    return REFERENCE.format(step=f"{step_s * 1e12:.0f} ps", sharp=EDGE_SHARPNESS, fref=FREF, t0=f"{first_edge:.6e}",
                            tstep=f"{tstep:.6e}", shift=f"{step_s * FREF:.6e}")


def phase_errors(t_ref, t_fb):
    """fb minus ref for each ref edge, against the nearest fb edge (seconds)."""
    return np.array([t_fb[np.argmin(np.abs(t_fb - x))] - x for x in t_ref])


PFD_CLEAR = {"rq": 0, "fq": 0, "rqb": 1, "fqb": 1, "rm": 0, "fm": 0, "rmb": 1, "fmb": 1}  # parts of vdd


def pfd_reset(prefix):
    """.ic that starts the PFD's flip-flops cleared, slaves as the PFD's own bench does (benches/pfd.sp)
    and masters too: left to the operating point, they sit anywhere, and a set one fires the pump
    before the first edge (DR-14). A master left armed with its clock high (the divider's output
    starts high from the core's held start) sets its slave as soon as the .ic lets go: at ss the pump
    pulled vctrl down 36 mV before the first reference edge (doc/notes/loop-run-b-start.md)."""
    return ".ic " + " ".join(f"v({prefix}xpfd.{node})={{{part}*vdd}}" for node, part in PFD_CLEAR.items())


# Run A starts in lock (DR-41): the front from its own locked pre-runs (front_lock) and the divided
# clock at the static error they predict, so its first edges are already settled. Two edges go
# before the twelve that the static error is read over, and the run lasts 409 ns beyond its step,
# the stretch that the lock test and the step's comparison read (the filter's slow pole leaves about
# 5 ps of tail at 400 ns, DR-17).
LEAD_EDGES_A = 2
SPE_EDGES = 12
STEP_EDGE_A = LEAD_EDGES_A + SPE_EDGES
AFTER_STEP_NS = 409
SPE_SETTLED_PS = 0.5  # the most a straight line through those edges may move across them
# Run A's largest steps: 20 ps between pump events (the behavioural ring and divider are smooth, the
# transistor front is quiet there; the truncation-error control cuts the step at every edge), then
# the ladder of smaller steps behind it (doc/notes/loop-run-a-steps.md).
SETTLE_STEPS = ("20p", "5p", "2p", "1p")
FIRST_EDGE = 1e-9  # the first reference edge of runs A and of the front's pre-runs


def settle_ns(step_edge=STEP_EDGE_A):
    """Run A's length (ns): its step, a quarter period after edge `step_edge`, and AFTER_STEP_NS."""
    return (FIRST_EDGE + (step_edge - 1) / FREF + 0.75 / FREF) * 1e9 + AFTER_STEP_NS


def divided_phase(error):
    """ph0 of vcodiv_b that puts its divided edges `error` (s) after the reference's."""
    return (-(FIRST_EDGE + error) * FREF) % 1.0


def fine_ic(levels):
    """.ic lines to the microvolt: a locked state's vctrl rounded to 0.1 mV would leave the ring
    0.005 % off, 0.2 ps an edge."""
    return ic_lines(levels, digits=6)


STATE_COLUMNS = 40  # node voltages a state file holds


def state_writes(name, nodes):
    """wrdata lines that record `nodes` over a run, STATE_COLUMNS to a file."""
    return "\n".join(f"wrdata {name}_state{k // STATE_COLUMNS}.txt " + " ".join(f"v({node})" for node in nodes[k:k + STATE_COLUMNS])
                     for k in range(0, len(nodes), STATE_COLUMNS))


def state_at(runner, name, nodes, at):
    """{node: V} at time `at` from the files of state_writes; each file is written last by the rung
    that ended well."""
    found = {}
    for k in range(0, len(nodes), STATE_COLUMNS):
        ts, columns = wrdata(runner.dir / f"{name}_state{k // STATE_COLUMNS}.txt", len(nodes[k:k + STATE_COLUMNS]))
        found.update({node: float(np.interp(at, ts, column)) for node, column in zip(nodes[k:k + STATE_COLUMNS], columns)})
    return found


def front_nodes(runner):
    """The nodes inside the front (bias, pfd, cp, lpf) as xfront.node."""
    parts = subcircuits(runner.cells.read_text() + "\n" + (ROOT / "cells" / "ocaclk7_core.sp").read_text())
    if "ocaclk7_front" not in parts:
        raise Failed("the netlist has no ocaclk7_front subcircuit")
    return inner_nodes(parts, "ocaclk7_front", "xfront.")


# the front's outputs into the core: the ring's current and the regulator's reference
FRONT_PORTS = ("nbias", "vref")

FRONT_LOCK = """
vsup vdd 0 {{vdd}}
{controls}
{reference}
xfront ref_in fb i0 i1 i2 i3 i4 i5 cpen hold ben vctrl nbias vref vdd 0 ocaclk7_front
xclk vctrl fb vdd 0 vcodiv_b f0={f:.6e} k1=0 k2=0 k3=0 vm={vm} n={n} fref={fref:.6e} ph0={ph0:.9f} cin=1f
vheld vctrl 0 {v:.6f}
.ic v(xfront.xlpf.vz)={v:.6f}
{pfd}
{options}
.tran STEP {stop:.4e} 0 STEP
.control
run
wrdata {name}.txt v(ref_in) v(fb) i(vheld)
{states}
.endc
"""
LOCK_CYCLES = 3  # each pre-run of the front: reference cycles
LOCK_PROBE_PS = 5.0  # the second pre-run's error, this far from the first's, unless the first predicts one


def front_pass(runner, v, icode, n, error, name, cp_en=1, start=None):
    """One pre-run of the front, locked: vctrl held at v, the reference as run A's (no step) and
    the divided clock an ideal one at N fref, `error` after it. Returns (fb minus ref measured at its
    last edge, the charge the pump gives vctrl over the last cycle, {node: V} of the front 1 ns
    before its next edge, where run A starts). `start` is a front state to begin from."""
    nodes = front_nodes(runner) + list(FRONT_PORTS)
    states = state_writes(name, nodes)
    begin = fine_ic(start or {}) + "\n" + pfd_reset("xfront.")
    stop = FIRST_EDGE + LOCK_CYCLES / FREF
    body = FRONT_LOCK.format(controls=controls(runner, 0, icode, n=n, cp_en=cp_en), reference=reference(FIRST_EDGE, 0.0, 10 ** 6),
                             f=n * FREF, vm=V_MID, n=n, fref=FREF, ph0=divided_phase(error), v=v, pfd=begin,
                             options=SETTLE_OPTIONS, stop=stop, name=name, states=states)
    done = ladder(runner, name, body, ["benches/behav/vcodiv_b.sp", "cells/ocaclk7_core.sp"], SETTLE_STEPS)
    t, (ref, fb, held) = wrdata(runner.dir / f"{done}.txt", 3)
    t_ref, t_fb = rises(t, ref, runner.vdd / 2), rises(t, fb, runner.vdd / 2)
    if len(t_ref) < LOCK_CYCLES or len(t_fb) < LOCK_CYCLES:
        raise Failed(f"run {done}: {len(t_ref)} reference and {len(t_fb)} divided edges in {LOCK_CYCLES} cycles")
    measured = float(phase_errors(t_ref[-1:], t_fb)[0])
    window = (t >= stop - 1e-9 - 1 / FREF) & (t <= stop - 1e-9)
    charge = float(np.trapezoid(held[window], t[window]))  # what the pump gives vctrl flows on into vheld
    return measured, charge, state_at(runner, name, nodes, stop - 1e-9)


def front_lock(runner, v, icode, n, cp_en=1, name="front_lock", error=None, start=None):
    """The front in lock at vctrl = v, from two pre-runs (front_pass): the second from the first's
    state, at LOCK_PROBE_PS from it or, given `error` (run B, placed by run A's), at that error.
    Given both `error` and `start`, a locked front state near v (run A's), one pre-run from it at that
    error does. Returns (the front's state {node: V}, the static error the two predict (fb minus ref, s,
    where the pump gives no charge a cycle; `error` itself when given), the offset between the ideal
    clock's set and measured error (s))."""
    if error is not None and start is not None:
        measured, _, state = front_pass(runner, v, icode, n, error, f"{name}1", cp_en, start=start)
        return state, error, measured - error
    first = 0.0 if error is None else error
    e0, q0, state = front_pass(runner, v, icode, n, first, f"{name}1", cp_en)
    second = first + LOCK_PROBE_PS * 1e-12 if error is None else error
    e1, q1, state = front_pass(runner, v, icode, n, second, f"{name}2", cp_en, start=state)
    offset = e1 - second
    if error is not None:
        return state, error, offset
    slope = (q1 - q0) / (e1 - e0)
    print(f"front pre-runs {name}1, {name}2: fb minus ref {e0 * 1e12:.3f} and {e1 * 1e12:.3f} ps, pump charge a cycle "
          f"{q0 * 1e18:.2f} and {q1 * 1e18:.2f} aC ({slope * 1e6:.3f} uA a unit of error)")
    if not slope > 1e-6:  # under 1 uA: the pump does not answer the phase (a dead pump)
        print("the pump's charge does not grow with the error: run A starts at no error")
        return state, 0.0, offset
    return state, e1 - q1 / slope, offset


def settling_run(runner, fit, v_start, icode, n=N_LOOP, step_edge=STEP_EDGE_A, stop_ns=None, cp_en=1, steps=SETTLE_STEPS,
                 front=None, lead=0.0):
    """Run A (DR-11): bias, pfd, cp and lpf on transistors, closed on the behavioural ring and divider
    fitted at this corner; from lock at v_start with the PFD cleared and the front at `front` (a state
    from front_lock), the divided clock `lead` (s, as set in vcodiv_b) after the reference, and a
    100 ps reference phase step after `step_edge` edges. cp_en = 0 disables the pump (the dead-pump
    case, tests/cases/)."""
    stop_ns = settle_ns(step_edge) if stop_ns is None else stop_ns
    start = dict(front or {})
    start.update({"vctrl": v_start, "xfront.xlpf.vz": v_start})
    start.update({f"xfront.xpfd.{node}": part * runner.vdd for node, part in PFD_CLEAR.items()})
    body = f"""
vsup vdd 0 {{vdd}}
{controls(runner, 0, icode, n=n, cp_en=cp_en)}
{reference(FIRST_EDGE, STEP_PS * 1e-12, step_edge)}
xfront ref_in fb i0 i1 i2 i3 i4 i5 cpen hold ben vctrl nbias vref vdd 0 ocaclk7_front
xring vctrl fb vdd 0 vcodiv_b f0={fit[0]:.6e} k1={fit[1]:.6e} k2={fit[2]:.6e} k3={fit[3]:.6e} vm={V_MID} n={n} fref={FREF:.6e} ph0={divided_phase(lead):.9f} cin=1f
{fine_ic(start)}
{SETTLE_OPTIONS}
.tran STEP {stop_ns:.4f}n 0 STEP
.control
run
wrdata settle.txt v(ref_in) v(fb) v(vctrl) v(xfront.xlpf.vz)
.endc
"""
    includes = ["benches/behav/vcodiv_b.sp", "cells/ocaclk7_core.sp"]
    try:
        name = ladder(runner, "settle", body, includes, steps)
    except Failed as error:
        if "Transient op failed" not in str(error):
            raise
        # seen at ff with every wire load doubled (doc/wire-loads.md): gmin and source stepping both
        # failed; a 1 TOhm shunt from every node to ground (0.7 pA at most, 0.03 mV/us on C1) lets the
        # operating point converge
        print(f"run settle found no operating point ({short_stop('settle', error)}); again with a 1 TOhm shunt "
              "on every node (rshunt)")
        shunted = body.replace(SETTLE_OPTIONS, SETTLE_OPTIONS + " rshunt=1e12").replace("wrdata settle.txt",
                                                                                       "wrdata settle_shunt.txt")
        name = ladder(runner, "settle_shunt", shunted, includes, steps)
    print(f"run A = {name}")
    t, (ref, fb, vctrl, vz) = wrdata(runner.dir / f"{name}.txt", 4)
    return t, ref, fb, vctrl, vz


def lock_figures(runner, t, ref, fb, vctrl, cycles=40):
    """The specification's lock test over the last `cycles` reference cycles: the phase error at the PFD
    inputs stays within +-5 ps of its mean, and vctrl (sampled half a nanosecond before each reference
    edge, between pump pulses) moves by less than 2 mV. Returns (locked, mean error s, spread s, move V)."""
    t_ref, t_fb = rises(t, ref, runner.vdd / 2), rises(t, fb, runner.vdd / 2)
    if len(t_ref) < cycles + 5 or len(t_fb) < cycles + 5:
        raise Failed("the run has too few reference or divided edges to judge lock")
    errors = phase_errors(t_ref, t_fb)[-cycles:]
    mean = float(errors.mean())
    spread = float(np.abs(errors - mean).max())
    samples = np.interp(t_ref[-cycles:] - 0.5e-9, t, vctrl)
    move = float(samples.max() - samples.min())
    return (spread <= 5e-12 and move < 2e-3), mean, spread, move, t_ref, errors


def static_error(fig, edges=SPE_EDGES, settled_s=SPE_SETTLED_PS * 1e-12):
    """(mean, drift) of fb minus ref (s) over the `edges` edges before a run's step, drift being how far a
    straight line through them moves across them; Failed unless the error has settled there."""
    k0 = fig["k0"]
    if k0 < edges:
        raise Failed(f"the run has {k0} edges before its step, fewer than the {edges} the static error is read over")
    window = np.asarray(fig["errors"][k0 - edges:k0])
    drift = float(np.polyfit(np.arange(edges), window, 1)[0] * (edges - 1))
    if not np.all(np.isfinite(window)) or abs(drift) > settled_s:
        raise Failed(f"the phase error before the step has not settled: it moves {drift * 1e12:.2f} ps over its last "
                     f"{edges} edges (at most {settled_s * 1e12:g})")
    return float(window.mean()), drift


CORRECTION_A = 0.75   # run A's lock needs at least this share of the step corrected (DR-17)
SHARE_B = 0.5         # run B's correction and capacitor move, at least this share of run A's (DR-17)


def step_figures(t, ref, fb, vz, vdd, step_edge, start=0.0):
    """Each reference edge's phase error (fb minus ref, s) from `start` on, and the integrating
    capacitor (vz) half a nanosecond before each edge and 3.5 ns after it (between pump pulses).
    Edge `step_edge` is the first that the step delays."""
    t_ref, t_fb = rises(t, ref, vdd / 2), rises(t, fb, vdd / 2)
    t_ref = t_ref[(t_ref > start - 0.1e-9) & (t_ref + 3.5e-9 <= t[-1])]
    t_fb = t_fb[t_fb > start - 0.5e-9]
    if len(t_ref) <= step_edge + 1 or len(t_fb) < len(t_ref):
        raise Failed(f"the run gave {len(t_ref)} reference and {len(t_fb)} divided edges: too few to judge the step")
    errors = phase_errors(t_ref, t_fb)
    return {"t_ref": t_ref, "errors": errors, "vz_before": np.interp(t_ref - 0.5e-9, t, vz),
            "vz_after": np.interp(t_ref + 3.5e-9, t, vz), "k0": step_edge}


def correction(fig, count):
    """Over the first `count` edges from the first delayed one: how far the phase error came back
    (last minus first, s; positive is towards lock) and how far the integrating capacitor moved
    (V, from before the first of those pump pulses to after the last)."""
    k0 = fig["k0"]
    if count < 2 or k0 + count > len(fig["errors"]):
        raise Failed(f"a run has not the {count} edges after its step that the comparison needs")
    return (float(fig["errors"][k0 + count - 1] - fig["errors"][k0]),
            float(fig["vz_after"][k0 + count - 1] - fig["vz_before"][k0]))


def lock_test(a, b, a_locked, counts, spe, n=N_LOOP, step_s=STEP_PS * 1e-12):
    """The lock test over runs A and B (DR-14, DR-17). a, b: step_figures of the two runs; a_locked:
    run A's spread and vctrl test over its last cycles; counts: run B's output clocks a divided period;
    spe: run A's settled error before its step, which run B's edges before its own step are held to.
    Returns {name: value} with `locked` and each part of it."""
    k0a, k0b = a["k0"], b["k0"]
    tail = a["errors"][-40:]
    mean_a = float(tail.mean())
    corr_a = mean_a - float(a["errors"][k0a])            # run A: how much of the step it took back
    count = len(b["errors"]) - k0b                       # run B's edges from its first delayed one
    corr_b, dvz_b = correction(b, count)
    corr_a_same, dvz_a_same = correction(a, count)       # run A over the same edges after its step
    start_err = float(np.abs(b["errors"][:k0b] - spe).max())
    got = {"corr_a": corr_a, "corr_b": corr_b, "corr_a_same": corr_a_same, "dvz_b": dvz_b, "dvz_a_same": dvz_a_same,
           "start_err": start_err, "mean_a": mean_a, "edges_b": count}
    got["settle_locked"] = bool(a_locked and corr_a >= CORRECTION_A * step_s)
    got["count_ok"] = bool(len(counts) > 0 and all(c == n for c in counts))
    got["started_ok"] = bool(start_err <= START_TOLERANCE_PS * 1e-12)
    got["corr_ok"] = bool(corr_a_same > 0 and corr_b >= SHARE_B * corr_a_same)
    got["dvz_ok"] = bool(dvz_a_same < 0 and dvz_b <= SHARE_B * dvz_a_same)
    got["locked"] = all(got[k] for k in ("settle_locked", "count_ok", "started_ok", "corr_ok", "dvz_ok"))
    return got


CORE_BODY = """
vsup vdd 0 {{vdd}}
{controls}
{reference}
xcore ref_in b0 b1 b2 b3 i0 i1 i2 i3 i4 i5 p0 p1 p2 p3 ext cpen hold ben half_en clk_out clk_half fb vctrl vdd 0
+ ocaclk7_core
{enable}
Ctree clk_out 0 20f
Ctree_half clk_half 0 20f
{start}
.options rshunt=1e9
{options}
.tran STEP {stop:.4e} 0 STEP{uic}
.control
run
wrdata {name}.txt v(ref_in) v(fb) v(vctrl) v(xcore.xfront.xlpf.vz) v(clk_out) i(vsup)
{extra}
.endc
"""
CORE_INCLUDES = ["cells/mmd.sp", "cells/ocaclk7_core.sp"]


def divider_start(runner):
    """An .ic of 0 V on every node inside the core's divider. Its TSPC nodes have no DC path, and at ss
    the core's operating point failed on them even with rshunt (doc/notes/loop-core-op.md); held at
    0 V through the operating point, they are released at the start and the divider falls into its
    cycle within a few clocks, as it does at power-up (it has no reset)."""
    parts = subcircuits(runner.cells.read_text() + "\n" + (ROOT / "cells" / "mmd.sp").read_text())
    nodes = inner_nodes(parts, "mmd", "xcore.xmmd.")
    if not nodes:
        raise Failed("no node was found inside the divider")
    return "\n".join(".ic " + " ".join(f"v({node})=0" for node in nodes[k:k + 8]) for k in range(0, len(nodes), 8))


FRONT_OP = """
vsup vdd 0 {{vdd}}
{controls}
vref ref_in 0 0
vfb fb 0 0
vvc vctrl 0 {v:.6f}
xfront ref_in fb i0 i1 i2 i3 i4 i5 cpen hold ben vctrl nbias vref vdd 0 ocaclk7_front
Cw_nbias_ring nbias 0 {{0.5f*wlscale*cscale}}
Cw_vref_ring vref 0 {{0.5f*wlscale*cscale}}
.options rshunt=1e9
.op
.control
run
print all
.endc
"""
RING_OP = """
vsup vdd 0 {{vdd}}
{controls}
vvc vctrl 0 {v:.6f}
vnb nbias 0 {nbias:.6f}
vrf vref 0 {vref:.6f}
xvreg vdd vref vreg vdd 0 vreg
xvco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd 0 vco
Cw_vreg vreg 0 {{0.5f*wlscale*cscale}}
Cw_outp outp 0 {{0.5f*wlscale*cscale}}
Cw_outn outn 0 {{0.5f*wlscale*cscale}}
{stage}
{enable}
.options rshunt=1e9
.op
.control
run
print all
.endc
"""


def running_vring(runner):
    """The ring's supply node at its running level for the loop bench's ring starts (set_running_vring),
    or None, where the start takes VRING_OF_VDD of vdd."""
    return getattr(runner, "loop_vring", None)


def set_running_vring(runner, v):
    """vring's running level at vctrl v from the settled fit runs of this corner (ring.level_guess), kept
    on the runner for the free passes and the bank's drift runs. Started at 0.7 vdd, vring is still
    settling through a free pass's timed stretch, which reads the ring fast: at ss, band 0, run B then
    ran 0.05 % slow, 2 ps an edge (DR-40, doc/notes/loop-start-locked.md)."""
    bias = getattr(runner, "bias", None)
    runner.loop_vring = None if bias is None else level_guess(runner, level_key(runner, None, bias, 0), v)
    return runner.loop_vring


def joined_start(runner, code, icode, v, cp_en, name, state=None, offsets=None, n=N_LOOP):
    """.ic lines for every node of the core from the operating points of its two halves, solved
    apart: the front (bias, pfd, cp, lpf) with vctrl held at v, and the regulator, ring and buffer with
    nbias and vref at the front's values. The halves meet only at gates and behind the ring's 1.5 MOhm bias filter, so
    together they are the core's operating point but for the divider, which starts at 0 V
    (doc/notes/loop-core-op.md)."""
    front = node_voltages(runner.run(f"{name}_front_op", FRONT_OP.format(controls=controls(runner, code, icode, n=n, cp_en=cp_en), v=v),
                                     ["cells/ocaclk7_core.sp"]))
    if any(port not in front for port in FRONT_PORTS):
        raise Failed("the front's operating point printed no nbias or vref")
    ring = node_voltages(runner.run(f"{name}_ring_op", RING_OP.format(controls=controls(runner, code, icode, n=n, cp_en=cp_en), v=v,
                                                                         nbias=front["nbias"], vref=front["vref"], stage=outstage.stage(clk_out="clk_out"),
                                                                         enable=outstage.half_en() + "\n" + outstage.guess(runner.vdd, hold=False))))
    values = {}
    for node, volts in front.items():
        if node.startswith("xfront."):
            values[f"xcore.{node}"] = volts
    values.update({f"xcore.{port}": front[port] for port in FRONT_PORTS})
    for node, volts in ring.items():
        if node.startswith(("xvreg.", "xvco.", "xbuf.", "xdiv2.", "xdly.", "xoutb.", "xhalfb.")) or node in STAGE_NETS + ("vreg",):
            values[f"xcore.{node}"] = volts
    values["clk_out"], values["clk_half"] = ring["clk_out"], ring["clk_half"]
    values.update(state or start_levels(code, runner.vdd, "xcore.", offsets, running_vring(runner)))  # the ring inside its cycle
    values.update({f"xcore.xfront.xpfd.{node}": part * runner.vdd for node, part in PFD_CLEAR.items()})  # the PFD cleared
    values["vctrl"] = values["xcore.xfront.xlpf.vz"] = v
    return ic_lines(values) + ("" if state else "\n" + divider_start(runner))


# The core's largest steps, 2 ps: a 4 ps run B stopped at the 50 Ohm reference pin at tt
# (doc/notes/loop-core-op.md), and half the free passes at 4 ps stopped short and ran again at 2 ps
# (doc/notes/loop-free-pass-steps.md).
CORE_STEPS = ("2p", "1p")
FREE_STEPS = ("2p", "1p")
# The core's charge tolerance, ten times the rest's: these runs judge counts, signs, the correction
# against run A's and the supply current; at 1e-18 they cost half as much again
# (doc/notes/loop-core-chgtol.md).
CORE_OPTIONS = ".options method=trap chgtol=1e-17 vntol=1e-7"


def bias_levels(runner, code, icode, v, cp_en):
    """.ic lines for the bias's nodes at the front's own operating point (FRONT_OP), once a corner.
    The bias is self-biased, and the core's operating point failed on its gate node at ff from some
    starts and not others (doc/notes/loop-core-chgtol.md); held through the operating point, the bias
    leaves it where it runs."""
    if getattr(runner, "bias_ic", None) is None:
        front = node_voltages(runner.run("bias_levels_op", FRONT_OP.format(controls=controls(runner, code, icode, cp_en=cp_en),
                                                                          v=v), ["cells/ocaclk7_core.sp"]))
        nodes = {f"xcore.{node}": volts for node, volts in front.items() if node.startswith("xfront.xbias.")}
        if not nodes:
            raise Failed("the front's operating point printed no node of the bias")
        runner.bias_ic = ic_lines(nodes)
    return runner.bias_ic


def core_run(runner, name, code, icode, v, reference_text, stop, cp_en=1, state=None, extra="", steps=CORE_STEPS,
             offsets=None, n=N_LOOP, front=None):
    """One transient of the whole transistor core, with the PFD cleared and the ring started inside
    its cycle. Its start is the first of: the core's operating point with vctrl held at v, the bias at
    its own operating point (bias_levels) and the divider's inner nodes held at 0 V; the same without
    the divider's hold; the joined operating points of its two halves (uic).
    Given a `state` ({node: volts} of the ring, buffer and divider, from the free pass), the ring and
    divider start from it in place of the ring's snapshot and the divider's 0 V (run B); offsets are the
    bank's settled offsets for the snapshot (bank_offsets). Given a `front` (front_lock's state, xfront.
    nbias and vref), the front is held at it through the operating point, the bias at its own operating point
    and the PFD cleared over it. The whole state with uic, which spares the operating point, gave 6 of
    10 divided edges at N = 12, ss (doc/notes/loop-start-locked.md), so every start keeps it.
    The ring's snapshot holds vring at its running level where it is known (set_running_vring); the
    held start is then tried once more with vring left to the operating point, since at ff the bias
    failed the core's operating point from the first in one free pass of two.
    Each start is run down the ladder CORE_STEPS; the last failure stands (doc/notes/loop-core-op.md)."""
    vring = running_vring(runner)
    locked = {f"xcore.{node}": volts for node, volts in (front or {}).items()}
    locked.update({"vctrl": v, "xcore.xfront.xlpf.vz": v})

    def opening(level):
        ring = ic_lines(state or start_levels(code, runner.vdd, "xcore.", offsets, level))
        return "\n".join(([fine_ic(locked)] if front else []) + [f".ic v(vctrl)={v:.6f} v(xcore.xfront.xlpf.vz)={v:.6f}", ring,
                                                                 pfd_reset("xcore.xfront."), bias_levels(runner, code, icode, v, cp_en)])
    plain = opening(vring)
    own, held, joined = ("", plain, ""), ("_held", plain + "\n" + divider_start(runner), ""), ("_joined", None, " uic")
    starts = [own, joined] if state else [held, own, joined]
    if not state and vring is not None:
        starts.insert(1, ("_held_op", opening(None) + "\n" + divider_start(runner), ""))
    first = 0 if state else getattr(runner, "core_start", 0)  # the start that served this corner's last core run
    for k, (tag, start, uic) in enumerate(starts):
        if k < first:
            continue
        try:
            if start is None:
                start = joined_start(runner, code, icode, v, cp_en, name + tag, state, offsets, n)
            body = CORE_BODY.format(controls=controls(runner, code, icode, n=n, cp_en=cp_en), reference=reference_text, stop=stop,
                                    name=name + tag, options=CORE_OPTIONS, start=start, uic=uic,
                                    extra=extra, enable=outstage.half_en(wire=False) + "\n" + outstage.guess(runner.vdd, "xcore.", hold=False))
            done = ladder(runner, name + tag, body, CORE_INCLUDES, steps)
            t, columns = wrdata(runner.dir / f"{done}.txt", 6)
            if not state:
                runner.core_start = k
            return done, t, columns
        except Failed as error:
            if k == len(starts) - 1:
                raise
            print(f"run {name}{tag} found no start ({short_stop(name + tag, error)}); next start")


# the half-rate output stage's instances and nets inside the core (cells/ocaclk7_core.sp)
STAGE_CELLS = {"xdiv2": "div2", "xdly": "clkdly", "xoutb": "halfbuf", "xhalfb": "halfbuf"}
STAGE_NETS = ("outp", "outn", "clk_local", "half_local", "dly_local")
# Run B's free pass must hold two divided edges: from the held start the divider's first comes about
# seven clk_out periods in, the second a reference period later.
FREE_PERIODS = 10  # clk_out periods beside the reference period: 6 ns at N = 20, 7.3 ns at N = 12
FREE_SETTLE_NS = 1.0  # the ring's start let go before its clock is timed
FREE_TICKS = 10  # clk_out rises a pass must give after that
FIRST_PERIODS = 11.0  # the first free pass, for the ring's frequency alone: its length after the first nanosecond


def first_pass_ns(n):
    """The first free pass's length (ns): FIRST_PERIODS of clk_out after FREE_SETTLE_NS, at N = n."""
    return FREE_SETTLE_NS + FIRST_PERIODS * ring_period(n) * 1e9


def free_ns(n):
    """Run B's free pass (ns): a reference period and FREE_PERIODS of clk_out at N = n."""
    return 1e9 / FREF + FREE_PERIODS * ring_period(n) * 1e9


def bank_probe_ns(n):
    """Each bank drift run's length (ns): BANK_PROBE_PERIODS of clk_out at N = n."""
    return BANK_PROBE_PERIODS * ring_period(n) * 1e9


STATE_BEFORE_EDGE = 1.0e-9  # run B starts from the free pass's state this long before the divided edge it uses
EARLIEST_EDGE = FREE_SETTLE_NS * 1e-9 + STATE_BEFORE_EDGE  # a pass started from a state: the first edge it may use


def state_nodes(runner):
    """The nodes that hold the ring's, buffer's and divider's state in the core: their inner nodes and
    the nets between them (run B starts from the free pass's values of these)."""
    parts = subcircuits(runner.cells.read_text() + "\n" + (ROOT / "cells" / "mmd.sp").read_text())
    for cell in ("vreg", "vco", "clkbuf", "mmd") + tuple(STAGE_CELLS.values()):
        if cell not in parts:
            raise Failed(f"the netlist has no {cell} subcircuit")
    nodes = inner_nodes(parts, "vreg", "xcore.xvreg.") + ["xcore.vreg"]
    nodes += inner_nodes(parts, "vco", "xcore.xvco.") + inner_nodes(parts, "clkbuf", "xcore.xbuf.")
    for instance, cell in STAGE_CELLS.items():
        nodes += inner_nodes(parts, cell, f"xcore.{instance}.")
    nodes += [f"xcore.{net}" for net in STAGE_NETS]
    return nodes + inner_nodes(parts, "mmd", "xcore.xmmd.") + ["clk_out", "clk_half", "fb"]


def core_front_nodes(runner):
    """The front's nodes as they sit inside the core (xcore.xfront.node, xcore.nbias, xcore.vref)."""
    return [f"xcore.{node}" for node in front_nodes(runner) + list(FRONT_PORTS)]


def split_state(state):
    """(ring, buffer and divider part, front part) of a pass's state: the front's keys as core_run takes
    them (xfront.node, nbias, vref); None for a part that is empty."""
    front, ring = {}, {}
    for key, volts in state.items():
        if key.startswith("xcore.xfront.") or key[len("xcore."):] in FRONT_PORTS:
            front[key[len("xcore."):]] = volts
        else:
            ring[key] = volts
    return ring or None, front or None


def free_pass(runner, code, icode, v, name, cp_en=0, stop_ns=None, offsets=None, state=True, n=N_LOOP, start=None,
              at_end=False, again=True):
    """One free-running pass of the transistor core (pump off, no reference edges, vctrl held by the
    filter at v), the bank's off units at their settled offsets. Returns (its ring frequency, its
    divided edges after 0.5 ns, a time, the state at that time of its ring, buffer, divider and front,
    the run's name); with state False only the frequency and the run's name are filled in.
    From the held start (no `start`) the divider's first edges are taken from 0.5 ns on and the time is
    STATE_BEFORE_EDGE before the second. From `start`, an earlier pass's state, the divider is mid-count
    and its first edge a true one: the time is STATE_BEFORE_EDGE before the first edge that leaves the
    ring FREE_SETTLE_NS to settle first. With at_end the time is the pass's end.
    The pass lasts free_ns(n) unless stop_ns is given; one whose divider gave too few edges (it started
    late in its count) runs again, a reference period longer."""
    stop_ns = free_ns(n) if stop_ns is None else stop_ns
    nodes = state_nodes(runner) + core_front_nodes(runner) if state else []
    ring_start, front = split_state(start or {})
    done, t, (_, fb, _v, _vz, clk, _i) = core_run(runner, name, code, icode, v, "vrq ref_in 0 0", stop_ns * 1e-9, cp_en=cp_en,
                                                  state=ring_start, extra=state_writes(name, nodes), steps=FREE_STEPS,
                                                  offsets=offsets, n=n, front=front)
    ticks = rises(t, clk, runner.vdd / 2)
    ticks = ticks[ticks > FREE_SETTLE_NS * 1e-9]
    if len(ticks) < FREE_TICKS:
        raise Failed(f"run {done}: the transistor ring gave {len(ticks)} clk_out rises free-running after "
                     f"{FREE_SETTLE_NS:g} ns, fewer than {FREE_TICKS}")
    f = (len(ticks) - 1) / (ticks[-1] - ticks[0])
    if not state:
        return f, None, None, None, done
    edges = rises(t, fb, runner.vdd / 2)
    edges = edges[edges > 0.5e-9]
    if at_end:
        return f, edges, t[-1], state_at(runner, name, nodes, t[-1]), done
    usable = edges[edges >= EARLIEST_EDGE] if start else edges[1:]
    longer = stop_ns + 1e9 / FREF
    if len(usable) < 1 and again:
        print(f"run {done} gave {len(edges)} divided edge(s) in {stop_ns:.3g} ns; again, {longer:.3g} ns long")
        return free_pass(runner, code, icode, v, name, cp_en, longer, offsets, n=n, start=start, again=False)
    if len(usable) < 1:
        raise Failed(f"run {done}: the transistor divider gave too few edges free-running")
    at = usable[0] - STATE_BEFORE_EDGE
    if not start and at <= edges[0]:
        raise Failed(f"run {done}: divided edges {edges[0] * 1e9:.3f} and {edges[1] * 1e9:.3f} ns are too close")
    return f, edges, at, state_at(runner, name, nodes, at), done


EDGE_MARGIN_NS = 0.2  # the second pass runs this far past the divided edge it must hold


def second_pass_ns(edges, f, end, n):
    """The second free pass's length (ns). It starts from the first pass's state at `end` (s), and holds
    the first divided edge that leaves its ring FREE_SETTLE_NS to settle before run B's state is taken,
    placed by the first pass's last divided edge and its divided period n/f, and EDGE_MARGIN_NS past it;
    at least first_pass_ns(n), for the frequency's ticks. With no edge in the first pass, free_ns(n)."""
    if len(edges) == 0:
        return free_ns(n)
    period = check_n(n) / f
    following = edges[-1] + period * np.floor((end - edges[-1]) / period + 1.0) - end
    while following < EARLIEST_EDGE:
        following += period
    return max(first_pass_ns(n), following * 1e9 + EDGE_MARGIN_NS)


# The passes read the core's ring to about 1e-4 (0.5 MHz), so two passes closer than this give its slope
# no better than 7 %; then the fit's slope takes the last move. At ff two passes 0.7 mV apart gave 1.9
# GHz/V against the fit's 5, and run B drifted 17 ps before its step (doc/notes/loop-start-locked.md).
SLOPE_SPAN_V = 1.5e-3


def free_run(runner, code, icode, v, fit, cp_en=0, offsets=None, n=N_LOOP):
    """Run B's two free-running passes: the transistor core with its pump off and no reference edges.
    The first, at run A's vctrl, gives the ring's own frequency in the core (loaded and fed a little
    differently from its bench, doc/notes/loop-free-run.md); vctrl moves by the fitted slope towards N
    fref, and the second pass there gives the core's own slope, by which vctrl takes its last move (one
    pass left run B 0.18 % off frequency at ss, doc/notes/loop-run-b-divider-edge.md). The second pass
    starts from the first's state at its end, front included, so its operating point is a formality and
    its divider is mid-count; it lasts until the divided edge that the first pass places past its own
    settling (second_pass_ns). Run B starts from the second pass's ring, buffer and divider a nanosecond
    before that edge, whose time, rescaled to the last frequency, gives the phase to start the reference
    at (a divider started from 0 V gives an early edge that fires the pump's dn before the first
    reference edge). Returns (vctrl, the first divided edge expected in run B, the first pass's ring
    frequency, the state of the ring, buffer and divider)."""
    target = check_n(n) * FREF
    f1, edges1, end, state1, done1 = free_pass(runner, code, icode, v, "free", cp_en, first_pass_ns(n), offsets, n=n,
                                               at_end=True)
    v2 = float(np.clip(v + (target - f1) / cubic_slope(fit, v), *WINDOW))
    f2, edges, at, state, done2 = free_pass(runner, code, icode, v2, "free2", cp_en, second_pass_ns(edges1, f1, end, n),
                                            offsets, n=n, start=state1)
    slope = (f2 - f1) / (v2 - v) if abs(v2 - v) >= SLOPE_SPAN_V else cubic_slope(fit, v2)
    if not slope > 0:
        raise Failed(f"runs {done1} and {done2}: the core's ring did not speed up with vctrl ({f1 / 1e9:.4f} GHz at "
                     f"{v:.4f} V, {f2 / 1e9:.4f} GHz at {v2:.4f} V)")
    v3 = float(np.clip(v2 + (target - f2) / slope, *WINDOW))
    f3 = f2 + slope * (v3 - v2)
    print(f"run B's free passes = {done1}, {done2}: the ring runs at {f1 / 1e9:.4f} GHz at vctrl {v:.4f} V and "
          f"{f2 / 1e9:.4f} GHz at {v2:.4f} V; vctrl {v3:.4f} V for {target / 1e9:.3f} GHz; run B starts from "
          f"the second pass's state at {at * 1e9:.3f} ns")
    return v3, STATE_BEFORE_EDGE * f2 / f3, f1, split_state(state)[0]


STEP_EDGE_B = 4  # run B steps after its fourth reference edge


def transistor_run(runner, code, icode, v, fit, spe, cycles=10, step_edge=STEP_EDGE_B, cp_en=1, offsets=None, n=N_LOOP,
                   front=None):
    """Run B (DR-11): ten reference cycles on transistors alone, started in lock (the ring and divider
    from the free pass's state, the front from a locked pre-run at the pass's vctrl and run A's static
    error spe, itself started from `front`, run A's locked front, where given; the reference's first
    edge where the pass puts the next divided edge, less spe), with the 100 ps step after `step_edge`
    edges. Returns its figures."""
    v, edge, f_free, state = free_run(runner, code, icode, v, fit, offsets=offsets, n=n)
    front, _, _ = front_lock(runner, v, icode, n, cp_en, "front_lock_b", error=spe, start=front)
    start = edge - spe  # the reference edge that the divided edge would meet in lock
    stop = start + cycles / FREF + 0.5e-9
    done, t, (ref, fb, vctrl, vz, clk, isup) = core_run(runner, "transistor", code, icode, v,
                                                        reference(start, STEP_PS * 1e-12, step_edge), stop, cp_en=cp_en,
                                                        state=state, n=n, front=front)
    fig = step_figures(t, ref, fb, vz, runner.vdd, step_edge, start)
    t_fb, t_clk = rises(t, fb, runner.vdd / 2), rises(t, clk, runner.vdd / 2)
    t_fb = t_fb[t_fb > start - 0.5e-9]
    counts = [np.count_nonzero((t_clk > a) & (t_clk <= b)) for a, b in zip(t_fb[:-1], t_fb[1:])]
    t_ref = fig["t_ref"]
    window = (t >= t_ref[0]) & (t <= t_ref[step_edge - 1])
    power = float(np.trapezoid(-isup[window], t[window]) / (t[window][-1] - t[window][0]) * runner.vdd)
    return dict(fig, counts=counts, power=power, v=v, f_free=f_free, t=t, vctrl=vctrl, run=done)


BANK_PROBE_PERIODS = 15  # each run of the ring alone that sizes the bank's drift: 3 ns at 5 GHz
BANK_PROBE_V = -0.08     # the second run's offset of every off unit from its ring node
BANK_PROBE_STEPS = ("4p", "2p", "1p")  # as the ring's own runs: at ff a 4 ps run stopped at pbf


def bank_drift(runner, code, v, offsets, name, n=N_LOOP):
    """{unit: V/s}: how fast each unit of bank xk1a that band `code` leaves off drifts against its ring
    node r1p, in one run of the ring alone at vctrl v (hold low, as in lock) started with those units
    at `offsets` from it: a straight line through the unit's offset averaged over each whole period
    after the first."""
    units = list(range(code + 1, BANDS))
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(code)))
    bias = runner.bias if runner.bias is not None else runner.set_bias(bias_point(runner))
    body = RING_BODY.format(vctrl=v, bands=bands, options=OPTIONS, bias=bias, hold=0, stage=outstage.ring_load(),
                            start=ic_lines(start_levels(code, runner.vdd, offsets=offsets, vring=running_vring(runner))))
    body += f"""
.tran STEP {bank_probe_ns(n):.4f}n 0 STEP
.control
run
wrdata {name}.txt v(outp) v(outn) v(xvco.r1p) {" ".join(f"v(xvco.xk1a.x{unit})" for unit in units)}
.endc
"""
    done = ladder(runner, name, body, (), BANK_PROBE_STEPS)
    t, (outp, outn, ring, *switches) = wrdata(runner.dir / f"{done}.txt", 3 + len(units))
    edges = rises(t, outp - outn, 0.0)
    if len(edges) < 5:
        raise Failed(f"run {name}: the ring gave {len(edges)} periods in {bank_probe_ns(n):.3g} ns")
    middles = 0.5 * (edges[1:-1] + edges[2:])
    drift = {}
    for unit, x in zip(units, switches):
        means = []
        for start, end in zip(edges[1:-1], edges[2:]):
            inside = (t >= start) & (t <= end)
            means.append(np.trapezoid(x[inside] - ring[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        drift[unit] = float(np.polyfit(middles, means, 1)[0])
    return drift


def settled_offsets(samples, probe=BANK_PROBE_V):
    """{unit: V}: where each unit's drift crosses zero, from samples [(offsets {unit: V, none given is 0},
    drifts {unit: V/s}), ...]: on the line through the two samples nearest zero drift on either side of
    it, or, with all on one side, through the two nearest; held within 0 and 1.5 probe. A unit with an
    unreadable drift, or whose drift does not rise towards the more negative offset, keeps no offset."""
    found = {}
    for unit in samples[0][1]:
        points = sorted(((offsets or {}).get(unit, 0.0), drifts[unit]) for offsets, drifts in samples)
        values = np.array(points)
        if not np.all(np.isfinite(values)) or not values[0, 1] > values[-1, 1]:
            found[unit] = 0.0
            continue
        below = [p for p in points if p[1] > 0]  # offsets under the root: the node is pumped up
        above = [p for p in points if p[1] <= 0]
        if below and above:
            pair = [min(below, key=lambda p: p[1]), max(above, key=lambda p: p[1])]
        else:
            pair = sorted(points, key=lambda p: abs(p[1]))[:2]
        (v0, d0), (v1, d1) = pair
        root = v0 - d0 * (v1 - v0) / (d1 - d0) if d1 != d0 else v0
        found[unit] = float(np.clip(root, 1.5 * probe, 0.0))
    return found


def bank_offsets(runner, code, v, n=N_LOOP):
    """{unit: V}: the offset from its ring node at which each off unit of the band bank stops drifting.
    Started level with its ring node, the unit's switch node is pumped down through the off switch until
    it dips just below ground in each cycle; at ss, 125 C that takes some 30 ns, over which the ring
    speeds up by 0.08 %, so run B, started from a younger ring, ran ahead before its step (DR-21,
    doc/notes/loop-run-b-bank-drift.md). Short runs of the ring alone at no offset and at BANK_PROBE_V
    give each unit's drift, a third at the offset where the line through them crosses zero, and the
    offset is that crossing again, between the nearest samples (the drift bends with the offset)."""
    if code >= BANDS - 1:
        return {}
    samples = [(None, bank_drift(runner, code, v, None, "bank_drift0", n))]
    probe = {unit: BANK_PROBE_V for unit in samples[0][1]}
    samples.append((probe, bank_drift(runner, code, v, probe, "bank_drift1", n)))
    first = settled_offsets(samples)
    samples.append((first, bank_drift(runner, code, v, first, "bank_drift2", n)))
    return settled_offsets(samples)


NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def header_params(text):
    """{name: value} of the numeric .param lines of a header."""
    found = {}
    for line in text.split("\n"):
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
                found[name.lower()] = float(value)
    return found


def spice_value(text, params):
    """A netlist value: a number with its SPICE scale, or {a*b*...} of such numbers and parameters."""
    value = 1.0
    for factor in text.strip().strip("{}").split("*"):
        factor = factor.strip().lower()
        match = NUMBER.match(factor)
        if match:
            value *= float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
        elif factor in params:
            value *= params[factor]
        else:
            raise Failed(f"the netlist value {text!r} has a factor {factor!r} that is neither a number nor a parameter of the header")
    return value


def filter_values(runner):
    """(R, C1, C2) of cells/lpf.sp as the corner's netlist and header give them (rscale, cscale)."""
    params = header_params(runner.header.read_text())
    for name in ("rscale", "cscale"):
        if name not in params:
            raise Failed(f"the corner's header sets no {name}")
    text = runner.cells.read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+lpf\b.*?^\.ends", text)
    if not body:
        raise Failed("the netlist has no lpf subcircuit")
    values = {}
    for line in body.group(0).split("\n"):
        words = re.sub(r"\s\$.*|;.*", "", line).split()
        if len(words) >= 4 and words[0].upper() in ("R1", "C1", "C2"):
            values[words[0].upper()] = spice_value(words[3], params)
    if set(values) != {"R1", "C1", "C2"}:
        raise Failed(f"the lpf subcircuit gave {sorted(values)}, not R1, C1 and C2")
    return values["R1"], values["C1"], values["C2"]


def step_agreement(runner, a, kv, v_lock, icode, n=N_LOOP):
    """Run A's phase error after the step, edge by edge, against model/loop.py's response to the same
    step: the loop at the corner's measured Kv at the lock point, the pump's Icp at the code used
    (pump.icp, an operating point at the lock vctrl) and R, C1, C2 of the netlist at the corner.
    Returns (largest difference as a share of the step, %, the loop's parameters, model errors)."""
    try:
        import loop as loopmodel
        import pump
    except ImportError as error:
        raise Failed(f"step_agreement needs model/loop.py and benches/pump.py: {error}") from error
    i_up, i_dn = pump.icp(runner, icode, v_lock, name="cp_icp_lock")
    r, c1, c2 = filter_values(runner)
    p = loopmodel.Loop(icp=0.5 * (abs(i_up) + abs(i_dn)), r=r, c1=c1, c2=c2, kv=kv, n=n, fref=FREF)
    k0 = a["k0"]
    baseline = float(a["errors"][k0 - 4:k0].mean())  # in lock before the step: its last four edges
    measured = a["errors"][k0:] - baseline
    pct = loopmodel.step_agreement_pct(p, STEP_PS * 1e-12, measured)
    return pct, p, (i_up, i_dn), baseline, loopmodel.step_errors(p, STEP_PS * 1e-12, len(measured))


def loop_bench(runner, cp_en=1, n=N_LOOP):
    """The closed loop at N = n (20 by default) by the specification's two runs (DR-11), the lock test
    over both (DR-14, DR-17), the step against the Python loop model, and the figures of each. cp_en = 0
    runs the same bench with the pump disabled in both runs (the dead-pump case, tests/cases/)."""
    n = check_n(n)
    target = n * FREF
    print(f"loop bench at N = {n}: {target / 1e9:.3f} GHz")
    emit("n", n, "the division ratio of both runs")
    v_hold = hold_level(runner)
    code, searched = find_band(runner, target, v_search=v_hold)
    points = np.linspace(WINDOW[0], WINDOW[1], 4)
    freqs = ring_sweep(runner, code, points, "fit", guess=0.75 * searched[code])
    fit = cubic_through(points, freqs)
    v_lock = solve(fit, target)
    kv = cubic_slope(fit, v_lock)
    print(f"preset: band {code} (searched {sorted(searched)} at hold's level {v_hold:.4f} V), vctrl {v_lock:.4f} V "
          f"from the ring measured at this corner")
    emit("v_hold_v", v_hold, "hold's real level of vctrl (cp's A3, operating point): where the search counts")
    emit("preset_band", code, "found by this bench's own binary search of the transistor ring at hold's level")
    icode = pump_code(code, n)
    emit("icode", icode, f"pump code for N = {n} in band {code}, the logic's table (rtl/ocaclk7_tables.svh)")
    emit("search_f_ghz", searched[code] / 1e9, "the found band's ring at hold's level")
    emit("preset_vctrl_v", v_lock, f"where the fitted transistor tuning curve gives {target / 1e9:.3f} GHz")
    emit("window_margin_low_mv", (v_lock - WINDOW[0]) * 1e3, "lock vctrl above the window's bottom, 0.20 V")
    emit("window_margin_high_mv", (WINDOW[1] - v_lock) * 1e3, "lock vctrl below the window's top, 0.45 V")
    emit("window_margin_mv", min(v_lock - WINDOW[0], WINDOW[1] - v_lock) * 1e3, "the nearer window edge (mismatch not included)")
    emit("kv_ghz_per_v", kv / 1e9, "the ring's gain at the preset, from the same fit")
    emit("kvf_per_v", kv / target, "Kv/f at the preset")
    vring = set_running_vring(runner, v_lock)
    if vring is None:
        print("no settled ring run gives vring's running level: the ring's starts take 0.7 vdd")
    else:
        emit("vring_start_v", vring, "the ring's supply node at its running level at the preset, from the fit runs")

    offsets = bank_offsets(runner, code, v_lock, n)
    print("bank offsets, V, by unit: " + " ".join(f"{unit}:{volts:+.4f}" for unit, volts in offsets.items()))
    if offsets:
        emit("bank_offset_mv", 1e3 * float(np.mean(list(offsets.values()))),
             "the off units' settled offset from their ring node, mean over units (bank_offsets)")

    front, expected, offset = front_lock(runner, v_lock, icode, n, cp_en)
    emit("spe_expected_ps", expected * 1e12, "the front's locked pre-runs: fb minus ref where the pump gives no charge a cycle")
    t, ref, fb, vctrl, vz = settling_run(runner, fit, v_lock, icode, n, cp_en=cp_en, front=front, lead=expected - offset)
    locked_a, mean, spread, move, t_ref, errors = lock_figures(runner, t, ref, fb, vctrl)
    a = step_figures(t, ref, fb, vz, runner.vdd, STEP_EDGE_A)
    np.savetxt(runner.dir / "settle_errors.csv", np.column_stack([a["t_ref"], a["errors"]]), delimiter=",",
               header="t_ref_s,fb_minus_ref_s (run A, every reference edge)")
    print("run A = settling run: bias, pfd, cp, lpf on transistors; ring, buffer and divider behavioural, fitted at "
          f"this corner; the front from its locked pre-runs, the PFD cleared; step after edge {STEP_EDGE_A}, "
          f"{settle_ns():.0f} ns")
    print("run A, fb minus ref (ps) at each edge before the step: "
          + " ".join(f"{error * 1e12:.2f}" for error in a["errors"][:STEP_EDGE_A]))
    emit("settle_spread_ps", spread * 1e12, "run A: largest phase error off its mean, last 40 cycles")
    emit("settle_vctrl_move_mv", move * 1e3, "run A: vctrl's movement over the last 40 cycles")
    unsettled = None
    try:
        spe, drift = static_error(a)
        emit("spe_ps", abs(spe) * 1e12, f"run A: magnitude of the mean phase error at the PFD inputs in lock, the {SPE_EDGES} "
             "edges before the step")
        emit("spe_drift_ps", drift * 1e12, f"run A: how far the error moves over those edges (settled: at most {SPE_SETTLED_PS:g})")
    except Failed as error:
        # no static error to print (a dead pump's drifts); run B is placed by the same edges' mean, the
        # lock test still prints, and the bench fails at its end
        unsettled = f"run A: {error}"
        spe = float(np.mean(a["errors"][STEP_EDGE_A - SPE_EDGES:STEP_EDGE_A]))
        print(unsettled)
    emit("settle_tail_mean_ps", mean * 1e12, "run A: mean phase error over the last 40 cycles, the step's tail in it")
    emit("settle_err_after_step_ps", a["errors"][STEP_EDGE_A] * 1e12, "run A: fb minus ref at the first delayed edge")
    v_locked = float(a["vz_before"][STEP_EDGE_A])

    b = transistor_run(runner, code, icode, v_locked, fit, spe, cp_en=cp_en, offsets=offsets, n=n, front=front)
    got = lock_test(a, b, locked_a, b["counts"], spe, n)
    emit("settle_correction_pct", 100 * got["corr_a"] / (STEP_PS * 1e-12),
         f"run A: the step taken back, last 40 cycles' mean less the first delayed edge (lock needs >= {100 * CORRECTION_A:g})")
    emit("settle_locked", int(got["settle_locked"]), "run A: spread, vctrl and correction")
    print(f"run B = {b['run']}: ten reference cycles on transistors alone, every block, PFD cleared, started in lock "
          f"from the second of two free passes, 100 ps step after edge {STEP_EDGE_B}")
    emit("tran_f_free_ghz", b["f_free"] / 1e9, "run B's free pass: the ring in the core at run A's vctrl")
    emit("tran_vctrl_v", b["v"], "run B: vctrl it starts at")
    emit("tran_count_min", min(b["counts"]), "run B: output clocks per divided period, least")
    emit("tran_count_max", max(b["counts"]), "run B: output clocks per divided period, greatest")
    emit("tran_start_err_ps", got["start_err"] * 1e12,
         f"run B: largest fb minus ref before the step, less run A's static error (in lock: <= {START_TOLERANCE_PS:g})")
    emit("tran_drift_ps", (b["errors"][STEP_EDGE_B - 1] - b["errors"][0]) * 1e12,
         "run B: fb minus ref at the last edge before the step less at the first (steady: near 0)")
    emit("tran_err_after_step_ps", (b["errors"][STEP_EDGE_B] - spe) * 1e12,
         "run B: fb minus ref at the first delayed edge, less run A's static error")
    emit("tran_err_end_ps", (b["errors"][-1] - spe) * 1e12, "run B: the same at its last edge")
    emit("tran_correction_ps", got["corr_b"] * 1e12, f"run B: the error taken back over its {got['edges_b']} edges from the step")
    emit("settle_correction_same_ps", got["corr_a_same"] * 1e12, "run A: the same over the same edges after its step")
    emit("tran_dvz_mv", got["dvz_b"] * 1e3, "run B: the integrating capacitor's move over those edges (down is right)")
    emit("settle_dvz_same_mv", got["dvz_a_same"] * 1e3, "run A: the same over the same edges after its step")
    emit("tran_correction_ok", int(got["corr_ok"] and got["dvz_ok"]),
         f"run B corrects and moves C1 at least {SHARE_B:g} of run A over the same edges")
    emit("p_mw", b["power"] * 1e3, "run B: supply power in lock, before the step, every block on transistors")
    print("run B, fb minus ref (ps) at each edge: " + " ".join(f"{error * 1e12:.2f}" for error in b["errors"]))
    emit("locked", int(got["locked"]), "run A locked with >= 75 % of the step corrected; run B started in lock, "
         f"counts {n}, corrects and moves C1 at least half as much as run A over the same edges")

    pct, p, (i_up, i_dn), baseline, model = step_agreement(runner, a, kv, v_lock, icode, n)
    np.savetxt(runner.dir / "step_compare.csv",
               np.column_stack([a["t_ref"][STEP_EDGE_A:], a["errors"][STEP_EDGE_A:] - baseline, model]), delimiter=",",
               header="t_ref_s,run_A_fb_minus_ref_less_before_s,loop_py_s")
    print(f"step agreement: run A against model/loop.py with Kv {p.kv / 1e9:.4f} GHz/V, Icp {p.icp * 1e6:.3f} uA "
          f"(up {i_up * 1e6:.3f}, dn {i_dn * 1e6:.3f}, code {icode}), R {p.r:.0f} Ohm, C1 {p.c1 * 1e12:.3f} pF, "
          f"C2 {p.c2 * 1e12:.4f} pF; run A's error before the step {baseline * 1e12:.2f} ps")
    emit("step_err_pct", pct, "run A against model/loop.py: largest edge-by-edge difference after the step, share of the step")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
    print(f"ngspice seconds in all: {sum(runner.seconds.values()):.0f}")
    if unsettled:
        raise Failed(unsettled)


def loop_dead_pump(runner, n=N_LOOP):
    """The loop bench with the pump disabled (cp_en low) in both runs: its lock test must read 0 (DR-17)."""
    print("dead-pump case: cp_en held low in runs A and B")
    loop_bench(runner, cp_en=0, n=n)


def loop_full(runner, cycles=150, step_edge=10, n=N_LOOP):
    """The whole transistor loop (every block on transistors) from the preset with the 100 ps step,
    judged by the same lock test; a long run, made by hand to measure its run time (DR-11)."""
    target = check_n(n) * FREF
    code, searched = find_band(runner, target)
    points = np.linspace(WINDOW[0], WINDOW[1], 4)
    fit = cubic_through(points, ring_sweep(runner, code, points, "fit", guess=0.75 * searched[code]))
    icode = pump_code(code, n)
    v_lock = solve(fit, target)
    v, edge, _, state = free_run(runner, code, icode, v_lock, fit, offsets=bank_offsets(runner, code, v_lock, n), n=n)
    start = time.time()
    done, t, (ref, fb, vctrl, vz, clk, isup) = core_run(runner, "full", code, icode, v, reference(edge, STEP_PS * 1e-12, step_edge),
                                                        edge + cycles / FREF, state=state, n=n)
    locked, mean, spread, move, t_ref, errors = lock_figures(runner, t, ref, fb, vctrl)
    print("the whole transistor loop: every block on transistors, 100 ps step after edge 10")
    emit("full_locked", int(locked), "whole transistor loop")
    emit("full_spe_ps", abs(mean) * 1e12, "whole transistor loop")
    emit("full_spread_ps", spread * 1e12, "whole transistor loop")
    emit("full_run_minutes", (time.time() - start) / 60, f"{cycles} reference cycles, one thread")
