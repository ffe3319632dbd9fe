"""ocaclk7's measuring script: it writes the block and loop decks, runs them in ngspice and prints figures.

    python3 model/measure.py vco   [--corner C --dir D]
    python3 model/measure.py vcomm [--corner C --dir D]
    python3 model/measure.py loop  [--corner C --dir D]

Under signoff (a command bench) the corner comes from $SIGNOFF_HEADER (models, temperature, vdd,
rscale, cscale, wire loads) and the cells from $SIGNOFF_NETLIST, and runs go in $SIGNOFF_DIR. By hand
or from make, --corner and --dir write the same kind of header with model/corners.py.

Figures are printed as `name = number`. Every ngspice run is checked: an error, an aborted run or a
missing measurement stops the script with a non-zero exit, never a zero or a silent skip. Runs go one
at a time (one thread each); every length is a fixed count of cycles or nanoseconds.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corners  # noqa: E402
import mismatch  # noqa: E402

FREF = 250e6           # reference frequency (specification)
N_LOOP = 20            # the loop bench's division ratio: 5 GHz
F_TARGET = FREF * N_LOOP
WINDOW = (0.20, 0.45)  # the fine control's window (architecture)
V_MID = 0.325          # its middle, where hold parks vctrl
BANDS = 16
ICP_CODE = 22          # pump DAC code at N = 20 (architecture: 22 uA)
STEP_PS = 100.0        # the reference phase step of the loop bench (specification's check)
START_TOLERANCE_PS = 20.0  # run B "started in lock": every edge before the step within this of run A's mean
# Every transient: ngspice's default charge tolerance (1e-14 C) is 10 to 100 times an ASAP7 node's
# charge, so its truncation-error control never cut the step and runs aborted ("timestep too small")
# just after the PFD fired; 1e-18 C restores the control (docs/notes/loop-chgtol.md).
OPTIONS = ".options method=trap chgtol=1e-18"
# The settling run (no transistor oscillator in it): gear, whose damping the stiff 50 Ohm reference
# pin needs; trapezoidal runs of it stopped short at ff at 5 and 2 ps (docs/notes/loop-reference-breakpoint.md).
SETTLE_OPTIONS = ".options method=gear chgtol=1e-18"

# A "singular matrix" warning during gmin stepping is not among these: ngspice goes on to source
# stepping, and a solve that then fails ends in one of the messages below.
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|could not find|too (few|many) parameters|unknown subckt|"
                    r"is not a valid .* line")


class Failed(Exception):
    """A run that gives no trustworthy figure."""


class Runner:
    """Writes decks around the corner's header and cells, and runs them one at a time."""

    def __init__(self, args):
        if os.environ.get("SIGNOFF_HEADER"):
            self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.env = dict(os.environ)
        else:
            if not args.corner or not args.dir:
                raise SystemExit("measure.py: outside signoff, give --corner and --dir")
            self.dir = corners.write(args.corner, args.dir, args.wire)
            self.header, self.cells = self.dir / "header.spice", self.dir / "cells.spice"
            self.corner, self.vdd = args.corner, float(corners.corner(args.corner)["vdd"])
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.seconds = {}
        self.vpb = None

    def set_vpb(self, value):
        """The corner's bias operating point, once found, for every ring run of this bench."""
        self.vpb = value
        emit("pbias_v", value, "the transistor bias's operating point, loaded by the ring")
        return value

    def deck(self, name, body, includes=(), cells=None):
        lines = [f"* ocaclk7 {name} at corner {self.corner} (written by model/measure.py)",
                 f'.include "{self.header}"', f'.include "{cells or self.cells}"']
        lines += [f'.include "{ROOT / part}"' for part in includes]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def run(self, name, body, includes=(), cells=None):
        """Run one deck; return its log text. Raises Failed on any ngspice error."""
        path = self.dir / f"{name}.sp"
        path.write_text(self.deck(name, body, includes, cells))
        start = time.time()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, env=self.env,
                              capture_output=True, text=True)
        self.seconds[name] = time.time() - start
        log = done.stdout + done.stderr
        (self.dir / f"{name}.log").write_text(log)
        bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
        if done.returncode != 0 or bad:
            raise Failed(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {self.dir / name}.log")
        return log

    def values(self, log, names):
        """The printed `name = number` values that a run must give; Failed if one is missing."""
        found = {}
        for name in names:
            match = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
            if not match:
                raise Failed(f"the run printed no value for {name}")
            found[name] = float(match[-1])
        return found


def emit(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    ; {note}" if note else ""))
    sys.stdout.flush()


def rises(t, v, level):
    """Times at which v rises through level, by linear interpolation between the run's points."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def wrdata(path, count):
    """Columns of an ngspice wrdata file: time, then each vector (wrdata repeats the time column)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise Failed(f"{path} has not the {count} vectors asked for")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# ---- The ring ---------------------------------------------------------------------------------

BIAS_BODY = """
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en pbias nbias vdd 0 bias
vvc vctrl 0 0.325
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xvco vctrl b0 b1 b2 b3 pbias outp outn vdd 0 vco
xbuf outp outn clk vdd 0 clkbuf
.options rshunt=1e9
.op
.control
run
print v(pbias)
.endc
"""


def bias_point(runner, cells=None, name="bias_op"):
    """The bias cell's pbias at this corner, loaded by the ring (code 8, mid-window): an operating
    point of the transistor bias, ring and buffer. The ring's frequency runs hold pbias there: the
    bias reaches the ring's mirror through its RC of about 100 kHz (DR-8), so over a run of a few ns
    the ring sees the bias's operating point, and the 145 transistors of the bias are spared the
    transient's every step."""
    log = runner.run(name, BIAS_BODY, cells=cells)
    match = re.findall(r"(?im)^v\(pbias\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise Failed("the bias's operating point printed no v(pbias)")
    return float(match[-1])


RING_BODY = """
vsup vdd 0 {{vdd}}
* pbias held at the transistor bias's operating point (see bias_point)
vpb pbias 0 {vpb:.6f}
vvc vctrl 0 {vctrl}
{bands}
xvco vctrl b0 b1 b2 b3 pbias outp outn vdd 0 vco
xbuf outp outn clk vdd 0 clkbuf
Cwp outp 0 {{0.5f*wlscale*cscale}}
Cwn outn 0 {{0.5f*wlscale*cscale}}
Cwc clk 0 {{2f*wlscale*cscale}}
Ctree clk 0 {{20f}}
Cdiv clk 0 1f
* start: a 30 ps kick pulls the two phases apart off the balanced DC point
ikp 0 outp PULSE(0 200u 10p 5p 5p 30p 1)
ikn outn 0 PULSE(0 200u 10p 5p 5p 30p 1)
* 1 GOhm from every node: the ring's balanced DC point needs it to converge at ff (docs/notes/vco-dc-point.md)
.options rshunt=1e9
{options}
"""
SETTLE_NS = 1.0    # the ring's start, before any period is timed
CYCLES = 8         # periods timed a point


def ring_deck(pairs, guesses, vdd, vpb, largest=2e-12):
    """One ngspice run that measures the ring at each (band code, vctrl) of pairs, in turn.

    Each transient starts with the kick, settles for SETTLE_NS, then times CYCLES periods of the
    differential output. Its length comes from a low guess of the frequency (CYCLES + 2 periods
    after the settling) and its largest step from twice that guess (50 steps a period, 1..5 ps)."""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(pairs[0][0])))
    body = RING_BODY.format(vctrl=pairs[0][1], bands=bands, options=OPTIONS, vpb=vpb)
    control = [".control", "set noaskquit"]
    for k, ((code, v), guess) in enumerate(zip(pairs, guesses)):
        stop = SETTLE_NS * 1e-9 + (CYCLES + 2) / guess
        step = min(largest, max(1e-12, 1.0 / (100 * guess)))  # 2 ps at most: a 5 ps step aborted (docs/notes/loop-chgtol.md)
        control += [f"alter vb{bit} dc={value * vdd:.6g}" for bit, value in enumerate(code_bits(code))]
        control += [f"alter vvc dc={v:.6g}",
                    f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                    "let vd = v(outp) - v(outn)",
                    f"meas tran ta when vd=0 rise=1 from={SETTLE_NS}n",
                    f"meas tran tb when vd=0 rise={1 + CYCLES} from={SETTLE_NS}n",
                    f"let f{k} = {CYCLES}/(tb-ta)",
                    f"print f{k}",
                    "destroy all"]
    control += [".endc"]
    return body + "\n".join(control)


def ring_pairs(runner, pairs, name, cells=None, guess=2e9, vpb=None):
    """The ring's frequency (Hz) at each (code, vctrl) pair, from one run; a guess of the lowest
    frequency sizes the run, and a run too short for its cycles, or stopped short, is made once more,
    twice as long and with a 1 ps largest step.
    pbias is held at vpb, by default the corner's bias operating point (bias_point)."""
    if vpb is None:
        vpb = runner.vpb if runner.vpb is not None else runner.set_vpb(bias_point(runner))
    for attempt, (low, largest) in enumerate(((guess, 2e-12), (guess / 2, 1e-12))):
        try:
            log = runner.run(name if attempt == 0 else f"{name}_long", ring_deck(pairs, [low] * len(pairs), runner.vdd, vpb, largest),
                             cells=cells)
            found = runner.values(log, [f"f{k}" for k in range(len(pairs))])
            return np.array([found[f"f{k}"] for k in range(len(pairs))])
        except Failed:
            if attempt == 1:
                raise


def ring_sweep(runner, code, points, tag, cells=None, guess=2e9):
    """The ring's frequency at one band for each vctrl in points (Hz)."""
    return ring_pairs(runner, [(code, v) for v in points], f"ring_{tag}_b{code}", cells, guess)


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
    rows, guess = [], 3e9
    for code in range(BANDS):  # fastest band first; each band's guess is the last one's low end less a step
        rows.append(ring_sweep(runner, code, points, "band", guess=guess))
        guess = 0.8 * rows[-1].min()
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
    f_top = ring_sweep(runner, 0, [runner.vdd], "top", guess=0.8 * table[0, -1])[0]
    emit("f_top_ghz", f_top / 1e9, "the ring's highest frequency: code 0, vctrl at the rail")
    f_div = divider_limit(runner, f_top)
    emit("div_fmax_ghz", f_div / 1e9, "highest clock the first div23 divides by 2 and 3, clocked from clkbuf")
    emit("div_headroom_pct", 100.0 * (f_div / f_top - 1.0), "over the ring's highest frequency, less 1")


DIV_BODY = """
vsup vdd 0 {{vdd}}
vp p 0 {{{p}*vdd}}
vmi mi 0 {{vdd}}
vinp inp 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})
vinn inn 0 PULSE({{vdd}} 0 0 {edge} {edge} {high} {period})
xbuf inp inn clk vdd 0 clkbuf
Cwc clk 0 {{2f*wlscale*cscale}}
Ctree clk 0 20f
xdiv clk mi p mo co vdd 0 div23
Cwco co 0 {{0.5f*wlscale*cscale}}
xnext co vdd 0 mo2 co2 vdd 0 div23
* the TSPC nodes and the buffer's AC-coupled inputs have no DC path of their own; trapezoidal runs
* of the divider aborted (docs/notes/div-trap-abort.md), so this deck runs gear, and the cells' inner
* nodes are held at 0 V through the operating point (docs/notes/loop-core-op.md)
{hold}
.options rshunt=1e9
.options method=gear chgtol=1e-18
.tran {tstep} {stop}
.control
run
wrdata {name}.txt v(clk) v(co)
.endc
"""


def divides(runner, f, ratio, cycles=12, settle=4):
    """Whether the first div23, clocked from clkbuf at f, gives `cycles` outputs of exactly `ratio` inputs each.

    clkbuf is driven by ideal complementary rail-to-rail edges (a fifth of the period each), the
    cell's own load is the second cell of the chain, and the first `settle` output periods are let settle."""
    period = 1.0 / f
    name = f"div_{ratio}_{f / 1e9:.3f}g"
    stop = (cycles + settle + 2) * ratio * period
    parts = subcircuits(runner.cells.read_text())
    hold = "\n".join(".ic " + " ".join(f"v({node})=0" for node in inner_nodes(parts, "div23", f"{cell}."))
                     for cell in ("xdiv", "xnext"))
    body = DIV_BODY.format(hold=hold, p=1 if ratio == 3 else 0, edge=f"{period / 5:.4e}", high=f"{period * 0.3:.4e}",
                           period=f"{period:.4e}", tstep=f"{period / 50:.3e}", stop=f"{stop:.4e}", name=name)
    runner.run(name, body)
    t, (clk, co) = wrdata(runner.dir / f"{name}.txt", 2)
    edges_in, edges_out = rises(t, clk, runner.vdd / 2), rises(t, co, runner.vdd / 2)
    edges_out = edges_out[edges_out > settle * ratio * period]
    if len(edges_out) < cycles // 2:
        return False
    counts = [np.count_nonzero((edges_in > a) & (edges_in <= b)) for a, b in zip(edges_out[:-1], edges_out[1:])]
    return all(count == ratio for count in counts)


def divider_limit(runner, f_top, steps=6):
    """The highest clock (within 3 %) at which the first div23 divides by both 2 and 3, by bisection in
    log f between half and three times the ring's top frequency."""
    def good(f):
        return divides(runner, f, 2) and divides(runner, f, 3)
    low, high = 0.5 * f_top, 3.0 * f_top
    if not good(low):
        raise Failed(f"the first div23 fails already at {low / 1e9:.2f} GHz")
    if good(high):
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if good(middle) else (low, middle)
    return low


def vco_mismatch(runner, seeds=20):
    """The range under mismatch (second review of the plan, case 2): the bias's current feeds the ring's
    fixed leg, so a threshold offset in the bias moves every band. For fixed seeds 1..seeds, every
    transistor of the bias, ring and buffer gets its own 10 mV-sigma offset, and the ring's two range
    ends are measured: the fastest band at the window's top, the slowest at its bottom."""
    text = runner.cells.read_text()
    highs, lows = [], []
    for seed in range(1, seeds + 1):
        sample, count = mismatch.apply(text, seed)
        if count == 0:
            raise Failed("the netlist has no transistor to give an offset to")
        path = runner.dir / f"cells_mm{seed}.spice"
        path.write_text(sample)
        vpb = bias_point(runner, cells=path, name=f"bias_op_mm{seed}")
        high, low = ring_pairs(runner, [(0, WINDOW[1]), (BANDS - 1, WINDOW[0])], f"ring_mm{seed}", cells=path, guess=1.2e9, vpb=vpb)
        highs.append(high)
        lows.append(low)
    highs, lows = np.array(highs), np.array(lows)
    emit("mm_devices", count, "transistors given an offset in each sample")
    emit("f_high_mm_min_ghz", highs.min() / 1e9, f"fastest band at 0.45 V, least of {seeds} seeds")
    emit("f_high_mm_sigma_pct", 100 * highs.std(ddof=1) / highs.mean(), "its spread, 1 sigma")
    emit("f_low_mm_max_ghz", lows.max() / 1e9, f"slowest band at 0.20 V, greatest of {seeds} seeds")
    emit("f_low_mm_sigma_pct", 100 * lows.std(ddof=1) / lows.mean(), "its spread, 1 sigma")


# ---- The loop ---------------------------------------------------------------------------------

def find_band(runner, target):
    """The band the logic's search would keep (architecture, DR-2): binary, MSB first, at vctrl = 0.325 V
    (hold's level); a bit stays set while the ring is still too fast; then the nearer of the two
    bracketing bands."""
    measured = {}

    def f(code):
        if code not in measured:
            measured[code] = ring_sweep(runner, code, [V_MID], "search")[0]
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
* (docs/notes/loop-reference-breakpoint.md).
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


def ladder(runner, name, body, includes, steps):
    """Run a deck at the first largest step of `steps` with which it runs to its end: a run that
    aborts ("timestep too small", docs/notes/loop-chgtol.md) is made again with the next, smaller
    step; the last one's failure stands. Returns the name of the run that ended well."""
    for k, step in enumerate(steps):
        tag = name if k == 0 else f"{name}_{step}"
        try:
            runner.run(tag, body.replace("STEP", step).replace(f"wrdata {name}.txt", f"wrdata {tag}.txt"), includes)
            return tag
        except Failed as error:
            if k == len(steps) - 1:
                raise
            print(f"run {tag} stopped short at a {step} step ({str(error)[:120]}); again with {steps[k + 1]}")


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


def subcircuits(text):
    """{name: (ports, nodes, [(instance, subcircuit)])} of a netlist text's subcircuits."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = re.sub(r"\s\$.*|;.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1].lower(), ([w.lower() for w in words[2:] if "=" not in w], set(), []))
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "nrcx":
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if head[0] == "x":
                current[1].update(nodes[:-1])
                current[2].append((head, nodes[-1]))
            else:
                current[1].update(nodes[:4] if head[0] == "n" else nodes[:2])
    return found


def inner_nodes(parts, name, prefix):
    """Every node inside subcircuit `name` and below it, as prefix.node, less its ports and supplies."""
    ports, nodes, instances = parts[name]
    found = [prefix + node for node in sorted(nodes - set(ports) - {"vdd", "vss", "0"})]
    for instance, model in instances:
        if model in parts:
            found += inner_nodes(parts, model, f"{prefix}{instance}.")
    return found


def divider_start(runner):
    """An .ic of 0 V on every node inside the core's divider. Its TSPC nodes have no DC path, and at ss
    the core's operating point failed on them even with rshunt (docs/notes/loop-core-op.md); held at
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
xvco vctrl b0 b1 b2 b3 pbias outp outn vdd 0 vco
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


def node_voltages(log):
    """{node: volts} of a `print all` after an operating point (branch currents left out)."""
    return {name: float(value) for name, value in re.findall(r"(?m)^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log)
            if "#" not in name}


def joined_start(runner, code, v, cp_en, name):
    """.ic lines for every node of the core from the operating points of its two halves, solved
    apart: the front (bias, pfd, cp, lpf) with vctrl held at v, and the ring and buffer with pbias at
    the front's value. The halves meet only at gates and behind the ring's 1.5 MOhm bias filter, so
    together they are the core's operating point but for the divider, which starts at 0 V
    (docs/notes/loop-core-op.md)."""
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
    step; the last failure stands (docs/notes/loop-core-op.md)."""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=["vco", "vcomm", "loop", "loop-full"])
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--wire", help="the wire-load header, for runs by hand")
    args = parser.parse_args()
    runner = Runner(args)
    try:
        {"vco": vco_bench, "vcomm": vco_mismatch, "loop": loop_bench, "loop-full": loop_full}[args.bench](runner)
    except Failed as error:
        print(f"measure.py {args.bench} at {runner.corner}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
