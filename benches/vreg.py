"""The ring supply regulator's bench (`vreg`): its loop gain, output impedance, supply rejection,
start-up, dropout and offset, with the ring's legs as its load over the ring's load range."""

import re

import numpy as np

from spice import ROOT, WINDOW, Failed, emit, merge_parallel, wrdata
import mismatch
import ring

# This stage feeds vref from an ideal source; the bias's own vref comes later. 0.4425 V is 0.75 of
# the chosen vreg of 0.590 V (the cell's divider), set by the rejection at ss, 125 C.
VREF = 0.4425
# The ring's load range: the fastest and slowest band at both window edges. hold parks vctrl at
# the window's middle, inside this range.
LOAD_POINTS = [(0, WINDOW[0]), (0, WINDOW[1]), (15, WINDOW[0]), (15, WINDOW[1])]
PSR_AT = (1e3, 1e6, 10e6, 100e6)
PSR_BAND = 100e6
Z_AT = 5e6
SEEDS = 20
SETTLE_SHARE = 0.01
# vreg's nominal level as a .nodeset of the ac deck's outputs: a hint to the operating point alone,
# which failed without it at tt, -40 C with twelve regulators in one deck
NODESET_V = 0.590
DROPOUT_SHARE = 0.01

# Copies of the ring's legs (cells/vco.sp: Nfix, Ngm, Rdeg, Npd, Npm) on their own supply node. The
# fixed leg's gate is held vsg under that node, as a diode on the rail would hold it, so the legs
# stay current sources whatever the rail; the drains go into vring, held at its running level.
LEGS = """
.subckt vreg_legs vctrl vring vsrc vss vsg=0.3
Vfg vsrc lg {vsg}
Nfix vring lg vsrc vsrc pmos_lvt nfin=2 l=40n m=120
Ngm dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=16
Rdeg sfine vss {7k*rscale}
Npd dfine dfine vsrc vsrc pmos_slvt nfin=4 l=40n m=6
Npm vring dfine vsrc vsrc pmos_slvt nfin=4 l=40n m=48
Cw_lg lg vss {0.15f*wlscale*cscale}
Cw_dfine dfine vss {0.15f*wlscale*cscale}
Cw_sfine sfine vss {0.15f*wlscale*cscale}
.ends vreg_legs
"""


def cell_text(runner):
    """The vreg subcircuit: from the netlist where the library holds it, else cells/vreg.sp."""
    text = runner.cells.read_text()
    found = re.search(r"(?ims)^\.subckt\s+vreg\s.*?^\.ends\s+vreg\b[^\n]*", text)
    if found:
        return found.group(0)
    path = ROOT / "cells" / "vreg.sp"
    if not path.exists():
        raise Failed("cells/vreg.sp is missing")
    return path.read_text()


def renamed(text, name):
    """The vreg subcircuit under another name."""
    text, count = re.subn(r"(?im)^(\.subckt\s+)vreg\b", rf"\g<1>{name}", text)
    text = re.sub(r"(?im)^(\.ends\s+)vreg\b", rf"\g<1>{name}", text)
    if count != 1:
        raise Failed("the vreg cell's text holds no single .subckt vreg")
    return text


def probed(text):
    """The cell with a voltage-injection probe between the divider's tap fb and the pair's gates on it.
    The tap is low impedance against the gates at every frequency, and the divider's capacitors do not
    bypass the probe there, so it reads the loop gain as -v(fb)/v(vfbt)."""
    text, count = re.subn(r"(?im)^(N\w+\s+\S+\s+)fb(\s)", r"\g<1>vfbt\g<2>", renamed(text, "vreg_probe"))
    if count == 0:
        raise Failed("the vreg cell has no transistor gate on fb for the loop probe")
    text = re.sub(r"(?im)^(\.subckt\s+vreg_probe\b[^\n]*\n)", r"\g<1>Vprobe vfbt fb dc 0 ac 1\n", text)
    return text


def phase_margin(freq, loop):
    """(crossover Hz, phase margin deg) of a loop gain T(f), positive at DC for negative feedback:
    the least margin over every fall of |T| through 1, by log-linear interpolation. Failed where the
    data are garbled or |T| never falls through 1 in the band."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.ndim != 1 or freq.shape != loop.shape or len(freq) < 3:
        raise Failed("phase_margin: one loop gain a frequency, three or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop)) and np.all(np.diff(freq) > 0) and freq[0] > 0):
        raise Failed("phase_margin: frequencies rising and every value finite")
    if loop[0].real <= 0:
        raise Failed("phase_margin: the loop gain is not positive at the lowest frequency")
    mag = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(falls) == 0:
        raise Failed("phase_margin: |T| does not fall through 1 in the band")
    found = []
    for i in falls:
        share = mag[i] / (mag[i] - mag[i + 1])
        logf = np.log10(freq[i]) + share * (np.log10(freq[i + 1]) - np.log10(freq[i]))
        found.append((10 ** logf, 180.0 + phase[i] + share * (phase[i + 1] - phase[i])))
    return min(found, key=lambda item: item[1])


def least(values):
    """(value, index) of the least of values, which must be finite."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise Failed("least: one or more finite values")
    i = int(np.argmin(values))
    return float(values[i]), i


def at_frequency(freq, values, f):
    """|values| at f, log-linear between the two points around it."""
    freq = np.asarray(freq, float)
    if not freq[0] <= f <= freq[-1]:
        raise Failed(f"at_frequency: {f:g} Hz is outside the run's {freq[0]:g}..{freq[-1]:g} Hz")
    return float(10 ** np.interp(np.log10(f), np.log10(freq), np.log10(np.abs(values))))


def rejection_db(freq, gain, f):
    """Supply rejection in dB at f of a supply-to-output gain."""
    return -20.0 * np.log10(at_frequency(freq, gain, f))


def settle_time(t, v, start, share=SETTLE_SHARE, tail=0.1):
    """Time from `start` to the last instant v lies outside share of its final value, the final value
    being v's mean over the run's last `tail` of its length, which must itself hold within a tenth of
    share; Failed where it does not."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or len(t) < 10 or not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise Failed("settle_time: a waveform of ten or more finite points")
    end = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(v[end].mean())
    if final <= 0 or np.ptp(v[end]) > 0.1 * share * final:
        raise Failed(f"settle_time: the run ends unsettled ({np.ptp(v[end]) * 1e3:.3f} mV over its last {tail:.0%})")
    outside = np.nonzero((np.abs(v - final) > share * final) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0, final
    return float(t[min(outside[-1] + 1, len(t) - 1)] - start), final


def dropout_point(vdd, vreg, share=DROPOUT_SHARE):
    """vdd - vreg where a falling supply first lets vreg fall share below its level at the highest
    vdd of the sweep (the first point), by linear interpolation."""
    vdd, vreg = np.asarray(vdd, float), np.asarray(vreg, float)
    if vdd.shape != vreg.shape or len(vdd) < 3 or not np.all(np.diff(vdd) < 0):
        raise Failed("dropout_point: a sweep of falling vdd")
    floor = (1 - share) * vreg[0]
    below = np.nonzero(vreg < floor)[0]
    if len(below) == 0 or below[0] == 0:
        raise Failed("dropout_point: vreg does not fall out of regulation within the sweep")
    i = below[0]
    share_i = (vreg[i - 1] - floor) / (vreg[i - 1] - vreg[i])
    supply = vdd[i - 1] + share_i * (vdd[i] - vdd[i - 1])
    return float(supply - floor)


def columns(path, count):
    """wrdata's columns of a run (spice.wrdata), Failed where the file is missing or garbled."""
    try:
        return wrdata(path, count)
    except (OSError, ValueError) as error:
        raise Failed(f"{path.name}: {error}") from None


def load_points(runner):
    """[(code, vctrl, vring)] of LOAD_POINTS: vring's running level from the ring's own runs at this
    corner (benches/ring.py, started at their running level and refused unsettled)."""
    vpb = runner.vpb if runner.vpb is not None else runner.set_vpb(ring.bias_point(runner))
    key = ring.level_key(runner, None, vpb)
    found = []
    for code in sorted({c for c, _ in LOAD_POINTS}):
        pairs = [(c, v) for c, v in LOAD_POINTS if c == code]
        before = len((getattr(runner, "ring_levels", None) or {}).get(key, []))
        freqs = ring.ring_pairs(runner, pairs, f"vreg_ring_b{code}", guess=1.0e9 if code else 3.5e9)
        levels = dict(runner.ring_levels[key][before:])
        for (c, v), f in zip(pairs, freqs):
            if v not in levels:
                raise Failed(f"the ring run at band {c}, vctrl {v} V left no vring level")
            emit(f"ring_f_b{c}_{v * 1000:.0f}mv_ghz", f / 1e9, f"the ring on vdd, band {c}, vctrl {v} V")
            found.append((c, v, levels[v]))
    return [point for code_v in LOAD_POINTS for point in found if point[:2] == code_v]


def instance(name, kind, cell, point, vsg, supply="vdd"):
    """One regulator with its own copy of the legs at one load point: kind probe (loop gain), psr (its
    own supply source, ac 1) or z (an ac current into vreg)."""
    _, vctrl, vring = point
    lines = [f"vvc_{name} vctrl_{name} 0 {vctrl}", f"vr_{name} vring_{name} 0 {vring:.5f}"]
    if kind == "psr":
        lines.append(f"vdd_{name} vdd_{name} 0 dc {{vdd}} ac 1")
        supply = f"vdd_{name}"
    lines.append(f"x{name} en vref reg_{name} {supply} 0 {cell}")
    if kind == "z":
        lines.append(f"iz_{name} 0 reg_{name} dc 0 ac 1")
    lines.append(f"vm_{name} reg_{name} src_{name} 0")
    lines.append(f"xl_{name} vctrl_{name} vring_{name} src_{name} 0 vreg_legs vsg={vsg:.5f}")
    return "\n".join(lines)


def ac_deck(points, vsg, cell, probe):
    body = [f"* vref: an ideal source at {VREF} V for this stage", LEGS, cell, probe,
            "vsup vdd 0 {vdd}", "ven en 0 {vdd}", f"vref vref 0 {VREF}"]
    for k, point in enumerate(points):
        body += [instance(f"t{k}", "probe", "vreg_probe", point, vsg),
                 instance(f"p{k}", "psr", "vreg", point, vsg),
                 instance(f"z{k}", "z", "vreg", point, vsg)]
        _, vctrl, vring = point
        body += [f"vvc_n{k} vctrl_n{k} 0 {vctrl}", f"vr_n{k} vring_n{k} 0 {vring:.5f}",
                 f"vsn{k} vsn{k} 0 {{vdd}}", f"xl_n{k} vctrl_n{k} vring_n{k} vsn{k} 0 vreg_legs vsg={vsg:.5f}"]
    body.append(".nodeset " + " ".join(f"v(reg_{kind}{k})={NODESET_V}" for k in range(len(points)) for kind in "tpz"))
    body += [".options rshunt=1e9", ".control", "set noaskquit", "op"]
    for k in range(len(points)):
        body += [f"print {vector}" for vector in (f"v(reg_z{k})", f"i(vm_z{k})", f"i(vsn{k})", f"i(vdd_p{k})", f"i(vm_p{k})")]
    body += ["ac dec 40 1e3 1e10"]
    vectors = []
    for k in range(len(points)):
        body += [f"let t{k} = -v(xt{k}.fb)/v(xt{k}.vfbt)", f"let g{k} = i(vm_z{k})/v(reg_z{k})"]
        for name, vector in ((f"t{k}", f"t{k}"), (f"p{k}", f"v(reg_p{k})"), (f"z{k}", f"v(reg_z{k})"), (f"g{k}", f"g{k}")):
            body += [f"let {name}r = real({vector})", f"let {name}i = imag({vector})"]
            vectors += [f"{name}r", f"{name}i"]
    body += [f"wrdata vreg_ac.txt {' '.join(vectors)}", "quit", ".endc"]
    return "\n".join(body), vectors


START_BODY = """
* vref: an ideal source at {vref} V for this stage
{legs}
{cell}
vsup vdd 0 {{vdd}}
* en rises at 20 ns with a 100 ps edge
ven en 0 PWL(0 0 20n 0 20.1n {{vdd}})
vref vref 0 {vref}
vvc vctrl 0 {vctrl}
xreg en vref reg vdd 0 vreg
vm reg src 0
xl vctrl vring src 0 vreg_legs vsg={vsg:.5f}
* the ring as its large-signal resistance and its decoupling: a held vring would drive the legs
* backwards while vreg is still low
Rring vring 0 {rring:.2f}
Cring vring 0 {{1p*cscale}}
.options rshunt=1e9
{options}
.tran 0.05n 520n 0 0.2n
.control
set noaskquit
run
wrdata vreg_start.txt v(reg)
quit
.endc
"""


def dc_deck(cells, vsg, point, vdd):
    """Each cell of `cells` (names) with its own legs at `point`, on one supply swept down from vdd."""
    _, vctrl, vring = point
    body = [LEGS, "vsup vdd 0 {vdd}", "ven en 0 {vdd}", f"vref vref 0 {VREF}", f"vvc vctrl 0 {vctrl}",
            f"vr vring 0 {vring:.5f}"]
    for k, name in enumerate(cells):
        body += [f"x{k} en vref reg{k} vdd 0 {name}", f"xl{k} vctrl vring reg{k} 0 vreg_legs vsg={vsg:.5f}"]
    body += [".options rshunt=1e9", ".control", "set noaskquit",
             f"dc vsup {vdd:.4f} {vdd - 0.2:.4f} -0.001",
             "wrdata vreg_dc.txt " + " ".join(f"v(reg{k})" for k in range(len(cells))), "quit", ".endc"]
    return "\n".join(body)


def vreg_bench(runner):
    """The regulator at this corner and temperature over the ring's load range (LOAD_POINTS), with
    vref ideal: loop gain by voltage injection, output impedance, supply rejection, quiescent power,
    start-up from en, and dropout and offset over SEEDS mismatch seeds at the largest load."""
    print(f"vref is an ideal source at {VREF} V in this bench (the bias's vref is not built yet); "
          f"the load is copies of the ring's legs into vring held at its running level")
    text = cell_text(runner)
    merged, _, _ = merge_parallel(text)
    vpb = runner.vpb if runner.vpb is not None else runner.set_vpb(ring.bias_point(runner))
    vsg = runner.vdd - vpb
    points = load_points(runner)

    body, vectors = ac_deck(points, vsg, merged, probed(merged))
    log = runner.run("vreg_ac", body)
    freq, values = columns(runner.dir / "vreg_ac.txt", len(vectors))
    data = dict(zip(vectors, values))

    def vector(name):
        return data[f"{name}r"] + 1j * data[f"{name}i"]

    rows = re.findall(r"(?im)^v\(reg_z(\d+)\)\s*=\s*([-+0-9.eE]+)", log)
    currents = {name: float(value) for name, value in re.findall(r"(?im)^(i\(\w+\))\s*=\s*([-+0-9.eE]+)", log)}
    if len(rows) != len(points):
        raise Failed("the ac run printed no operating point of every load")
    margins, crossings, z5, zpeak, psr, kv_cost, loads, loads_now, quiescent = [], [], [], [], [], [], [], [], []
    for k, (code, vctrl, vring) in enumerate(points):
        vreg_level = float(rows[k][1])
        try:
            i_load, i_now = currents[f"i(vm_z{k})"], -currents[f"i(vsn{k})"]
            i_sup, i_psr_load = -currents[f"i(vdd_p{k})"], currents[f"i(vm_p{k})"]
        except KeyError as error:
            raise Failed(f"the ac run printed no current {error}") from None
        fc, pm = phase_margin(freq, vector(f"t{k}"))
        z = vector(f"z{k}")
        band = freq <= PSR_BAND
        p = vector(f"p{k}")
        margins.append(pm)
        crossings.append(fc)
        z5.append(at_frequency(freq, z, Z_AT))
        zpeak.append((float(np.abs(z).max()), float(freq[np.argmax(np.abs(z))])))
        psr.append([rejection_db(freq, p, f) for f in PSR_AT] + [float(-20 * np.log10(np.abs(p[band]).max()))])
        kv_cost.append(100.0 * z5[-1] * at_frequency(freq, vector(f"g{k}"), Z_AT))
        loads.append(i_load)
        loads_now.append(i_now)
        quiescent.append(runner.vdd * (i_sup - i_psr_load))
        print(f"load band {code}, vctrl {vctrl} V, vring {vring:.4f} V: vreg {vreg_level:.4f} V, legs {i_load * 1e3:.3f} mA "
              f"(on vdd today {i_now * 1e3:.3f} mA), crossover {fc / 1e6:.1f} MHz, margin {pm:.1f} deg, "
              f"|Z| {z5[-1]:.2f} Ohm at 5 MHz, PSR {psr[-1][-1]:.1f} dB worst to 100 MHz")
    emit("vref_v", VREF, "ideal source, this stage")
    emit("load_now_min_ma", min(loads_now) * 1e3, "the legs' current on vdd today, least over the load points")
    emit("load_now_max_ma", max(loads_now) * 1e3, "the legs' current on vdd today, greatest")
    emit("load_min_ma", min(loads) * 1e3, "the legs' current from vreg, least")
    emit("load_max_ma", max(loads) * 1e3, "the legs' current from vreg, greatest")
    pm_min, worst = least(margins)
    emit("pm_min_deg", pm_min, f"least phase margin over the load points (band {points[worst][0]}, vctrl {points[worst][1]} V)")
    emit("fc_min_mhz", min(crossings) / 1e6, "loop crossover, least over the load points")
    emit("fc_max_mhz", max(crossings) / 1e6, "greatest")
    emit("zout_5mhz_ohm", max(z5), "output impedance at 5 MHz, greatest over the load points")
    peak = max(zpeak)
    emit("zout_peak_ohm", peak[0], f"its peak, at {peak[1] / 1e6:.3g} MHz")
    emit("kv_cost_pct", max(kv_cost), "the fine leg's current through |Z| at 5 MHz, as a share of Kv (legs' dI/dvreg times |Z|)")
    for j, f in enumerate(PSR_AT):
        name = "dc" if f < 1e4 else f"{f / 1e6:.0f}mhz"
        emit(f"psr_{name}_db", min(row[j] for row in psr), f"supply rejection at {f / 1e6:g} MHz, least over the load points")
    emit("psr_min_db", min(row[-1] for row in psr), "least supply rejection from DC to 100 MHz over the load points")
    emit("quiescent_uw", max(quiescent) * 1e6, "the regulator's own supply power, greatest over the load points")

    heaviest = points[int(np.argmax(loads))]
    rring = heaviest[2] / max(loads)
    body = START_BODY.format(vref=VREF, legs=LEGS, cell=merged, vctrl=heaviest[1], vsg=vsg, rring=rring,
                             options=".options method=gear chgtol=1e-18")
    runner.run("vreg_start", body)
    t, (v,) = columns(runner.dir / "vreg_start.txt", 1)
    off = v[t < 19e-9]
    if len(off) == 0:
        raise Failed("the start-up run holds no point before en rises")
    emit("vreg_off_mv", 1e3 * float(np.abs(off).max()), "vreg while en is low, largest magnitude")
    settle, final = settle_time(t, v, 20e-9)
    emit("start_ns", settle * 1e9, f"en's rise to vreg within 1 % of its final {final:.4f} V, largest load")

    samples = []
    names = ["vreg"]
    cells = [merged]
    for seed in range(1, SEEDS + 1):
        sample, count = mismatch.apply(text, seed)
        if count == 0:
            raise Failed("the vreg cell has no transistor to give an offset to")
        names.append(f"vreg_mm{seed}")
        cells.append(renamed(sample, f"vreg_mm{seed}"))
    runner.run("vreg_dc", "\n".join(cells) + "\n" + dc_deck(names, vsg, heaviest, runner.vdd))
    supply, levels_of = columns(runner.dir / "vreg_dc.txt", len(names))
    for level in levels_of:
        samples.append((level[0], dropout_point(supply, level)))
    levels = np.array([level for level, _ in samples[1:]])
    emit("vreg_v", samples[0][0], "vreg at the largest load, no mismatch")
    emit("dropout_mv", samples[0][1] * 1e3, "vdd - vreg where vreg falls 1 % out of regulation, largest load, no mismatch")
    emit("dropout_mm_max_mv", max(d for _, d in samples[1:]) * 1e3, f"the same, greatest over {SEEDS} seeds")
    emit("vreg_mm_sigma_mv", 1e3 * levels.std(ddof=1), f"vreg's spread over {SEEDS} seeds of a 10 mV threshold offset, 1 sigma")
    emit("vreg_mm_mean_mv", 1e3 * (levels.mean() - samples[0][0]), "their mean less the nominal")
    emit("mm_devices", count, "transistors given an offset in each sample")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
