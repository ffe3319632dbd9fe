"""The `model` bench: every block measured at the corner, then the linear loop (loop.py) at N = 12..20
with the band the search finds and the pump code the table gives, the window margins, the bandwidth
under mismatch, the real-number cold start and the noise budget.

The ring's transients are the bench's cost, so the ring is measured where the loop uses it, and no
more: every band at hold's real level of vctrl (what the search counts, DR-19), then one point beyond
each N's lock point in its band and the window's two edges in one band. The bands share one tuning
shape S(v) fitted through all of them (the real-number models' cubics); each N's lock point and Kv come
from its band's two points, the hold level and the one beyond, on that shape bent to pass through both
(a secant on the shape). The pump's currents and hold's level are DC operating points; R, C1 and C2
come from the netlist's loop filter with the corner's rscale and cscale. Mismatch (DR-16) takes each
seed's DC operating points: one of the pumps at N = 12 and 20 and hold's pump on one bias, started
from the matched netlist's (a few Newton steps in place of gmin stepping), and one DC sweep of the
ring's leg current, whose slope in vctrl gives Kv/f by the exponent of f in that current measured on
the matched ring.
"""

import math
import os
import re

import numpy as np

import icp_table
import loop
import mismatch
import pump
from ring import BIAS_BODY, cubic, cubic_slope, ring_pairs
from icp_table import search
from spice import BANDS, FREF, V_MID, WINDOW, Failed, code_bits, emit, node_voltages, wrdata

N_RANGE = range(12, 21)
KVF_GUESS = 0.85                 # /V, only to place the point beyond a lock point
LOCK_BEYOND = 0.010              # V, the point taken this far beyond the estimated lock point
LOCK_SPAN = 0.025                # V, and at least this far from hold's level (a secant long against the timing's error)
SWEEP_STEP = 0.002               # V, the DC sweep of the ring's current (ln I bends by far less than 1e-6 over it)
CROSSED = ((1.2, 0.8), (0.8, 1.2))  # R and C against their nominal values, crossed (DR-10)
SEEDS = range(1, 21)             # the mismatch rows' fixed seeds (DR-16)
HOLD_CODE = 22                   # the pump's code while hold parks vctrl (pump.hold_level's; the pump is off then)
DRIFT_C = 20.0                   # DR-6
DRIFT_GUESS = 0.85               # the drift's runs sized by this part of the lock frequency (20 C moves it by about 1 %)
TEMP_RANGE = (-40.0, 125.0)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---- The corner's passives ------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.strip().lower())
    if not match:
        raise Failed(f"{word!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def value(expression, params):
    """An element value: a number, or {a*b*...} of numbers and the corner's parameters."""
    factors = expression.strip().strip("{}").split("*")
    total = 1.0
    for factor in factors:
        factor = factor.strip().lower()
        total *= params[factor] if factor in params else spice_number(factor)
    return total


def corner_scales(runner):
    """{rscale, cscale, wlscale} of the corner: signoff's SIGNOFF_<PARAMETER>, else the header's .param lines."""
    text = runner.header.read_text()
    scales = {}
    for name in ("rscale", "cscale", "wlscale"):
        env = os.environ.get(f"SIGNOFF_{name.upper()}")
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text)
        if env:
            scales[name] = float(env)
        elif found:
            scales[name] = float(found[-1])
        elif name != "wlscale":
            raise Failed(f"the corner's {name} is neither in the environment nor in {runner.header}")
    return scales


def subckt_lines(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text.replace("\n+", " "))
    if not body:
        raise Failed(f"the netlist has no subcircuit {name}")
    return [re.sub(r"\s\$.*|;.*", "", line).split() for line in body.group(0).split("\n")[1:-1]
            if line.strip() and not line.lstrip().startswith("*")]


def filter_values(text, scales):
    """(R, C1, C2) of the netlist's lpf at the corner: R from vctrl to the zero's node, C1 from that node
    to vss, C2 from vctrl to vss; wire loads (Cw_*) left out."""
    lines = [words for words in subckt_lines(text, "lpf") if not words[0].lower().startswith("cw")]
    rs = [w for w in lines if w[0][0].lower() == "r" and "vctrl" in (w[1].lower(), w[2].lower())]
    if len(rs) != 1 or len(lines) != 3:
        raise Failed(f"the loop filter is not one resistor and two capacitors: {[' '.join(w) for w in lines]}")
    r = rs[0]
    zero = r[2].lower() if r[1].lower() == "vctrl" else r[1].lower()
    caps = {frozenset((w[1].lower(), w[2].lower())): w[3] for w in lines if w[0][0].lower() == "c"}
    try:
        c1 = value(caps[frozenset((zero, "vss"))], scales)
        c2 = value(caps[frozenset(("vctrl", "vss"))], scales)
    except KeyError:
        raise Failed("the loop filter's capacitors are not from the zero's node and from vctrl to vss") from None
    return value(r[3], scales), c1, c2


def bias_filter(text, scales):
    """Rpb Cpb (s) of the ring's bias filter, from the netlist."""
    lines = {w[0].lower(): w for w in subckt_lines(text, "vco")}
    if "rpb" not in lines or "cpb" not in lines:
        raise Failed("the ring has no Rpb and Cpb")
    return value(lines["rpb"][3], scales) * value(lines["cpb"][3], scales)


# ---- The ring -----------------------------------------------------------------------------------

def hold_row(runner, v_hold):
    """Every band's frequency at hold's level (Hz), one run a band; each run is sized by a low guess:
    the band before, less 12 % (a band step is at most 10 %)."""
    row = []
    for code in range(BANDS):
        guess = 0.88 * row[-1] if row else 5.0e9 * 0.88   # below the fastest band at hold's level at ss
        row += list(ring_pairs(runner, [(code, v_hold)], f"ring_hold_{code}", guesses=[guess]))
    row = np.array(row)
    if not np.all(np.diff(row) < 0):
        raise Failed(f"the bands at hold's level do not slow with the code: {np.round(row / 1e9, 3)} GHz")
    return row


def beyond(n, f_band, v_hold):
    """(v, f_about): the point measured for N in a band whose hold-level frequency is f_band: LOCK_BEYOND
    past the lock point that KVF_GUESS puts, on its side of hold's level and at least LOCK_SPAN from it,
    inside the window; f_about the frequency expected there."""
    v_est = v_hold + math.log(n * FREF / f_band) / KVF_GUESS
    side = 1.0 if v_est >= v_hold else -1.0
    v = v_est + side * LOCK_BEYOND
    if side * (v - v_hold) < LOCK_SPAN:
        v = v_hold + side * LOCK_SPAN
    v = min(max(v, WINDOW[0]), WINDOW[1])
    return v, f_band * math.exp(KVF_GUESS * (v - v_hold))


def lock_points(runner, f_hold, v_hold, bands, shape_band, name="ring_lock"):
    """{n: (v_lock, kv Hz/V)} from one ring point beyond each N's lock point in its band and the window
    edges in shape_band; returns (locks, samples [(band, v, f)], shape)."""
    pairs, about = [], []
    for n in N_RANGE:
        v, f = beyond(n, f_hold[bands[n]], v_hold)
        pairs.append((bands[n], v))
        about.append(f)
    pairs += [(shape_band, WINDOW[0]), (shape_band, WINDOW[1])]
    about += [f_hold[shape_band] * math.exp(KVF_GUESS * (w - v_hold)) for w in WINDOW]
    freqs = measure_pairs(runner, pairs, about, name)
    samples = [(b, v, f) for (b, v), f in zip(pairs, freqs)]
    return locks_on_shape(f_hold, v_hold, bands, samples)


def locks_on_shape(f_hold, v_hold, bands, samples):
    """(locks, samples, shape): the shared shape through every sample, then each N's lock point and Kv
    on its band's secant (lock_on_shape) through hold's level and its band's sample nearest the lock."""
    _, shape = band_fits(f_hold, v_hold, samples)
    locks = {}
    for n in N_RANGE:
        own = [(v, f) for b, v, f in samples if b == bands[n]]
        if not own:
            raise Failed(f"N = {n}: no ring point measured in band {bands[n]}")
        v_lock0 = v_hold + math.log(n * FREF / f_hold[bands[n]]) / KVF_GUESS
        apart = [p for p in own if abs(p[0] - v_hold) >= 0.5 * LOCK_SPAN] or own
        v1, f1 = min(apart, key=lambda p: abs(p[0] - v_lock0))
        locks[n] = lock_on_shape(n, bands[n], shape, v_hold, f_hold[bands[n]], v1, f1)
    return locks, samples, shape


def lock_on_shape(n, band, shape, v_hold, f_h, v1, f1):
    """(v_lock, Kv): the band's curve f(v) = f_h S(v) (1 + a (v - v_hold)), the shared shape S (S(v_hold)
    = 1) bent by a straight factor through the band's second point (v1, f1); vctrl where it gives
    n f_ref, by bisection, and its slope there."""
    if abs(v1 - v_hold) < 1e-4:
        raise Failed(f"N = {n}: band {band}'s second point is at hold's level")
    a = (f1 / (f_h * cubic(shape, v1)) - 1.0) / (v1 - v_hold)

    def f(v):
        return f_h * cubic(shape, v) * (1.0 + a * (v - v_hold))

    def slope(v):
        return f_h * (cubic_slope(shape, v) * (1.0 + a * (v - v_hold)) + cubic(shape, v) * a)

    target = n * FREF
    low, high = WINDOW[0] - 0.1, WINDOW[1] + 0.1
    if not f(low) < target < f(high) or not f1 > 0:
        raise Failed(f"N = {n}: band {band} does not reach {target / 1e9:.3f} GHz within 0.1 V of the window "
                     f"(hold level {f_h / 1e9:.3f} GHz, {f1 / 1e9:.3f} GHz at {v1:.3f} V)")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if f(middle) < target else (low, middle)
    v = 0.5 * (low + high)
    kv = slope(v)
    if not kv > 0:
        raise Failed(f"N = {n}: the ring does not speed up with vctrl in band {band} at {v:.3f} V")
    return v, kv


def measure_pairs(runner, pairs, f_about, name):
    """The ring at each (code, vctrl) of pairs (Hz), in ring_pairs' runs of one code each; each point's
    run sized by 80 % of f_about, the frequency expected there."""
    order = sorted(range(len(pairs)), key=lambda i: pairs[i][0])
    got = ring_pairs(runner, [pairs[i] for i in order], name, guesses=[0.8 * f_about[i] for i in order])
    freqs = np.zeros(len(pairs))
    freqs[order] = got
    return freqs


def band_fits(f_hold, v_hold, samples):
    """16 cubics [f0, k1, k2, k3] (x = vctrl - V_MID): each band is its hold-level frequency times one
    shape S(v), S(v_hold) = 1, fitted through every measured point normalised by its band's hold level."""
    v = np.array([s[1] for s in samples] + [v_hold])
    ratio = np.array([s[2] / f_hold[s[0]] for s in samples] + [1.0])
    shape = np.polyfit(v - V_MID, ratio, 3)[::-1]
    shape = shape / cubic(shape, v_hold)
    if not np.all(cubic_slope(shape, np.linspace(*WINDOW, 11)) > 0):
        raise Failed("the ring's fitted tuning shape is not monotonic over the window")
    return [list(f * shape) for f in f_hold], shape


def temp_shift(runner, code, v, temp, name, guess=2.5e9):
    """The ring's frequency (Hz) at (code, v) with the die at `temp`: the bias's operating point and the
    ring both at that temperature; the ring run as ring_pairs runs it, sized by guess."""
    log = runner.run(f"{name}_bias", f".temp {temp:g}\n" + BIAS_BODY)
    vpb = float(re.findall(r"(?im)^v\(pbias\)\s*=\s*([-+0-9.eE]+)", log)[-1])
    return ring_pairs(runner, [(code, v)], f"{name}_ring", vpb=vpb, guesses=[guess], extra=f".temp {temp:g}")[0]


# ---- DC operating points: the pump, hold's level and the ring's current, one bias --------------------

def dc_deck(pumps, ring=None, hold_code=None, nodeset=None, dump=False):
    """One deck of the bias and, sharing it (its outputs drive only gates): for each (code, v) of pumps
    two pumps with vctrl held at v, up held on in one and dn in the other (as pump.front_op); with
    ring = (band, v_from, v_to) the ring on its own supply, its vctrl swept from v_from to v_to (one DC
    sweep: each point starts from the last, so only the first needs the full operating point); with
    hold_code a pump with hold high and cp_en low, loaded only by the loop filter (as pump.hold_level).
    The operating point's Newton steps start from nodeset ({node: V}, inner nodes of a like deck's
    operating point, as of the matched netlist), where it converges in a few steps; without one from
    ngspice's plain start, which goes on to gmin and source stepping by itself where it fails.
    dump prints every node of the operating point (for the next deck's nodeset)."""
    first = "[0]" if ring is not None else ""   # a sweep's values are vectors: the pumps' are its first point
    lines = ["vsup vdd 0 {vdd}", "ven en 0 {vdd}", "xbias en pbias nbias vdd 0 bias", "von on 0 {vdd}", "voff off 0 0"]
    prints = []
    for k, (code, v) in enumerate(pumps):
        if not 0 <= int(code) <= 63:
            raise Failed(f"pump code {code} is outside 0..63")
        lines += [f"vc{k}i{bit} c{k}i{bit} 0 {{{(int(code) >> bit) & 1}*vdd}}" for bit in range(6)]
        bits = " ".join(f"c{k}i{bit}" for bit in range(6))
        lines += [f"xu{k} on off off on {bits} on off vcu{k} pbias nbias vdd 0 cp",
                  f"xd{k} off on on off {bits} on off vcd{k} pbias nbias vdd 0 cp",
                  f"vmu{k} vcu{k} vv{k} 0", f"vmd{k} vcd{k} vv{k} 0", f"vv{k} vv{k} 0 {float(v):.6f}"]
        # ngspice counts a source's current from + to -: into vcu is +vmu#branch, out of vcd -vmd#branch
        prints += [f"let iu{k} = vmu{k}#branch{first}", f"let id{k} = -vmd{k}#branch{first}", f"print iu{k} id{k}"]
    if hold_code is not None:
        bits = " ".join(f"hi{bit}" for bit in range(6))
        lines += [f"vhi{bit} hi{bit} 0 {{{(int(hold_code) >> bit) & 1}*vdd}}" for bit in range(6)]
        lines += [f"xh off on off on {bits} off on vh pbias nbias vdd 0 cp", "xlpf vh 0 lpf"]
        prints += [f"let vhold = v(vh){first}", "print vhold"]
    if ring is not None:
        band, v_from, v_to = ring
        lines += ["vsupr vddr 0 {vdd}", f"vvr vctrl 0 {v_from:.5f}", "vhr hold 0 0"]
        lines += [f"vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(code_bits(band))]
        lines += ["* the ring alone on its own supply: at its balanced DC point its current is that of its starving legs",
                  "xvco vctrl b0 b1 b2 b3 hold pbias outp outn vddr 0 vco"]
        start = math.floor(v_from * 1e5) / 1e5   # as written in the deck: never above v_from
        steps = max(1, int(math.ceil((v_to - start) / SWEEP_STEP)))
        analysis = f"dc vvr {start:.5f} {start + steps * SWEEP_STEP:.5f} {SWEEP_STEP}"
        prints += ["let iring = -vsupr#branch", "wrdata {wrdata} iring"]
    else:
        analysis = "op" + ("\nprint all" if dump else "")
    if nodeset:
        found = [f"v({node})={volts:.6g}" for node, volts in nodeset.items()]
        lines += [".nodeset " + " ".join(found[k:k + 8]) for k in range(0, len(found), 8)]
    # a shunt on every node: the ring's balanced DC point needs 1 GOhm (doc/notes/vco-dc-point.md); the
    # pumps' stacked switches left Newton a singular matrix at ss, -40 C without one, and 10 GOhm moves
    # Icp by 0.03 % (doc/notes/model-bandwidth-cold.md)
    shunt = "1e9" if ring is not None else "1e10"
    return "\n".join(lines + [f".options rshunt={shunt}", ".control", analysis] + prints + [".endc"])


def operating_points(runner, pumps, ring=None, hold_code=None, cells=None, name="dc_points", nodeset=None, dump=False):
    """dc_deck's run: {"icp": [(i_up, i_dn) A for each of pumps], "hold": V or None, "ring": (v, I A)
    arrays of the sweep, or None, "nodes": the inner nodes' voltages {node: V} of an operating point
    with dump, for nodeset}."""
    if dump and ring is not None:
        raise Failed("operating_points: a sweep prints no single operating point")
    deck = dc_deck(pumps, ring, hold_code, nodeset, dump)
    log = runner.run(name, deck.replace("{wrdata}", f"{name}.txt"), cells=cells)
    found = runner.values(log, [f"i{side}{k}" for k in range(len(pumps)) for side in "ud"] +
                          (["vhold"] if hold_code is not None else []))
    out = {"icp": [(found[f"iu{k}"], found[f"id{k}"]) for k in range(len(pumps))], "hold": found.get("vhold"), "ring": None}
    if dump:
        # a nodeset holds inner nodes only (and the bias's outputs and hold's node): the others are set
        # by sources, and may differ in the next deck (its codes, its vctrl)
        out["nodes"] = {node: volts for node, volts in node_voltages(log).items()
                        if "." in node or node in ("pbias", "nbias", "vh")}
        if len(out["nodes"]) < 10:
            raise Failed(f"run {name}: print all gave no operating point to start the next runs from")
    for k, (up, dn) in enumerate(out["icp"]):
        if not (up > 0 and dn > 0):
            raise Failed(f"run {name}: pump {k} at code {pumps[k][0]} gives no current ({up:.3e}, {dn:.3e} A)")
    if hold_code is not None and not 0.05 < out["hold"] < runner.vdd - 0.05:
        raise Failed(f"run {name}: hold level {out['hold']:.4f} V is not a parked level")
    if ring is not None:
        v, (current,) = wrdata(runner.dir / f"{name}.txt", 1)
        if len(v) < 2 or not np.all(np.diff(v) > 0) or v[0] > ring[1] + 1e-9 or v[-1] < ring[2] - 1e-9:
            raise Failed(f"run {name}: the ring's sweep does not cover {ring[1]:.4f}..{ring[2]:.4f} V")
        if not np.all(current > 0):
            raise Failed(f"run {name}: the ring draws no current")
        out["ring"] = (v, current)
    return out


def ring_currents(points, volts):
    """The ring's current (A) at each vctrl of volts, from a sweep's (v, I): ln I between its points."""
    v, current = points
    volts = np.asarray(volts, dtype=float)
    if np.any(volts < v[0] - 1e-9) or np.any(volts > v[-1] + 1e-9):
        raise Failed(f"{volts} is not inside the ring's sweep {v[0]:.4f}..{v[-1]:.4f} V")
    return np.exp(np.interp(volts, v, np.log(current)))


def kvf_from_currents(exponent, v, current):
    """Kv/f (1/V) at the middle of two vctrl points: f goes as I^exponent, so Kv/f = exponent d ln I / dv."""
    return exponent * (math.log(current[1]) - math.log(current[0])) / (v[1] - v[0])


# ---- The loop -------------------------------------------------------------------------------------

def loop_figures(icp, r, c1, c2, kv, n):
    return loop.figures(loop.Loop(icp=icp, r=r, c1=c1, c2=c2, kv=kv, n=n))


def worst(rows, key, pick):
    """The row with the least (pick=min) or greatest (pick=max) value of key, and that value."""
    if not rows:
        raise Failed(f"no rows to pick the {pick.__name__} of {key} from")
    row = pick(rows, key=lambda item: item[key])
    return row, row[key]


def window_margin(v_lock, sigma3):
    """Distance (V) of a locked vctrl from the nearer window edge, less 3 sigma of the hold level's offset."""
    return min(v_lock - WINDOW[0], WINDOW[1] - v_lock) - sigma3


# ---- The bench ------------------------------------------------------------------------------------

def model_bench(runner):
    missing = []   # parts that could not run: the bench fails at its end, after printing the rest
    text = runner.cells.read_text()
    scales = corner_scales(runner)
    r, c1, c2 = filter_values(text, scales)
    temp = float(os.environ.get("SIGNOFF_TEMP") or re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", runner.header.read_text())[-1])
    emit("r_kohm", r / 1e3, "loop filter, netlist at the corner")
    emit("c1_pf", c1 * 1e12, "loop filter")
    emit("c2_pf", c2 * 1e12, "loop filter")

    v_hold = pump.hold_level(runner)
    emit("v_hold_v", v_hold, "hold's level of vctrl (pump.hold_level): the search counts here")
    table, fast_min, slow_max = icp_table.read_svh()

    f_hold = hold_row(runner, v_hold)
    print("ring at hold's level, GHz by band: " + " ".join(f"{f / 1e9:.3f}" for f in f_hold))
    found = {n: search(f_hold, n, (fast_min, slow_max)) for n in N_RANGE}
    bands = {n: found[n][0] for n in N_RANGE}
    locks, samples, _ = lock_points(runner, f_hold, v_hold, bands, bands[16])
    fits, shape = band_fits(f_hold, v_hold, samples)

    # the pump's unit and up/down ratio for the models, at N = 20's code and lock point
    typical = table[(20, bands[20])]
    first = operating_points(runner, [(typical, locks[20][0])], name=f"cp_icp_c{typical}_n20", dump=True)
    (up20, dn20), = first["icp"]
    lsb = 0.5 * (up20 + dn20) / typical

    # the real-number models' parameters, then the cold start around the real logic
    m = {"corner": runner.corner, "vdd": runner.vdd, "fref": FREF, "window": WINDOW, "v_mid": V_MID,
         "band_fit": fits, "v_hold": v_hold, "icp_lsb": lsb, "icp_updn_ratio": up20 / dn20,
         "r": r, "c1": c1, "c2": c2}
    m.update(block_timing(runner, text, scales))
    drift = drift_pct(runner, bands[20], locks[20][0], temp, 20 * FREF)
    m["fine_drift_pct_per_20c"] = max(drift.values(), key=abs)
    params = runner.dir / "ocaclk7_params.svh"
    try:
        import rnmparams
    except ImportError:
        rnmparams = None
        missing.append("model/rnmparams.py is not there: the real-number models' parameters not written")
    cold = None
    if rnmparams is not None:
        rnmparams.write(params, m, f"the model bench at {runner.corner} ({runner.dir})")
        cold = cold_starts(runner, params, missing)
    if cold:
        for n in N_RANGE:
            print(f"N = {n}: real-number cold start: band {cold[n]['band']} (this bench's search {bands[n]}), "
                  f"code {cold[n]['icode']}, vctrl {cold[n]['vctrl_v']:.4f} V, lock {cold[n]['lock_s'] * 1e6:.3f} us, "
                  f"cal_fail {cold[n]['cal_fail']}")
        if any(cold[n]["cal_fail"] for n in N_RANGE):
            missing.append("the real logic raised cal_fail for an N of 12..20")
        bands = {n: cold[n]["band"] for n in N_RANGE}
        if any(cold[n]["icode"] != table[(n, bands[n])] for n in N_RANGE):
            raise Failed("the real logic's pump codes differ from rtl/ocaclk7_tables.svh")
        locks, samples = relock(runner, f_hold, v_hold, bands, locks, samples)

    # the pump at the code the table gives for the band kept, at each N's lock point: an operating point
    # each, started from the last one's at that code (another code's would not serve: its DAC's bits differ)
    icp, starts = {}, {typical: first["nodes"]}
    for n in N_RANGE:
        code = table[(n, bands[n])]
        got = operating_points(runner, [(code, locks[n][0])], name=f"cp_icp_c{code}_n{n}", nodeset=starts.get(code),
                               dump=code not in starts)
        starts.setdefault(code, got.get("nodes"))
        icp[n], = got["icp"]

    # the loop at every N, at the corner's R and C and the crossed extremes
    base = {"r": r / scales["rscale"], "c": 1.0 / scales["cscale"]}
    rows = []
    for n in N_RANGE:
        v, kv = locks[n]
        i = 0.5 * (icp[n][0] + icp[n][1])
        for label, rr, cc in [("corner", r, 1.0)] + [(f"R {rs - 1:+.0%}, C {cs - 1:+.0%} of nominal", base["r"] * rs, base["c"] * cs)
                                                      for rs, cs in CROSSED]:
            got = loop_figures(i, rr, c1 * cc, c2 * cc, kv, n)
            rows.append({"n": n, "rc": label, "band": bands[n], "code": table[(n, bands[n])], "v": v, "kvf": kv / (n * FREF),
                         "icp": i, **got})
    for row in rows:
        if row["rc"] == "corner":
            print(f"N = {row['n']:2d}: band {row['band']:2d}, vctrl {row['v']:.4f} V, Kv/f {row['kvf']:.3f} /V, code {row['code']}, "
                  f"Icp {row['icp'] * 1e6:.2f} uA: -3 dB {row['bw_hz'] / 1e6:.2f} MHz, crossover {row['fc_hz'] / 1e6:.2f} MHz, "
                  f"margin {row['pm_deg']:.1f} deg")
    low, bw_min = worst(rows, "bw_hz", min)
    high, bw_max = worst(rows, "bw_hz", max)
    least, pm_min = worst(rows, "pm_deg", min)
    emit("bw_min_mhz", bw_min / 1e6, f"N = {low['n']}, {low['rc']}")
    emit("bw_max_mhz", bw_max / 1e6, f"N = {high['n']}, {high['rc']}")
    emit("pm_min_deg", pm_min, f"N = {least['n']}, {least['rc']}")

    # the bandwidth under mismatch and hold's level over the same seeds' operating points (DR-16, DR-19)
    sigma = mismatch_rows(runner, table, bands, locks, icp, r, c1, c2, bias_nodes(first["nodes"]))

    # the fine window (DR-19, DR-6)
    raw = min(window_margin(locks[n][0], 0.0) for n in N_RANGE)
    emit("window_margin_raw_mv", raw * 1e3, "least distance of the locked vctrl from the window's edges over N, before the hold offset")
    if sigma is None:
        missing.append("no sigma of hold's level under mismatch (DR-19): window margins not printed")
    else:
        emit("hold_sigma_mv", sigma * 1e3, f"hold's level under mismatch, 1 sigma over seeds {SEEDS[0]}..{SEEDS[-1]}")
        worst_n = min(N_RANGE, key=lambda n: window_margin(locks[n][0], 3 * sigma))
        emit("window_margin_mv", window_margin(locks[worst_n][0], 3 * sigma) * 1e3,
             f"at {runner.corner}: N = {worst_n}, less 3 sigma of hold's level")
        drifted = []
        for direction, pct in drift.items():
            for n in N_RANGE:
                v, kv = locks[n]
                f = n * FREF
                drifted.append((window_margin(v - math.log(1 + pct / 100) * f / kv, 3 * sigma), n, direction))
        least_drift = min(drifted)
        emit("drift_margin_mv", least_drift[0] * 1e3, f"N = {least_drift[1]}, {least_drift[2]}")

    if cold:
        slowest = max(N_RANGE, key=lambda n: cold[n]["lock_s"])
        if math.isfinite(cold[slowest]["lock_s"]):
            emit("lock_us", cold[slowest]["lock_s"] * 1e6, f"real-number cold start, worst N = {slowest}")
        else:
            missing.append(f"the real-number cold start at N = {slowest} did not lock within {8} us")

    p20 = loop.Loop(icp=0.5 * (icp[20][0] + icp[20][1]), r=r, c1=c1, c2=c2, kv=locks[20][1], n=20)
    noise_budget(runner, p20, bands[20], locks[20][0], m["pfd_reset_s"], missing)
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
    if missing:
        raise Failed("; ".join(missing))


def relock(runner, f_hold, v_hold, bands, locks, samples):
    """The lock points again, for the bands the real logic chose: one ring point more for each N whose
    band has no point on its lock point's side of hold's level, then every N on the shape refitted."""
    redo = []
    for n in N_RANGE:
        v, _ = beyond(n, f_hold[bands[n]], v_hold)
        if not any(b == bands[n] and (s - v_hold) * (v - v_hold) > 0 for b, s, _ in samples):
            redo.append(n)
    if not redo:
        return locks, samples
    pairs, about = [], []
    for n in redo:
        v, f = beyond(n, f_hold[bands[n]], v_hold)
        pairs.append((bands[n], v))
        about.append(f)
    freqs = measure_pairs(runner, pairs, about, "ring_relock")
    locks, samples, _ = locks_on_shape(f_hold, v_hold, bands, samples + [(b, v, f) for (b, v), f in zip(pairs, freqs)])
    return locks, samples


def drift_pct(runner, code, v, temp, f_lock):
    """The ring's frequency change (%) at a fixed code and vctrl for 20 C either way inside -40..125 C;
    each run sized by DRIFT_GUESS of f_lock, the frequency there."""
    f0 = ring_pairs(runner, [(code, v)], "ring_drift_ref", guesses=[DRIFT_GUESS * f_lock])[0]
    out = {}
    for sign in (-1, +1):
        t = temp + sign * DRIFT_C
        if TEMP_RANGE[0] <= t <= TEMP_RANGE[1]:
            out[f"{t:g} C"] = 100.0 * (temp_shift(runner, code, v, t, f"drift_{'cold' if sign < 0 else 'hot'}",
                                                  DRIFT_GUESS * f_lock) / f0 - 1)
    for label, pct in out.items():
        emit(f"drift_{'cold' if float(label.split()[0]) < temp else 'hot'}_pct", pct, f"ring at band {code}, {v:.3f} V, die at {label}")
    return out


def block_timing(runner, text, scales):
    """The real-number models' time constants: the bias filter (netlist), its bypass and the bias's start
    and the PFD's reset pulse (short runs)."""
    tau = bias_filter(text, scales)
    return {"bias_tau_s": tau, "bypass_tau_s": bypass_tau(runner), "bias_start_s": bias_start(runner),
            "pfd_reset_s": pfd_reset(runner)}


BYPASS_AC = """
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en pbias nbias vdd 0 bias
vvc vctrl 0 0.325
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vhold hold 0 {vdd}
* a small signal on pbias through a source in series: pbf follows it through the bypass and Cpb
vac pbias pbs dc 0 ac 1
xvco vctrl b0 b1 b2 b3 hold pbs outp outn vdd 0 vco
.options rshunt=1e9
.control
ac dec 20 1e5 1e12
let ratio = vm(xvco.pbf) / vm(pbs)
meas ac f3 when ratio=0.70711 fall=1
print f3
.endc
"""


def bypass_tau(runner):
    """hold's bypass of the bias filter: 1/(2 pi f3), f3 where pbf falls 3 dB from pbias (AC at the op)."""
    log = runner.run("bypass_ac", BYPASS_AC)
    return 1.0 / (2 * math.pi * runner.values(log, ["f3"])["f3"])


BIAS_START = """
vsup vdd 0 {vdd}
ven en 0 PULSE(0 {vdd} 1n 20p 20p 1 2)
xbias en pbias nbias vdd 0 bias
* the pump's and ring's mirror gates as loads
Cpl pbias 0 {0.5f*wlscale*cscale}
Cnl nbias 0 {0.5f*wlscale*cscale}
vmir pm 0 0
Nmon pm pbias vdd vdd pmos_lvt nfin=2 l=40n
.options rshunt=1e9 method=gear
.tran 20p 200n 0 200p
.control
run
meas tran ifinal find i(vmir) at=199n
let target = 0.95 * ifinal
meas tran t95 when i(vmir)=target cross=last
let start = t95 - 1e-9
print start ifinal
.endc
"""


def bias_start(runner):
    """en to 95 % of the settled current of a bias mirror device (s), a 200 ns transient from 0 V."""
    log = runner.run("bias_start", BIAS_START)
    found = runner.values(log, ["start", "ifinal"])
    if not found["ifinal"] > 0 or not 0 < found["start"] < 190e-9:
        raise Failed(f"the bias does not settle within 200 ns of en ({found})")
    return found["start"]


PFD_RESET = """
vsup vdd 0 {vdd}
vr ref 0 PULSE(0 {vdd} 1n 25p 25p 2n 4n)
vf fb 0 PULSE(0 {vdd} 1n 25p 25p 2n 4n)
xpfd ref fb up upb dn dnb vdd 0 pfd
Cu up 0 2.5f
Cd dn 0 2.5f
.ic v(xpfd.rq)=0 v(xpfd.fq)=0 v(xpfd.rqb)={vdd} v(xpfd.fqb)={vdd}
.options method=trap chgtol=1e-18
.tran 1p 6n 0 2p
.control
run
meas tran tu when v(up)={half} rise=1 td=4.5n
meas tran td when v(dn)={half} rise=1 td=4.5n
meas tran tuf when v(up)={half} fall=1 td=4.5n
meas tran tdf when v(dn)={half} fall=1 td=4.5n
let reset = min(tuf, tdf) - max(tu, td)
print reset
.endc
"""


def pfd_reset(runner):
    """The PFD's reset pulse (s): both outputs high, ref and fb in phase (the second cycle)."""
    body = PFD_RESET.replace("{half}", f"{runner.vdd / 2:.4f}")
    log = runner.run("pfd_reset", body)
    width = runner.values(log, ["reset"])["reset"]
    if not 10e-12 < width < 300e-12:
        raise Failed(f"the PFD's reset pulse {width * 1e12:.1f} ps is not a reset pulse")
    return width


def cold_starts(runner, params, missing):
    """{n: {lock_s, vctrl_v, band, cal_fail, icode}} of the real-number cold start at every N, around the
    real logic (benches/rnmrun.py, the rnm helper's), or None with the reason in missing."""
    try:
        import rnmrun
    except ImportError:
        missing.append("benches/rnmrun.py (the real-number cold start) is not there: cold_lock not measured; "
                       "bands from this bench's own search and the committed table")
        return None
    return rnmrun.cold_start(params, runner.dir / "rnm", N_RANGE)


def bias_nodes(nodes):
    """The bias's own nodes of a pump deck's operating point ({node: V}), to start another deck's."""
    found = {node: volts for node, volts in nodes.items() if node.startswith("xbias.") or node in ("pbias", "nbias")}
    if not any(node.startswith("xbias.") for node in found):
        raise Failed("the pump's operating point holds no bias nodes to start from")
    return found


def mismatch_rows(runner, table, bands, locks, icp, r, c1, c2, bias_start):
    """bw_mm_min_mhz, bw_mm_max_mhz (DR-16): the bandwidth at N = 12 and 20 over the fixed seeds, from each
    seed's pump Icp at both N's codes and lock points and its ring Kv/f (leg current and its slope in
    vctrl at each lock point): a DC sweep of the ring and one operating point of the pumps and hold's
    pump a seed, that one started from the matched netlist's. The ring's DC current does not depend on the band (the bank's switches carry none), so one
    sweep at N = 20's band holds both N's points. Returns the 1-sigma spread of hold's level over the
    same seeds (V), from the same decks. icp is the matched pump's {n: (i_up, i_dn)} (unused here: each
    seed has its own); bias_start holds the bias's nodes ({node: V}) the matched deck starts from."""
    ends = (12, 20)
    dv = 0.01
    volts = [locks[n][0] + side * dv for n in ends for side in (-1, 1)]
    ring = (bands[20], min(volts), max(volts))
    pumps = [(table[(n, bands[n])], locks[n][0]) for n in ends]
    # the exponent of f in the ring's current, on the matched ring at N = 20's band: measured Kv/f over
    # the DC current's d ln I / dv
    matched = operating_points(runner, [], ring=ring, name="ring_dc_nom")
    current = ring_currents(matched["ring"], volts)
    # the matched pumps and hold's pump: the operating point every seed's starts from. It starts from the
    # bias's nodes alone, because at ff without them the solver lost xbias.ng after gmin and source
    # stepping, and with the pumps' nodes as well it still did
    start = operating_points(runner, pumps, hold_code=HOLD_CODE, name="cp_dc_nom", dump=True, nodeset=bias_start)["nodes"]
    exponent = locks[20][1] / (20 * FREF) / kvf_from_currents(1.0, volts[2:], current[2:])
    emit("ring_f_current_exponent", exponent, "d ln f / d ln I of the matched ring at N = 20's lock point")
    figures, holds = [], []
    for seed in SEEDS:
        sample, count = mismatch.apply(runner.cells.read_text(), seed)
        if count == 0:
            raise Failed("the netlist has no transistor to give an offset to")
        path = runner.dir / f"cells_mm{seed}.spice"
        path.write_text(sample)
        current = ring_currents(operating_points(runner, [], ring=ring, cells=path, name=f"ring_dc_mm{seed}")["ring"], volts)
        got = operating_points(runner, pumps, hold_code=HOLD_CODE, cells=path, name=f"cp_dc_mm{seed}", nodeset=start)
        holds.append(got["hold"])
        for k, n in enumerate(ends):
            kvf = kvf_from_currents(exponent, volts[2 * k:2 * k + 2], current[2 * k:2 * k + 2])
            i_seed = 0.5 * sum(got["icp"][k])
            figures.append({"seed": seed, "n": n, "bw_hz": loop_figures(i_seed, r, c1, c2, kvf * n * FREF, n)["bw_hz"],
                            "kvf": kvf, "icp": i_seed})
    low, bw_min = worst(figures, "bw_hz", min)
    high, bw_max = worst(figures, "bw_hz", max)
    emit("bw_mm_min_mhz", bw_min / 1e6, f"seed {low['seed']}, N = {low['n']}: Icp {low['icp'] * 1e6:.2f} uA, Kv/f {low['kvf']:.3f} /V")
    emit("bw_mm_max_mhz", bw_max / 1e6, f"seed {high['seed']}, N = {high['n']}: Icp {high['icp'] * 1e6:.2f} uA, Kv/f {high['kvf']:.3f} /V")
    return float(np.std(holds, ddof=1))


def noise_budget(runner, p, band, vctrl, pfd_reset_s, missing):
    """The jitter budget at 5 GHz (model/noise.py, the noise helper's), with this bench's loop, band and
    lock point at N = 20; it prints its own figures (jitter_ps and each source)."""
    try:
        import noise
    except ImportError:
        missing.append("model/noise.py (the jitter budget) is not there: jitter not measured")
        return
    noise.jitter_budget(runner, {"loop": p, "band": band, "vctrl": vctrl, "pfd_reset_s": pfd_reset_s})
