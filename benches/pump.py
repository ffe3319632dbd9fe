"""The pump's DC figures that the model and loop benches call, and the `pump` bench.

hold_level: vctrl parked by `hold` (cp's amplifier A3), from an operating point of the transistor
bias and pump with vctrl loaded only by the loop filter; the band search counts at this level (DR-19).
hold_sigma: that level's 1-sigma spread over fixed mismatch seeds (the model's fine_window takes 3 of it).
icp: the pump's up and down currents into vctrl held at v, at a DAC code, from operating points with
up or dn held on (the mismatch rows take these per seed, DR-13, DR-16).
pump_bench: PFD, pump and filter on transistors in lock at 5 GHz's lock point, with the ring's gain
there: the reference spur (row ref_spur). The bias enters as its operating point held by ideal
sources, so the kick of the pump's edges back into pbias and nbias is left out of the ripple.
"""

import math

import numpy as np

import mismatch
import ring
from spice import F_TARGET, FREF, ICP_CODE, OPTIONS, V_MID, WINDOW, Failed, emit, ladder, wrdata

# The bias cell and the pump, as the core joins them (cells/ocaclk7_core.sp, ocaclk7_front).
FRONT = """
vsup vdd 0 {{vdd}}
vben ben 0 {{vdd}}
xbias ben hold pbias nbias vref vdd 0 bias
vup up 0 {{{up}*vdd}}
vupb upb 0 {{{upb}*vdd}}
vdn dn 0 {{{dn}*vdd}}
vdnb dnb 0 {{{dnb}*vdd}}
{code}
ven en 0 {{{en}*vdd}}
vhold hold 0 {{{hold}*vdd}}
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vctrl pbias nbias vdd 0 cp
"""


def code_lines(code):
    if not 0 <= int(code) <= 63:
        raise Failed(f"pump code {code} is outside 0..63")
    return "\n".join(f"vi{k} i{k} 0 {{{(int(code) >> k) & 1}*vdd}}" for k in range(6))


def front(code, up=0, dn=0, en=1, hold=0):
    return FRONT.format(code=code_lines(code), up=up, upb=1 - up, dn=dn, dnb=1 - dn, en=en, hold=hold)


def hold_level(runner, cells=None, name="cp_hold_op", code=22):
    """vctrl (V) with hold high and the pump off (cp_en low, as in the band search), loaded only by
    the loop filter: an operating point of bias + cp + lpf at the corner."""
    body = front(code, en=0, hold=1) + """
xlpf vctrl 0 lpf
.control
op
print v(vctrl) v(pbias)
.endc
"""
    log = runner.run(name, body, cells=cells)
    level = runner.values(log, ["v(vctrl)"])["v(vctrl)"]
    if not 0.05 < level < runner.vdd - 0.05:
        raise Failed(f"run {name}: hold level {level:.4f} V is not a parked level")
    return level


def front_op(runner, code, v, cells=None, name=None):
    """One operating point of the bias and two pumps at DAC code `code`, vctrl of both held at v: one
    pump with up held on, one with dn held on (a seeded netlist gives both the same offsets, since
    they are lines of one subcircuit). Returns {iu, id (A, into and out of vctrl), pbias, nbias (V)}."""
    name = name or f"cp_op_c{int(code)}"
    body = f"""
vsup vdd 0 {{vdd}}
vben ben 0 {{vdd}}
xbias ben 0 pbias nbias vref vdd 0 bias
von on 0 {{vdd}}
voff off 0 0
{code_lines(code)}
* xu: up held on, dn off; xd: dn held on, up off; en high, hold low
xu on off off on i0 i1 i2 i3 i4 i5 on off vcu pbias nbias vdd 0 cp
xd off on on off i0 i1 i2 i3 i4 i5 on off vcd pbias nbias vdd 0 cp
vmu vcu vvc 0
vmd vcd vvc 0
vvc vvc 0 {float(v):.6f}
.control
op
* ngspice counts a source's current from + through it to -: the pump's current into vcu is
* +vmu#branch, its current out of vcd is -vmd#branch
let iu = vmu#branch
let id = -vmd#branch
let vpbias = v(pbias)
let vnbias = v(nbias)
print iu id vpbias vnbias
.endc
"""
    log = runner.run(name, body, cells=cells)
    found = runner.values(log, ["iu", "id", "vpbias", "vnbias"])
    return {"iu": found["iu"], "id": found["id"], "pbias": found["vpbias"], "nbias": found["vnbias"]}


def icp(runner, code, v, cells=None, name=None):
    """(i_up, i_dn) in A: the pump's current into vctrl with up held on, and out of it with dn held on,
    vctrl held at v, DAC code `code`, en high, hold low (front_op). A sequence of v gives arrays."""
    if np.ndim(v) == 0:
        point = front_op(runner, code, v, cells, name)
        return point["iu"], point["id"]
    found = [front_op(runner, code, volts, cells, f"{name or f'cp_op_c{int(code)}'}_{k}") for k, volts in enumerate(v)]
    return np.array([f["iu"] for f in found]), np.array([f["id"] for f in found])


def seed_cells(runner, seed):
    """The corner's netlist with seed `seed`'s threshold offsets (benches/mismatch.py), as a file."""
    path = runner.dir / f"cells_mm{seed}.spice"
    sample, count = mismatch.apply(runner.cells.read_text(), seed)
    if count == 0:
        raise Failed("the netlist has no transistor to give an offset to")
    path.write_text(sample)
    return path


def icp_seeds(runner, code=ICP_CODE, v=V_MID, seeds=20):
    """(i_up, i_dn) arrays over fixed seeds 1..seeds of the specification's mismatch on every
    transistor (bias and pump alike), vctrl held at v: one operating point a seed."""
    found = [icp(runner, code, v, cells=seed_cells(runner, seed), name=f"cp_icp_c{code}_mm{seed}")
             for seed in range(1, seeds + 1)]
    return np.array([f[0] for f in found]), np.array([f[1] for f in found])


def hold_sigma(runner, seeds=20):
    """The hold level's spread under the specification's mismatch (V, 1 sigma over fixed seeds
    1..seeds): one operating point of bias + cp + lpf a seed (hold_level). The model bench's
    fine_window takes 3 sigma of it from the window margin (DR-19)."""
    levels = np.array([hold_level(runner, cells=seed_cells(runner, seed), name=f"cp_hold_op_mm{seed}")
                       for seed in range(1, seeds + 1)])
    return float(levels.std(ddof=1))


# ---- the pump bench: the reference spur in lock ------------------------------------------------

def lock_point(runner, target=F_TARGET, delta=0.010, v_search=None):
    """The ring at its lock point for `target`: the band the search keeps (ring.find_band, at hold's
    level: hold_level's operating point unless v_search is given), vctrl there by a straight line through the search point and the window edge beyond the
    target, then Kv (Hz/V) from two ring points delta either side of it, and vctrl again from them.
    Returns (band, v_lock, kv, f_search)."""
    if v_search is None:
        v_search = hold_level(runner)
        emit("hold_v", v_search, "hold's level of vctrl, where the search counts (DC)")
    band, measured = ring.find_band(runner, target, v_search=v_search)
    f_search = measured[band]
    v_edge = WINDOW[1] if f_search < target else WINDOW[0]
    f_edge = ring.ring_sweep(runner, band, [v_edge], "lock_edge", guess=0.85 * min(f_search, target))[0]
    if not min(f_search, f_edge) <= target <= max(f_search, f_edge):
        raise Failed(f"band {band} does not reach {target / 1e9:.3f} GHz between {v_search:.3f} and {v_edge:.3f} V")
    v0 = v_search + (target - f_search) * (v_edge - v_search) / (f_edge - f_search)
    f1, f2 = ring.ring_sweep(runner, band, [v0 - delta, v0 + delta], "lock_kv", guess=0.85 * target)
    kv = (f2 - f1) / (2 * delta)
    if not kv > 0:
        raise Failed(f"the ring's gain at the lock point is not positive ({kv:.4g} Hz/V)")
    v_lock = v0 - delta + (target - f1) / kv
    if not WINDOW[0] <= v_lock <= WINDOW[1]:
        raise Failed(f"the lock point {v_lock:.4f} V is outside the window")
    return band, v_lock, kv, f_search


def fundamental(t, v, f, start, periods):
    """Amplitude (V) of v's component at f, over `periods` whole periods from `start`: v resampled on
    a uniform grid (400 points a period), its drift removed first (a steady slope a, taken from
    v(t + (periods - 1)/f) - v(t) over a period: p(t) + a t has exactly that difference), then the
    Fourier sum 2 |mean(v e^(-j 2 pi f t))|. Failed if the record does not cover the span."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 8 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise Failed("fundamental: a record of increasing times and finite values is needed")
    if periods < 2 or f <= 0:
        raise Failed("fundamental: at least two whole periods of a positive frequency")
    period = 1.0 / f
    if start < t[0] or start + periods * period > t[-1] * (1 + 1e-12):
        raise Failed("fundamental: the record does not cover the periods asked for")
    grid = start + np.arange(periods * 400) * period / 400
    u = np.interp(grid, t, v).reshape(periods, 400)
    slope = np.mean(u[-1] - u[0]) / ((periods - 1) * period)
    u = u.ravel() - slope * (grid - start)
    return float(2.0 * abs(np.mean(u * np.exp(-2j * np.pi * f * (grid - start)))))


def spur_dbc(kv, v1, fref=FREF):
    """Reference spur (dBc) of a ripple of amplitude v1 (V) at fref on a ring of gain kv (Hz/V):
    vctrl = V1 cos(w t) moves the frequency by Kv V1 cos(w t), a phase modulation of index
    beta = Kv V1 / fref, whose first sidebands stand at beta/2 of the carrier each:
    spur = 20 log10(Kv V1 / (2 fref))."""
    if not (kv > 0 and v1 > 0 and fref > 0):
        raise Failed(f"spur_dbc: gain, ripple and reference must be positive (kv {kv}, v1 {v1}, fref {fref})")
    return 20.0 * math.log10(kv * v1 / (2.0 * fref))


PUMP_DECK = """
vsup vdd 0 {{vdd}}
* the bias's operating point at the lock point (front_op), held: the pump's transient is run on it
vpb pbias 0 {pbias:.6f}
vnb nbias 0 {nbias:.6f}
* ideal edges at 250 MHz, 20 ps ramps; fb follows ref by the static phase offset tau
vref ref 0 PULSE(0 {{vdd}} {t_ref:.4e} 20p 20p {high:.4e} {period:.4e})
vfb fb 0 PULSE(0 {{vdd}} {t_fb:.4e} 20p 20p {high:.4e} {period:.4e})
Cwref ref 0 {{0.5f*wlscale*cscale}}
Cwfb fb 0 {{0.5f*wlscale*cscale}}
xpfd ref fb up upb dn dnb vdd 0 pfd
{code}
ven en 0 {{vdd}}
vhold hold 0 0
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vcp pbias nbias vdd 0 cp
* vm: the pump's current into the filter
vm vcp vctrl 0
xlpf vctrl 0 lpf
Cwv vctrl 0 {{2f*wlscale*cscale}}
.ic v(vctrl)={v:.6f} v(xlpf.vz)={v:.6f}
.ic v(xpfd.rq)=0 v(xpfd.fq)=0 v(xpfd.rqb)={{vdd}} v(xpfd.fqb)={{vdd}}
{options}
.tran STEP {stop:.4e} 0 STEP
.control
run
meas tran qnet integ i(vm) from={q_from:.4e} to={q_to:.4e}
let qcycle = qnet/{q_cycles}
print qcycle
wrdata {name}.txt v(vctrl)
.endc
"""
FIRST_EDGE = 1e-9     # the first edge of ref or fb (the PFD's flip-flops start cleared)
SETTLE_CYCLES = 3     # before the ripple is read: R with C2 (C1 in series) settles in about 3.5 ns
SPUR_CYCLES = 3       # whole reference periods read (4 gave the same V1 within 1 % at tt)
STEPS = ("20p", "5p", "2p")  # largest steps: the truncation-error control cuts them at every edge


def pump_run(runner, name, point, v, tau, cycles, q_from_cycle):
    """One transient of PFD, pump and filter in lock: `cycles` reference periods with fb tau after ref,
    vctrl and the filter's capacitor starting at v. Returns (run name, the first reference edge (s),
    net charge a cycle into the filter from cycle q_from_cycle on (C)); a cycle runs from half a
    period before its reference edge."""
    period = 1.0 / FREF
    first = FIRST_EDGE + max(0.0, -tau)  # an fb edge before ref's first stays after t = 0
    end = first + (cycles - 0.5) * period
    q_from = first + (q_from_cycle - 0.5) * period
    body = PUMP_DECK.format(pbias=point["pbias"], nbias=point["nbias"], t_ref=first, t_fb=first + tau,
                            high=period / 2 - 20e-12, period=period, code=code_lines(ICP_CODE), v=v,
                            options=OPTIONS, stop=end + 20e-12, q_from=q_from, q_to=end, q_cycles=cycles - q_from_cycle,
                            name=name)
    tag = ladder(runner, name, body, [], STEPS)
    q = runner.values((runner.dir / f"{tag}.log").read_text(), ["qcycle"])["qcycle"]
    return tag, first, q


def pump_bench(runner):
    """The reference spur (row ref_spur): the ring's lock point and gain at 5 GHz, the pump at code 22 on
    the bias's operating point there, the static phase offset that makes the pump's net charge a cycle
    zero (lock), and vctrl's ripple at fref over whole periods after settling, through spur_dbc."""
    band, v_lock, kv, f_search = lock_point(runner)
    emit("band", band, "the band the search keeps for 5 GHz")
    emit("v_lock", v_lock, "vctrl at 5 GHz in that band, V")
    emit("kv_ghz_per_v", kv / 1e9, "the ring's gain there, from two points 20 mV apart")
    emit("kvf", kv / F_TARGET, "Kv/f there, 1/V")
    point = front_op(runner, ICP_CODE, v_lock, name="cp_op_lock")
    icp_mean = 0.5 * (point["iu"] + point["id"])
    emit("icp_ua", icp_mean * 1e6, "code 22 at the lock point, mean of up and dn (DC)")
    emit("updn_mismatch_pct", 100 * (point["iu"] - point["id"]) / icp_mean, "up less dn at the lock point (DC)")
    # lock: the offset tau of fb after ref at which the pump's net charge a cycle is zero. While up
    # and dn overlap the charge is linear in tau, with slope Iup for tau > 0 and Idn for tau < 0: a
    # first guess from the DC currents, then, if the long run still leaves more than 1 % of the
    # first charge (or 0.01 fC), a secant step and the long run again at it
    _, _, q0 = pump_run(runner, "pump_q", point, v_lock, 0.0, 2, 1)
    slope = point["iu"] if q0 < 0 else point["id"]
    if not slope > 0:
        raise Failed(f"the pump gives no current at the lock point (up {point['iu']:.3g} A, dn {point['id']:.3g} A)")
    limit = 0.75 / FREF  # the PFD's range is a period: keep fb's edge inside it
    tau = float(np.clip(-q0 / slope, -limit, limit))
    cycles = SETTLE_CYCLES + SPUR_CYCLES  # the run ends where the read periods do
    tag, first, q1 = pump_run(runner, "pump_lock", point, v_lock, tau, cycles, SETTLE_CYCLES)
    if abs(q1) > max(0.01 * abs(q0), 1e-17) and q1 != q0 and tau != 0:
        tau = float(np.clip(tau - q1 * tau / (q1 - q0), -limit, limit))
        tag, first, q1 = pump_run(runner, "pump_lock2", point, v_lock, tau, cycles, SETTLE_CYCLES)
    emit("q_offset0_fc", q0 * 1e15, "net charge a cycle into the filter with fb on ref (run pump_q)")
    emit("spo_ps", tau * 1e12, f"static phase offset of lock: fb after ref (run {tag})")
    emit("q_lock_fc", q1 * 1e15, f"net charge a cycle left in lock (run {tag})")
    t, (vctrl,) = wrdata(runner.dir / f"{tag}.txt", 1)
    start = first + (SETTLE_CYCLES - 0.5) / FREF
    v1 = fundamental(t, vctrl, FREF, start, SPUR_CYCLES)
    emit("ripple_v1_uv", v1 * 1e6, f"vctrl's fundamental at fref over {SPUR_CYCLES} periods (run {tag})")
    emit("spur_dbc", spur_dbc(kv, v1), "20 log10(Kv V1 / (2 fref))")
    emit("pump_cpu_s", sum(runner.seconds.values()), "the bench's ngspice seconds")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))


def spread(runner, seeds=20):
    """Icp at code 22 and the hold level over fixed seeds of the specification's mismatch (DR-16,
    DR-19), operating points only; run by hand (python3 benches/pump.py --corner C --dir D), its
    figures recorded in doc/notes/cp-bank-averaging.md."""
    i_up, i_dn = icp_seeds(runner, seeds=seeds)
    mean = 0.5 * (i_up + i_dn)
    emit("icp_mm_min_ua", mean.min() * 1e6, f"code 22 at {V_MID} V, mean of up and dn, least of {seeds} seeds")
    emit("icp_mm_max_ua", mean.max() * 1e6, f"greatest of {seeds} seeds")
    emit("icp_mm_sigma_pct", 100 * mean.std(ddof=1) / mean.mean(), "1 sigma")
    emit("updn_mm_max_pct", 100 * np.max(np.abs(i_up - i_dn) / mean), f"worst |up - dn| / mean of {seeds} seeds")
    emit("hold_v", hold_level(runner), "hold's level, no mismatch")
    emit("hold_mm_sigma_mv", hold_sigma(runner, seeds) * 1e3, f"its spread over {seeds} seeds, 1 sigma")


if __name__ == "__main__":
    import argparse
    from spice import Runner
    parser = argparse.ArgumentParser(description="Icp and the hold level under mismatch at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--wire")
    spread(Runner(parser.parse_args()))
