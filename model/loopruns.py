"""The loop bench's transistor runs (DR-11): run A, the settling run (bias, pfd, cp, lpf on transistors,
ring and dividers behavioural, fitted at the corner), and run B, ten reference cycles on transistors
alone, started in lock; and the whole transistor loop, run by hand for its run time."""

import time

import numpy as np

from spice import (F_TARGET, FREF, ICP_CODE, N_LOOP, OPTIONS, ROOT, SETTLE_OPTIONS, START_TOLERANCE_PS, STEP_PS,
                   V_MID, WINDOW, Failed, code_bits, emit, inner_nodes, ladder, node_voltages, rises, subcircuits,
                   wrdata)
from ring import cubic_slope, cubic_through, find_band, ring_sweep, solve


def controls(runner, code, icode=ICP_CODE, n=N_LOOP, cp_en=1):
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
    tstep = first_edge + (step_after_edges - 1) * 4e-9 + 3e-9
    return REFERENCE.format(step=f"{step_s * 1e12:.0f} ps", sharp=EDGE_SHARPNESS, fref=FREF, t0=f"{first_edge:.6e}",
                            tstep=f"{tstep:.6e}", shift=f"{step_s * FREF:.6e}")


def phase_errors(t_ref, t_fb):
    """fb minus ref for each ref edge, against the nearest fb edge (seconds)."""
    return np.array([t_fb[np.argmin(np.abs(t_fb - x))] - x for x in t_ref])


def settling_run(runner, fit, v_start, step_edge=10, stop_ns=600):
    """Run A (DR-11): bias, pfd, cp and lpf on transistors, closed on the behavioural ring and divider
    fitted at this corner; from lock at v_start, a 100 ps reference phase step after `step_edge` edges."""
    first = 1e-9
    ph0 = (-(first) * FREF) % 1.0
    body = f"""
vsup vdd 0 {{vdd}}
{controls(runner, 0)}
{reference(first, STEP_PS * 1e-12, step_edge)}
xfront ref_in fb i0 i1 i2 i3 i4 i5 cpen hold ben vctrl pbias vdd 0 ocaclk7_front
xring vctrl fb vdd 0 vcodiv_b f0={fit[0]:.6e} k1={fit[1]:.6e} k2={fit[2]:.6e} k3={fit[3]:.6e} vm={V_MID} n={N_LOOP} fref={FREF:.6e} ph0={ph0:.9f} cin=1f
.ic v(vctrl)={v_start:.6f} v(xfront.xlpf.vz)={v_start:.6f}
{SETTLE_OPTIONS}
.tran STEP {stop_ns}n 0 STEP
.control
run
wrdata settle.txt v(ref_in) v(fb) v(vctrl) v(xfront.xlpf.vz)
.endc
"""
    name = ladder(runner, "settle", body, ["benches/behav/vcodiv_b.sp", "cells/ocaclk7_core.sp"], ("5p", "2p", "1p"))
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


CORE_BODY = """
vsup vdd 0 {{vdd}}
{controls}
{reference}
xcore ref_in b0 b1 b2 b3 i0 i1 i2 i3 i4 i5 p0 p1 p2 p3 ext cpen hold ben clk_out fb vctrl vdd 0 ocaclk7_core
Ctree clk_out 0 20f
{start}
.options rshunt=1e9
{options}
.tran STEP {stop:.4e} 0 STEP{uic}
.control
run
wrdata {name}.txt v(ref_in) v(fb) v(vctrl) v(xcore.xfront.xlpf.vz) v(clk_out) i(vsup)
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
xfront ref_in fb i0 i1 i2 i3 i4 i5 cpen hold ben vctrl pbias vdd 0 ocaclk7_front
Cw_pbias_ring pbias 0 {{0.5f*wlscale*cscale}}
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
vpb pbias 0 {pbias:.6f}
xvco vctrl b0 b1 b2 b3 hold pbias outp outn vdd 0 vco
xbuf outp outn clk_out vdd 0 clkbuf
Cw_outp outp 0 {{0.5f*wlscale*cscale}}
Cw_outn outn 0 {{0.5f*wlscale*cscale}}
Cw_clk_out clk_out 0 {{2f*wlscale*cscale}}
Ctree clk_out 0 20f
.options rshunt=1e9
.op
.control
run
print all
.endc
"""


def joined_start(runner, code, v, cp_en, name):
    """.ic lines for every node of the core from the operating points of its two halves, solved
    apart: the front (bias, pfd, cp, lpf) with vctrl held at v, and the ring and buffer with pbias at
    the front's value. The halves meet only at gates and behind the ring's 1.5 MOhm bias filter, so
    together they are the core's operating point but for the divider, which starts at 0 V
    (doc/notes/loop-core-op.md)."""
    front = node_voltages(runner.run(f"{name}_front_op", FRONT_OP.format(controls=controls(runner, code, cp_en=cp_en), v=v),
                                     ["cells/ocaclk7_core.sp"]))
    if "pbias" not in front:
        raise Failed("the front's operating point printed no pbias")
    ring = node_voltages(runner.run(f"{name}_ring_op", RING_OP.format(controls=controls(runner, code, cp_en=cp_en), v=v,
                                                                         pbias=front["pbias"])))
    values = {}
    for node, volts in front.items():
        if node.startswith("xfront."):
            values[f"xcore.{node}"] = volts
    values["xcore.pbias"] = front["pbias"]
    for node, volts in ring.items():
        if node.startswith(("xvco.", "xbuf.")) or node in ("outp", "outn"):
            values[f"xcore.{node}"] = volts
    values["clk_out"] = ring["clk_out"]
    values["xcore.outp"], values["xcore.outn"] = 0.0, runner.vdd  # the kick that starts the ring
    values["vctrl"] = values["xcore.xfront.xlpf.vz"] = v
    lines = [f"v({node})={volts:.6g}" for node, volts in values.items()]
    return "\n".join(".ic " + " ".join(lines[k:k + 8]) for k in range(0, len(lines), 8)) + "\n" + divider_start(runner)


def core_run(runner, name, code, v, reference_text, stop, cp_en=1):
    """One transient of the whole transistor core. Its start is the first of: the core's operating
    point with vctrl held at v; the same with the divider's inner nodes held at 0 V; the joined
    operating points of its two halves (uic). Each start is run at a 2 ps and then a 1 ps largest
    step; the last failure stands (doc/notes/loop-core-op.md)."""
    plain = f".ic v(vctrl)={v:.6f} v(xcore.xfront.xlpf.vz)={v:.6f} v(xcore.outp)=0 v(xcore.outn)={{vdd}}"
    starts = [("", plain, ""), ("_held", plain + "\n" + divider_start(runner), ""), ("_joined", None, " uic")]
    for k, (tag, start, uic) in enumerate(starts):
        try:
            if start is None:
                start = joined_start(runner, code, v, cp_en, name + tag)
            body = CORE_BODY.format(controls=controls(runner, code, cp_en=cp_en), reference=reference_text, stop=stop,
                                    name=name + tag, options=OPTIONS, start=start, uic=uic)
            done = ladder(runner, name + tag, body, CORE_INCLUDES, ("2p", "1p"))
            t, columns = wrdata(runner.dir / f"{done}.txt", 6)
            return t, columns
        except Failed as error:
            if k == len(starts) - 1:
                raise
            print(f"run {name}{tag} found no start ({str(error)[:100]}); next start")


def free_run(runner, code, v, fit, tries=3, cycles=3):
    """Pass 1 of run B: the transistor core with its pump off and no reference edges, vctrl held by the
    filter at v; the divided clock's edges give the phase to start the reference at. If its period is
    off 4 ns by more than 2 ps, v is corrected by the fitted slope and the pass run again (at most
    `tries` runs). Returns (v, fb edges)."""
    for attempt in range(tries):
        quiet = "vrq ref_in 0 0"
        t, (_, fb, *_rest) = core_run(runner, f"free{attempt}", code, v, quiet, (cycles + 0.5) * 4e-9 + 1.5e-9, cp_en=0)
        edges = rises(t, fb, runner.vdd / 2)
        edges = edges[edges > 1.0e-9]
        if len(edges) < 3:
            raise Failed("the transistor divider gave too few edges with the ring free-running")
        period = float(np.diff(edges[-3:]).mean())
        if abs(period - 4e-9) <= 2e-12:
            return v, edges
        # the ring runs at N / period; move vctrl by the fitted slope to bring it to N fref
        v = float(np.clip(v + (FREF - 1.0 / period) * N_LOOP / cubic_slope(fit, v), *WINDOW))
    raise Failed(f"the free-running transistor loop stayed {period * 1e12 - 4000:.1f} ps a period off after {tries} runs")


def transistor_run(runner, code, v, fit, spe, cycles=10, step_edge=4):
    """Run B (DR-11): ten reference cycles on transistors alone, started in lock, with the 100 ps step
    after `step_edge` edges. Returns its figures."""
    v, edges = free_run(runner, code, v, fit)
    start = edges[0] - spe  # the reference edge that the free-running fb edge would meet in lock
    stop = start + cycles * 4e-9 + 0.5e-9
    t, (ref, fb, vctrl, vz, clk, isup) = core_run(runner, "transistor", code, v, reference(start, STEP_PS * 1e-12, step_edge), stop)
    t_ref, t_fb, t_clk = rises(t, ref, runner.vdd / 2), rises(t, fb, runner.vdd / 2), rises(t, clk, runner.vdd / 2)
    t_fb = t_fb[t_fb > start - 0.1e-9]  # from the divided edge the reference starts against
    counts = [np.count_nonzero((t_clk > a) & (t_clk <= b)) for a, b in zip(t_fb[:-1], t_fb[1:])]
    if len(t_ref) < cycles or len(counts) < cycles - 1:
        raise Failed(f"run B gave {len(t_ref)} reference and {len(t_fb)} divided edges in {cycles} cycles")
    errors = phase_errors(t_ref, t_fb) - spe
    before, after, end = errors[step_edge - 1], errors[step_edge], errors[-1]
    window = (t >= t_ref[0]) & (t <= t_ref[step_edge - 1])
    power = float(np.trapezoid(-isup[window], t[window]) / (t[window][-1] - t[window][0]) * runner.vdd)
    vz_before, vz_end = np.interp([t_ref[step_edge - 1] - 0.5e-9, t_ref[-1] - 0.5e-9], t, vz)
    start_error = float(np.abs(errors[:step_edge]).max())  # from the first reference edge to the step
    return {"counts": counts, "before": before, "after": after, "end": end, "power": power, "start_error": start_error,
            "dvz": vz_end - vz_before, "v": v, "t": t, "vctrl": vctrl, "errors": errors, "t_ref": t_ref}


def loop_bench(runner):
    """The closed loop at N = 20 by the specification's two runs (DR-11), and the figures of each."""
    code, searched = find_band(runner, F_TARGET)
    points = np.linspace(WINDOW[0], WINDOW[1], 4)
    freqs = ring_sweep(runner, code, points, "fit", guess=3e9)
    fit = cubic_through(points, freqs)
    v_lock = solve(fit, F_TARGET)
    print(f"preset: band {code} (searched {sorted(searched)}), vctrl {v_lock:.4f} V from the ring measured at this corner")
    emit("preset_band", code, "found by this bench's own binary search of the transistor ring")
    emit("preset_vctrl_v", v_lock, "where the fitted transistor tuning curve gives 5 GHz")
    emit("kv_ghz_per_v", cubic_slope(fit, v_lock) / 1e9, "the ring's gain at the preset, from the same fit")

    t, ref, fb, vctrl, vz = settling_run(runner, fit, v_lock)
    locked_a, mean, spread, move, t_ref, errors = lock_figures(runner, t, ref, fb, vctrl)
    np.savetxt(runner.dir / "settle_errors.csv", np.column_stack([t_ref[-len(errors):], errors]), delimiter=",",
               header="t_ref_s,fb_minus_ref_s (last cycles of run A)")
    print("run A = settling run: bias, pfd, cp, lpf on transistors; ring, buffer and divider behavioural, fitted at this corner")
    emit("settle_locked", int(locked_a), "run A")
    emit("settle_spread_ps", spread * 1e12, "run A: largest phase error off its mean, last 40 cycles")
    emit("settle_vctrl_move_mv", move * 1e3, "run A: vctrl's movement over the last 40 cycles")
    emit("spe_ps", abs(mean) * 1e12, "run A: magnitude of the mean phase error at the PFD inputs in lock")
    v_locked = float(np.interp(t_ref[-1] - 0.5e-9, t, vz))

    b = transistor_run(runner, code, v_locked, fit, mean)
    count_ok = all(count == N_LOOP for count in b["counts"])
    sign_ok = (b["after"] < -0.5 * STEP_PS * 1e-12) and (b["end"] > b["after"]) and (b["dvz"] < 0)
    started_ok = b["start_error"] <= START_TOLERANCE_PS * 1e-12
    print("run B = ten reference cycles on transistors alone, every block, started in lock, 100 ps step after edge 4")
    emit("tran_count_min", min(b["counts"]), "run B: output clocks per divided period, least")
    emit("tran_count_max", max(b["counts"]), "run B: output clocks per divided period, greatest")
    emit("tran_err_after_step_ps", b["after"] * 1e12, "run B: fb minus ref, first edge after the step, less the run-A mean")
    emit("tran_err_end_ps", b["end"] * 1e12, "run B: the same at the last edge (the correction)")
    emit("tran_dvz_mv", b["dvz"] * 1e3, "run B: the integrating capacitor's change after the step (down is right)")
    emit("tran_start_err_ps", b["start_error"] * 1e12, f"run B: largest fb minus ref before the step, less the run-A mean (in lock: <= {START_TOLERANCE_PS:g})")
    emit("tran_sign_ok", int(sign_ok), "run B")
    emit("p_mw", b["power"] * 1e3, "run B: supply power in lock, before the step, every block on transistors")
    emit("locked", int(locked_a and count_ok and sign_ok and started_ok),
         "run A locked, and run B started in lock, counts 20 and corrects with the right sign")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))


def loop_full(runner, cycles=150, step_edge=10):
    """The whole transistor loop (every block on transistors) from the preset with the 100 ps step,
    judged by the same lock test; a long run, made by hand to measure its run time (DR-11)."""
    code, _ = find_band(runner, F_TARGET)
    points = np.linspace(WINDOW[0], WINDOW[1], 4)
    fit = cubic_through(points, ring_sweep(runner, code, points, "fit", guess=3e9))
    v, edges = free_run(runner, code, solve(fit, F_TARGET), fit)
    start = time.time()
    t, (ref, fb, vctrl, vz, clk, isup) = core_run(runner, "full", code, v, reference(edges[0], STEP_PS * 1e-12, step_edge),
                                                  edges[0] + cycles * 4e-9)
    locked, mean, spread, move, t_ref, errors = lock_figures(runner, t, ref, fb, vctrl)
    print("the whole transistor loop: every block on transistors, 100 ps step after edge 10")
    emit("full_locked", int(locked), "whole transistor loop")
    emit("full_spe_ps", abs(mean) * 1e12, "whole transistor loop")
    emit("full_spread_ps", spread * 1e12, "whole transistor loop")
    emit("full_run_minutes", (time.time() - start) / 60, f"{cycles} reference cycles, one thread")
