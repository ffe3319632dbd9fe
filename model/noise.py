"""ocaclk7's jitter budget at 5 GHz: an estimate, printed source by source.

    jitter_budget(runner, loop_params) -> dict

loop_params is the loop at the 5 GHz lock point, either a loop.Loop (icp A, r Ohm, c1 F, c2 F, kv Hz/V,
n, fref Hz) or a dict:
    "loop"        the loop.Loop at N = 20 (required)
    "band"        the band code the search keeps at 5 GHz  } found here with ring.find_band and a
    "vctrl"       vctrl (V) where that band gives 5 GHz    } cubic fit when absent (about 4 CPU-minutes more)
    "pfd_reset_s" the PFD's reset pulse (s), the time both pump halves are on in lock (default 60 ps, stated)
    "pll_power_w" the PLL's power at 5 GHz (W), for the PLL's figure of merit (default: the ring's alone)
    "icode"       the pump's DAC code at N = 20 (default: Icp / 1 uA, rounded)
The dict returned holds every printed figure (name: number) and the spectra (f, L by source).

.noise runs on ngspice's default sparse solver (KLU breaks .noise).

Sources, each as its single-sideband phase noise L(f) at the output (rad^2/Hz / 2, printed as dBc/Hz):
- ring: Hajimiri's relation through the impulse sensitivity function (ISF). A short free run of the
  ring at the corner's band and vctrl, started inside its cycle, gives its settled period; one
  transient from the same start then kicks outp with 24 charges of 2 fC, alternating in sign, three
  settled periods and 1/24 of one apart, and their phases must leave no gap wider than 2 pi/12 in the
  cycle. The zero crossings of outp - outn from 1.8 periods after
  each kick are fitted as the kicks' steps, a Fourier series of the kick's phase (mean and six
  harmonics) times its sign, on top of a smooth polynomial of the free ring's slow drift; the
  alternating sign keeps the ISF's mean apart from that drift. (Checked once at tt against a second,
  kick-free run: the fitted steps' rms within 2 %, their mean within 5 %.) With g(x) = dphi/dq (rad/C):
      dphi/dt = g(w0 t) i(t)  ->  S_dphi(f) = mean(g^2 S_w) - mean(g sqrt(S_w))^2 + mean(g sqrt(S(f)))^2
  where S(x, f) is the node's short-circuit noise current (A^2/Hz) from .noise with the ring's nodes
  held at phase x of the cycle (S_w its white part, at 1 GHz), summed over the six ring nodes (each
  sees the same ISF a sixth of a period on). The ring's supply node vring sees the two legs' noise
  and the stages' supply current: a current into vring is a frequency modulation, dw/dI = 2 pi Kv /
  (dI_fine/dvctrl). L = S_dphi / (2 (2 pi f)^2), shaped by the sampled loop's 1 - Gc/(1+G*). The
  1/f^3 corner is where S_dphi reaches twice its value at 100 MHz. The kit's model cards set no
  flicker coefficients, so the ring's flicker (its 1/f^3 part and corner) rests on BSIM-CMG's defaults.
  Gamma(x) = g(x) q_max, q_max = C_node V_swing (C_node from an AC solve at the same held points).
- Rpb, the bias filter's own resistor: 4kTR in series with the gate diode's node pbr on vreg, into
  vring through Cpb and the fixed leg (the AC transfer from pbr's voltage), taken out of vring's
  .noise and printed as a line of its own.
- filter resistor: 4kTR through the loop's transfer; free-running, L = 2kTR (Kv/f)^2.
- pump: its noise current into vctrl with both halves on (.noise), times the share of the reference
  period both are on in lock, through (2 pi N / Icp) Gc/(1+G*).
- reference (-150 dBc/Hz floor), PFD and divider (-160 dBc/Hz each at 250 MHz): assumed floors,
  not simulated, through N Gc/(1+G*).
- bias (DR-8): the bias cell's noise voltage at nbias (.noise of bias and ring) into vring's current
  through the gate's copies on vreg, Rpb-Cpb and the fixed leg's gain (an AC solve), as a frequency
  modulation through the loop. The regulator runs in every deck with an ideal vref, so its own noise
  reaches vring through the legs and is part of the ring's line.
Jitter: sigma_t = sqrt(2 int L df) / (2 pi f0) from 100 kHz to 100 MHz.
Every source is folded through the sampled loop (loop.sampled_*: G* the loop seen at the reference
edges, Gc the pump's charges as their mean current), whose peaking near 20 MHz the transistor core
follows; G's half-period delay peaks more.
FoM of the ring: -L(f) + 20 log(f0/f) - 10 log(P/1 mW) of its 1/f^2 part; of the PLL:
10 log((sigma_t/1 s)^2 P/1 mW).
"""

import math
import re

import numpy as np

import outstage
from spice import F_TARGET, OPTIONS, Failed, code_bits, emit, wrdata

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 100e3, 100e6          # the specification's integration band (Hz)
F0 = F_TARGET                      # 5 GHz
REF_FLOOR_DBC = -150.0             # the reference's floor at 250 MHz (architecture: an assumption)
PFD_FLOOR_DBC = -160.0             # the PFD's and the divider's floors at 250 MHz (assumptions)
DIV_FLOOR_DBC = -160.0
PFD_RESET_S = 60e-12               # both pump halves on in lock: the PFD's reset pulse (40..80 ps)
RING_NODES = ("outp", "outn", "xvco.r1p", "xvco.r1n", "xvco.r2p", "xvco.r2n")
KICKS = 24                         # charge kicks in the ISF transient
KICK_Q = 2e-15                     # each kick's charge (C): ~8 % of a ring node's q_max, linear
KICK_WIDTH = 4e-12                 # triangular current pulse, base width (s)
KICK_SPACING = 3                   # periods between kicks
LEAD = 4                           # periods timed before the first kick
SETTLE = 1.8                       # periods after a kick left out of the fit (the step's tail)
DRIFT_ORDER = 6                    # polynomial of the free ring's slow drift (crossing number)
HARMONICS = 6                      # the ISF's Fourier series: its mean and six harmonics
START_S = 2e-9                     # the ring's start before the first kick (settled within ~1.2 ns)
MAX_GAP = 2 * math.pi / 12         # the widest gap between kick phases that the fit may bridge (rad)
STEP = "2p"                        # 100 steps a period at 5 GHz
POINTS = 8                         # held points of the cycle for .noise
NOISE_GRID = "dec 6 1e3 1e10"      # .noise frequencies


# ---- Relations -------------------------------------------------------------------------------------

def jitter_s(f, l_linear, f0=F0, lo=F_LO, hi=F_HI):
    """rms jitter (s) of an SSB phase-noise profile L (linear, 1/Hz) on the grid f, from lo to hi:
    sigma_phi^2 = 2 int L df, sigma_t = sigma_phi / (2 pi f0). Trapezoids in log f on the grid."""
    f, l_linear = np.asarray(f, float), np.asarray(l_linear, float)
    if f.ndim != 1 or f.shape != l_linear.shape or len(f) < 2 or not np.all(np.diff(f) > 0):
        raise Failed("jitter: the spectrum needs one rising frequency grid and one value a frequency")
    if not (np.all(np.isfinite(l_linear)) and np.all(l_linear >= 0)) or f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise Failed(f"jitter: the spectrum must be finite, non-negative and cover {lo:g}..{hi:g} Hz")
    inside = (f >= lo * (1 - 1e-12)) & (f <= hi * (1 + 1e-12))
    x, y = f[inside], l_linear[inside]
    area = np.trapezoid(y * x, np.log(x))
    return math.sqrt(2.0 * area) / (2 * math.pi * f0)


def tune_port_l(r, temp_c, kv, f):
    """Free-running SSB phase noise of a resistor R at the tuning port: 2kTR (Kv/dw)^2, with Kv in
    rad/s/V and dw = 2 pi f; so 2kTR (kv/f)^2 with kv in Hz/V (4kTR one-sided, L = S_phi/2)."""
    if not all(math.isfinite(v) for v in (r, temp_c, kv)) or r <= 0 or kv <= 0 or temp_c < -273.15:
        raise Failed("tune_port_l needs a positive R and Kv and a temperature above absolute zero")
    return 2 * K_BOLTZMANN * (temp_c + 273.15) * r * (kv / np.asarray(f, float)) ** 2


def db(x):
    return 10 * np.log10(x)


def crossings(t, v):
    """Zero crossings of v (rising, falling), each by the root of a cubic through four points."""
    found = []
    for sign in (1, -1):
        s = sign * np.asarray(v)
        index = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
        out = []
        for k in index:
            lo, hi = max(k - 1, 0), min(k + 3, len(t))
            c = np.polyfit(t[lo:hi] - t[k], v[lo:hi], min(3, hi - lo - 1))
            roots = np.roots(c)
            dt = t[k + 1] - t[k]
            roots = roots[np.abs(roots.imag) <= 1e-6 * dt].real
            roots = roots[(roots >= -1e-3 * dt) & (roots <= dt * (1 + 1e-3))]
            out.append(t[k] + (roots[0] if len(roots) else -v[k] * dt / (v[k + 1] - v[k])))
        found.append(np.array(out))
    return found[0], found[1]


def settled_period(t, v, end, count=LEAD, spread=2e-3):
    """The mean of the last `count` periods of v's rising zero crossings before `end` (s); Failed where
    there are fewer, or where they still differ by more than `spread` of their mean (a ring still
    settling)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise Failed("settled_period: one finite waveform on one time grid")
    rise, _ = crossings(t, v)
    rise = rise[rise < end]
    if len(rise) < count + 1:
        raise Failed(f"the ring gave {max(len(rise) - 1, 0)} periods before {end * 1e9:.2f} ns, fewer than {count}")
    periods = np.diff(rise[-count - 1:])
    mean = float(np.mean(periods))
    if np.ptp(periods) > spread * mean:
        raise Failed(f"the ring is still settling: its last {count} periods before {end * 1e9:.2f} ns span "
                     f"{np.ptp(periods) * 1e15:.0f} fs of {mean * 1e12:.2f} ps")
    return mean


def kick_phases(rise, kicks):
    """Each kick's phase in the cycle (rad), against the period of the two rises before it."""
    x = []
    for tk in kicks:
        before = rise[rise < tk]
        if len(before) < 2:
            raise Failed("isf: a kick comes before two rising crossings")
        x.append(2 * math.pi * (((tk - before[-1]) / (before[-1] - before[-2])) % 1.0))
    return np.array(x)


def kick_coverage(x):
    """(largest gap between neighbouring phases round the cycle, the arc they span), in rad."""
    x = np.asarray(x, float)
    if x.ndim != 1 or len(x) < 2 or not np.all(np.isfinite(x)) or np.any(x < 0) or np.any(x > 2 * math.pi):
        raise Failed("kick_coverage: two or more finite phases in 0..2 pi")
    ordered = np.sort(x)
    gaps = np.append(np.diff(ordered), 2 * math.pi - ordered[-1] + ordered[0])
    gap = float(gaps.max())
    return gap, 2 * math.pi - gap


def isf_steps(t, v, kicks, signs, period, settle=SETTLE, lead=LEAD, order=DRIFT_ORDER, harmonics=HARMONICS):
    """Each kick's timing step (s, later is positive) and its phase x in the cycle (rad, 0 at the rising
    zero crossing of v), from one waveform v(t) kicked at times `kicks` with charge signs `signs`.

    The crossings t_c are fitted as a0 + d[fall] + P(n) + sum over earlier kicks k of
    sign_k s(x_k), with P a polynomial of the crossing number n (the free ring's slow drift) and s(x)
    the step as a Fourier series of the kick's phase (the ISF's harmonics up to `harmonics`),
    leaving out crossings less than `settle` periods after a kick. The alternating signs keep the
    ISF's mean apart from the drift. Returns (x, steps at the kicks with the sign taken out, fit
    residual rms, Fourier coefficients [c0, a1, b1, a2, b2, ...] of s in seconds)."""
    kicks, signs = np.asarray(kicks, float), np.asarray(signs, float)
    if len(kicks) < 2 * harmonics + 2 or len(signs) != len(kicks) or not np.all(np.diff(kicks) > settle * period):
        raise Failed("isf: the kicks must be more than twice the harmonics, signed, and further apart than the settling")
    rise, fall = crossings(t, v)
    if len(rise) < 4 or rise[0] > kicks[0] - lead * period or rise[-1] < kicks[-1] + settle * period:
        raise Failed("isf: the waveform does not oscillate over the kicks")
    x = kick_phases(rise, kicks)
    gap, span = kick_coverage(x)
    if gap > MAX_GAP:
        raise Failed(f"isf: the kicks' phases leave a gap of {gap:.3f} rad in the cycle, wider than 2 pi/12 "
                     f"({MAX_GAP:.3f} rad); they span {span:.3f} rad")
    tc = np.concatenate([rise, fall])
    is_fall = np.concatenate([np.zeros(len(rise)), np.ones(len(fall))])
    # each crossing's place by count, in periods: a rise is its own, a fall half a period after the
    # rise before it (the drift moves the half period too; the duty's own offset is a column of its own)
    n = np.concatenate([np.arange(len(rise)), np.searchsorted(rise, fall) - 0.5]).astype(float)
    keep = tc > kicks[0] - lead * period
    for tk in kicks:
        keep &= ~((tc > tk) & (tc < tk + settle * period))
    tc, is_fall, n = tc[keep], is_fall[keep], n[keep]
    n -= n.min()
    span = max(n.max(), 1.0)
    basis = [np.ones_like(x)]
    for h in range(1, harmonics + 1):
        basis += [np.cos(h * x), np.sin(h * x)]
    basis = np.array(basis)                        # (2 harmonics + 1, kicks)
    after = (tc[:, None] > kicks[None, :]).astype(float)   # (crossings, kicks)
    columns = [np.ones_like(tc), is_fall] + [(n / span) ** p for p in range(1, order + 1)]
    a = np.column_stack([np.column_stack(columns), (after * signs[None, :]) @ basis.T])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise Failed("isf: too few crossings between kicks to tell the steps")
    solution, *_ = np.linalg.lstsq(a, tc - kicks[0], rcond=None)
    residual = tc - kicks[0] - a @ solution
    coefficients = solution[2 + order:]
    return x, coefficients @ basis, float(np.sqrt(np.mean(residual ** 2))), coefficients


def phase_psd(g_x, g, points_x, s_points, s_white):
    """S_dphi(f) (rad^2/s^2/Hz) of one node: g(x) the ISF in rad/C at phases g_x; s_points[k, j] the
    node's noise current (A^2/Hz) at held phase points_x[k] and frequency j; s_white[k] its white part.
    White noise reaches the phase through every harmonic of g (mean of g^2 S); the noise at f itself
    through g's mean (the upconversion of flicker); the white part's own mean term is counted once."""
    order = np.argsort(g_x)
    gx, gg = np.asarray(g_x)[order], np.asarray(g)[order]
    # the ISF on the held points' phases (periodic interpolation)
    g_at = np.interp(points_x, gx, gg, period=2 * math.pi)
    white = np.mean(g_at ** 2 * s_white) - np.mean(g_at * np.sqrt(s_white)) ** 2
    low = np.mean(g_at[:, None] * np.sqrt(s_points), axis=0) ** 2
    return white + low


def corner_1f3(f, s_dphi, s_white):
    """The 1/f^3 corner (Hz): where the upconverted low-frequency part equals the white floor,
    S_dphi(f) = 2 S_white, by log interpolation; Failed if the spectrum never rises that far."""
    excess = np.asarray(s_dphi) / s_white - 2.0
    above = np.nonzero(excess > 0)[0]
    if len(above) == 0:
        return float(f[0])
    k = above[-1]
    if k == len(f) - 1:
        raise Failed("the ring's phase noise has no white floor within the .noise grid")
    a, b = math.log(excess[k] + 2) , math.log(excess[k + 1] + 2)
    w = (a - math.log(2)) / (a - b)
    return float(math.exp(math.log(f[k]) + w * (math.log(f[k + 1]) - math.log(f[k]))))


# ---- Decks ---------------------------------------------------------------------------------------

RING = """
vsup vdd 0 {{vdd}}
vbuf vddb 0 {{vdd}}
vnb nbias 0 {bias.nbias:.6f}
vref vref 0 {bias.vref:.6f}
xreg vdd vref vreg vdd 0 vreg
vvc vctrl 0 {vctrl:.6f}
{bands}
xvco vctrl b0 b1 b2 b3 0 nbias vreg outp outn vdd 0 vco
Cwp outp 0 {{0.5f*wlscale*cscale}}
Cwn outn 0 {{0.5f*wlscale*cscale}}
* the buffer on a supply of its own, so that vsup is the ring's and its regulator's power
""" + outstage.ring_load(vdd="vddb").replace("{", "{{").replace("}", "}}") + "\n"


def bands(code):
    return "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(code)))


def started(code, vctrl, bias, vdd, vring=None):
    """The ring with its buffer, started inside its cycle as the ring bench starts it: the bank's off
    units then need no nanoseconds to charge, and with vring at its running level (where the ring
    bench's runs give it) the period is settled from the first periods, else within about 1.2 ns."""
    from ring import ring_start
    return RING.format(bias=bias, vctrl=vctrl, bands=bands(code)) + ring_start(code, vdd, vring=vring) + "\n"


def free_deck(code, vctrl, bias, vdd, name="noise_isf_free", vring=None):
    """The ISF run's start alone, up to its first kick, for the settled period; written to name.txt."""
    return started(code, vctrl, bias, vdd, vring) + f"""
.options rshunt=1e9
{OPTIONS}
.tran {STEP} {START_S:.6e} 0 {STEP}
.control
run
wrdata {name}.txt v(outp) v(outn)
.endc
"""


def isf_deck(code, vctrl, bias, vdd, period, name="noise_isf", vring=None):
    """The ISF transient: the ring started inside its cycle, then KICKS triangular charge kicks of
    alternating sign into outp, KICK_SPACING periods and a 1/KICKS period apart; written to name.txt."""
    kicks = [START_S + k * (KICK_SPACING + 1.0 / KICKS) * period for k in range(KICKS)]
    signs = [(-1) ** k for k in range(KICKS)]
    peak = 2 * KICK_Q / KICK_WIDTH
    pwl = ["0 0"]
    for tk, sign in zip(kicks, signs):
        pwl += [f"{tk:.6e} 0", f"{tk + KICK_WIDTH / 2:.6e} {sign * peak:.6e}", f"{tk + KICK_WIDTH:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period
    saves = " ".join(f"v({node})" for node in RING_NODES + ("xvco.vring",))
    body = started(code, vctrl, bias, vdd, vring) + f"""
* the ISF's kicks into outp: {KICK_Q * 1e15:g} fC each, signs alternating
ikick 0 outp PWL({' '.join(pwl)})
.options rshunt=1e9
{OPTIONS}
.tran {STEP} {stop:.6e} 0 {STEP}
.control
run
wrdata {name}.txt {saves} i(vsup)
.endc
"""
    return body, np.array(kicks), np.array(signs, float)


def held_deck(code, vctrl, bias, points, with_bias=False):
    """The ring with its six nodes and vring held at each point's voltages: per point, .noise of the
    short-circuit current into outp and into vring (a 1 Ohm CCVS across each holding source), and the
    AC current into outp (its capacitance). With with_bias the bias cell drives nbias instead, at the
    first point only, and .noise gives the voltage noise at nbias."""
    holds = ["xvco.vring"] + list(RING_NODES)
    lines = [RING.format(bias=bias, vctrl=vctrl, bands=bands(code))]
    if with_bias:
        lines[0] = lines[0].replace(f"vnb nbias 0 {bias.nbias:.6f}\nvref vref 0 {bias.vref:.6f}",
                                    "ven en 0 {vdd}\nxbias en 0 pbias nbias vref vdd 0 bias")
    for k, node in enumerate(holds):
        lines.append(f"vh{k} {node} 0 {points[0][node]:.6f}")
    lines += ["hso so 0 vh1 1", "hsr sr 0 vh0 1", "iin 0 sn dc 0 ac 1", "rin sn 0 1", ".options rshunt=1e9", ".control",
              "set noaskquit"]
    if with_bias:
        lines += ["op", "print v(pbias) v(nbias)", f"noise v(nbias) iin {NOISE_GRID}", "setplot previous",
                  "wrdata bias_nbias.txt onoise_spectrum"]
        return "\n".join(lines) + "\n.endc\n"
    for j, point in enumerate(points):
        lines += [f"alter vh{k} dc={point[node]:.6f}" for k, node in enumerate(holds)]
        # after .noise the integrated plot is current: its spectral densities are the plot before it
        lines += [f"noise v(so) iin {NOISE_GRID}", "setplot previous", f"wrdata held_outp_{j}.txt onoise_spectrum"]
        lines += [f"noise v(sr) iin {NOISE_GRID}", "setplot previous", f"wrdata held_vring_{j}.txt onoise_spectrum"]
        # i(vh1) runs from outp through the source: a capacitive node draws -j w C
        lines += ["alter vh1 ac=1", "ac lin 1 1e9 1e9", f"let c_node_{j} = -imag(i(vh1)) / (2 * pi * 1e9)",
                  f"print c_node_{j}", "alter vh1 ac=0"]
    # back to the first point: nbias's path into vring and pbr's voltage on it (AC), and the fine leg's
    # slope (two operating points)
    lines += [f"alter vh{k} dc={points[0][node]:.6f}" for k, node in enumerate(holds)]
    lines += ["alter vnb ac=1", f"ac {NOISE_GRID}", "wrdata nbias_to_vring.txt i(vh0) v(xvco.pbr)", "alter vnb ac=0",
              f"alter vvc dc={vctrl + 0.005:.6f}", "op", "let i_hi = i(vh0)", "print i_hi",
              f"alter vvc dc={vctrl - 0.005:.6f}", "op", "let i_lo = i(vh0)", "print i_lo"]
    return "\n".join(lines) + "\n.endc\n"


PUMP = """
vsup vdd 0 {{vdd}}
vpbias pbias 0 {pbias:.6f}
vnbias nbias 0 {nbias:.6f}
{codes}
* both halves on, as in lock during the PFD's reset pulse
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
ven en 0 {{vdd}}
vhold hold 0 0
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vctrl pbias nbias vdd 0 cp
vh vctrl 0 {vctrl:.6f}
hs s 0 vh 1
iin 0 sn dc 0 ac 1
rin sn 0 1
.options rshunt=1e9
.control
set noaskquit
noise v(s) iin {grid}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
"""


def read_spectrum(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise Failed(f"{path} holds no spectrum")
    return data[:, 0], data[:, 1]


def sparse_only(log, name):
    """A .noise run must not have used KLU (it breaks .noise); ngspice names its solver in the log."""
    if re.search(r"(?i)using\s+klu", log):
        raise Failed(f"{name} ran .noise on KLU, which breaks .noise: use the default sparse solver")
    return log


def printed(log, name):
    match = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise Failed(f"the run printed no {name}")
    return float(match[-1])


# ---- The budget ----------------------------------------------------------------------------------

def corner_temp(runner):
    match = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", runner.header.read_text())
    if not match:
        raise Failed(f"no .temp in the corner's header {runner.header}")
    return float(match[-1])


def unpack(loop_params):
    import loop as loop_model
    if isinstance(loop_params, loop_model.Loop):
        loop_params = {"loop": loop_params}
    if not isinstance(loop_params, dict) or not isinstance(loop_params.get("loop"), loop_model.Loop):
        raise Failed("jitter_budget needs a loop.Loop, or a dict with one under 'loop'")
    p = loop_params["loop"]
    if abs(p.n * p.fref - F0) > 1e-6 * F0:
        raise Failed(f"the budget is at 5 GHz: the loop's N fref is {p.n * p.fref / 1e9:.3f} GHz")
    return loop_model, p, loop_params


def lock_point(runner, p, params):
    """The band and vctrl for 5 GHz: given by the bench, or the search and a cubic through four points."""
    if params.get("band") is not None and params.get("vctrl") is not None:
        return int(params["band"]), float(params["vctrl"]), p, "given by the bench"
    import dataclasses
    from ring import cubic_slope, cubic_through, find_band, ring_sweep, solve
    code, _ = find_band(runner, F0)
    points = np.linspace(0.20, 0.45, 4)
    fit = cubic_through(points, ring_sweep(runner, code, points, "noise_fit", guess=3e9))
    v = solve(fit, F0)
    p = dataclasses.replace(p, kv=float(cubic_slope(fit, v)))
    return code, v, p, f"found here by the search and a cubic fit; the loop takes Kv {p.kv / 1e9:.3f} GHz/V from that fit"


def filter_resistor(runner):
    """Rpb of the ring's bias filter (Ohm) at this corner, read from the vco cell and the header's rscale."""
    cell = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", runner.cells.read_text())
    line = re.search(r"(?im)^Rpb\s+\S+\s+\S+\s+\{([0-9.]+)(meg|k)?\*rscale\}", cell.group(0) if cell else "")
    scale = re.findall(r"(?im)^\.param\s+rscale\s*=\s*([-+0-9.eE]+)", runner.header.read_text())
    if not line or not scale:
        raise Failed("Rpb of the vco cell, or the header's rscale, could not be read")
    return float(line.group(1)) * {"meg": 1e6, "k": 1e3, None: 1.0}[line.group(2) and line.group(2).lower()] * float(scale[-1])


def ring_noise(runner, code, vctrl, bias, kv):
    """The ring's free-running phase noise: its ISF, the held points' .noise, Hajimiri's relation."""
    from ring import level_guess, level_key
    vring = level_guess(runner, level_key(runner, None, bias), vctrl)
    runner.run("noise_isf_free", free_deck(code, vctrl, bias, runner.vdd, vring=vring))
    t, columns = wrdata(runner.dir / "noise_isf_free.txt", 2)
    period = settled_period(t, columns[0] - columns[1], START_S)
    if abs(1 / period - F0) > 0.03 * F0:
        raise Failed(f"the ring runs at {1e-9 / period:.3f} GHz in band {code} at vctrl {vctrl:.4f} V, not near 5 GHz")

    names = list(RING_NODES) + ["xvco.vring"]
    body, kicks, signs = isf_deck(code, vctrl, bias, runner.vdd, period, vring=vring)
    runner.run("noise_isf", body)
    t, columns = wrdata(runner.dir / "noise_isf.txt", len(names) + 1)
    wave = dict(zip(names, columns[:-1]))
    vd = wave["outp"] - wave["outn"]
    rise, _ = crossings(t, vd)
    before = rise[(rise > kicks[0] - (LEAD + 1) * period) & (rise < kicks[0])]
    if len(before) < LEAD:
        raise Failed("the ring did not oscillate before the first kick")

    # coverage printed ahead of the fit, which refuses a gap wider than MAX_GAP
    gap, span = kick_coverage(kick_phases(rise, kicks))
    emit("isf_gap_rad", gap, f"widest gap between the {KICKS} kicks' phases in the cycle (at most 2 pi/12 = {MAX_GAP:.3f})")
    emit("isf_span_rad", span, "the arc of the cycle that the kicks' phases span")
    x, steps, resid, _ = isf_steps(t, vd, kicks, signs, period)
    if resid > 0.15 * np.sqrt(np.mean(steps ** 2)):
        raise Failed(f"the ISF's crossing fit leaves {resid * 1e15:.0f} fs, too much against its steps")
    g = -2 * math.pi * steps / period / KICK_Q   # rad/C: a later crossing is a phase lag

    # held points: one period before the first kick, POINTS instants from a rising crossing
    t0 = before[-2]
    instants = t0 + period * np.arange(POINTS) / POINTS
    points = [{node: float(np.interp(ti, t, wave[node])) for node in names} for ti in instants]
    points_x = 2 * math.pi * np.arange(POINTS) / POINTS
    span = (t > kicks[0] - LEAD * period) & (t < kicks[-1])
    p_ring = float(-np.trapezoid(columns[-1][span], t[span]) / (t[span][-1] - t[span][0]) * runner.vdd)
    swing = float(wave["outp"][span].max() - wave["outp"][span].min())

    rpb = filter_resistor(runner)
    log = sparse_only(runner.run("noise_held", held_deck(code, vctrl, bias, points)), "noise_held")
    c_node = np.array([printed(log, f"c_node_{j}") for j in range(POINTS)])
    if not np.all(c_node > 0):
        raise Failed(f"outp's capacitance came out {c_node} F at the held points")
    gm_fine = (printed(log, "i_hi") - printed(log, "i_lo")) / 0.01   # i(vh0): current from vring into the hold
    if not gm_fine > 0:
        raise Failed(f"the fine leg's slope dI/dvctrl came out {gm_fine:g} A/V")
    f, _ = read_spectrum(runner.dir / "held_outp_0.txt")
    s_node = np.array([read_spectrum(runner.dir / f"held_outp_{j}.txt")[1] ** 2 for j in range(POINTS)])
    s_vring = np.array([read_spectrum(runner.dir / f"held_vring_{j}.txt")[1] ** 2 for j in range(POINTS)])
    # Rpb's own 4kTR sits in series with the diode's node pbr, whose impedance is far below Rpb's: it
    # reaches vring as pbr's voltage does (the AC transfer y), and is taken out of vring's noise here to
    # stand as a line of its own
    fy, _, y = bias_to_vring(runner)
    if len(fy) != len(f) or not np.allclose(fy, f, rtol=1e-6):
        raise Failed("the AC and .noise grids differ")
    s_rpb = 4 * K_BOLTZMANN * (corner_temp(runner) + 273.15) * rpb * y ** 2
    s_own = s_vring - s_rpb
    if np.any(s_own < -1e-6 * s_vring):
        raise Failed("Rpb's 4kTR|y|^2 came out above vring's whole noise: the transfer or Rpb is wrong")
    s_own = np.maximum(s_own, 0.0)
    white = np.argmin(np.abs(f - 1e9))           # the nodes' noise near the harmonics
    node = phase_psd(x, g, points_x, s_node, s_node[:, white])
    dw_di = 2 * math.pi * kv / gm_fine            # rad/s per A into vring (= rad/C)
    supply = dw_di ** 2 * np.mean(np.sqrt(s_own), axis=0) ** 2
    s_dphi = len(RING_NODES) * node + supply
    top = np.argmin(np.abs(f - F_HI))             # the ring's 1/f^2 floor: S_dphi at 100 MHz
    floor = float(s_dphi[top])
    fc = corner_1f3(f, s_dphi, floor)
    q_max = float(np.mean(c_node)) * swing
    return {"f": f, "s_dphi": s_dphi, "floor": floor, "node": node, "supply": supply, "x": x, "g": g,
            "resid_s": resid, "period": period, "p_ring": p_ring, "q_max": q_max, "c_node": float(np.mean(c_node)),
            "swing": swing, "gm_fine": gm_fine, "dw_di": dw_di, "points": points, "corner": fc,
            "s_rpb_phi": dw_di ** 2 * s_rpb, "rpb": rpb}


def bias_to_vring(runner):
    """(f, |dI(vring)/dV(nbias)|, |dI(vring)/dV(pbr)|) over the .noise grid (A/V): the gate's copies on
    vreg, Rpb-Cpb and the fixed leg's gain, from nbias and from the diode's node (AC solve)."""
    data = np.loadtxt(runner.dir / "nbias_to_vring.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise Failed("nbias_to_vring.txt holds no complex transfers")
    current = data[:, 1] + 1j * data[:, 2]
    node = data[:, 4] + 1j * data[:, 5]
    if not np.all(np.abs(node) > 0):
        raise Failed("pbr does not follow nbias in the AC solve")
    return data[:, 0], np.abs(current), np.abs(current / node)


def jitter_budget(runner, loop_params):
    """The jitter budget at 5 GHz at the runner's corner; prints each figure and returns them."""
    loop_model, p, params = unpack(loop_params)
    code, vctrl, p, how = lock_point(runner, p, params)
    bias = runner.bias
    if bias is None:
        from ring import bias_point
        bias = runner.set_bias(bias_point(runner))
    temp = corner_temp(runner)
    print(f"jitter budget at 5 GHz, corner {runner.corner}: an estimate (model/noise.py); band {code}, vctrl {vctrl:.4f} V ({how})")

    print("flicker: the kit's model cards set no flicker coefficients, so every flicker figure below rests on "
          "BSIM-CMG's defaults (make flicker runs them ten times larger)")
    ring = ring_noise(runner, code, vctrl, bias, p.kv)
    fz, yz, _ = bias_to_vring(runner)
    log = sparse_only(runner.run("noise_bias", held_deck(code, vctrl, bias, ring["points"][:1], with_bias=True)), "noise_bias")
    pbias, nbias = printed(log, "v(pbias)"), printed(log, "v(nbias)")
    fb, vb = read_spectrum(runner.dir / "bias_nbias.txt")
    icode = int(round(params.get("icode", p.icp / 1e-6)))
    if not 0 < icode < 64:
        raise Failed(f"pump code {icode} out of 1..63")
    codes = "\n".join(f"vi{k} i{k} 0 {{{(icode >> k) & 1}*vdd}}" for k in range(6))
    sparse_only(runner.run("noise_pump", PUMP.format(pbias=pbias, nbias=nbias, codes=codes, vctrl=vctrl, grid=NOISE_GRID)), "noise_pump")
    fp, ip = read_spectrum(runner.dir / "pump_noise.txt")

    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 601)
    def on_grid(fs, s):  # log-log interpolation of a .noise spectrum onto f
        return np.exp(np.interp(np.log(f), np.log(fs), np.log(np.maximum(s, 1e-300))))
    w = 2 * math.pi * f
    ring_free = on_grid(ring["f"], ring["s_dphi"]) / (2 * w ** 2)
    reset = float(params.get("pfd_reset_s", PFD_RESET_S))
    duty = reset * p.fref
    ref_band = 2 * np.abs(loop_model.sampled_reference_to_output(p, f)) ** 2  # S_phi out per unit L at the reference
    sources = {
        "ring": ring_free * np.abs(loop_model.sampled_ring_to_output(p, f)) ** 2,
        "resistor": 2 * K_BOLTZMANN * (temp + 273.15) * p.r * np.abs(loop_model.sampled_resistor_to_output(p, f)) ** 2,
        "pump": 0.5 * on_grid(fp, ip ** 2) * duty * np.abs(loop_model.sampled_pump_to_output(p, f)) ** 2,
        "reference": 0.5 * ref_band * 10 ** (REF_FLOOR_DBC / 10),
        "pfd": 0.5 * ref_band * 10 ** (PFD_FLOOR_DBC / 10),
        "divider": 0.5 * ref_band * 10 ** (DIV_FLOOR_DBC / 10),
        "rpb": on_grid(ring["f"], ring["s_rpb_phi"]) / (2 * w ** 2) * np.abs(loop_model.sampled_ring_to_output(p, f)) ** 2,
        "bias": 0.5 * (ring["dw_di"] / (2 * math.pi)) ** 2 * on_grid(fb, vb ** 2) * on_grid(fz, yz ** 2)
        * np.abs(loop_model.sampled_fm_to_output(p, f)) ** 2,
    }
    total = sum(sources.values())
    jit = {name: jitter_s(f, l) for name, l in sources.items()}
    # the ring's flicker: its S_dphi above the 1/f^2 floor, through the same loop
    excess = np.maximum(ring["s_dphi"] - ring["floor"], 0.0)
    flicker = on_grid(ring["f"], excess) / (2 * w ** 2) * np.abs(loop_model.sampled_ring_to_output(p, f)) ** 2
    jit_flicker = jitter_s(f, flicker)
    inband = math.sqrt(sum(jit[k] ** 2 for k in ("reference", "pfd", "pump", "divider")))
    sigma = jitter_s(f, total)

    white_l = ring["floor"] / (2 * (2 * math.pi * 1e6) ** 2)   # the ring's 1/f^2 part at 1 MHz
    fom_ring = -db(white_l) + 20 * math.log10(F0 / 1e6) - db(ring["p_ring"] / 1e-3)
    pll_power = float(params.get("pll_power_w", ring["p_ring"]))
    fom_pll = db(sigma ** 2 * pll_power / 1e-3)
    g = ring["g"] * ring["q_max"]
    out = {"jitter_ps": sigma * 1e12, "jitter_ring_ps": jit["ring"] * 1e12, "jitter_flicker_ps": jit_flicker * 1e12, "jitter_inband_ps": inband * 1e12,
           "jitter_ref_ps": jit["reference"] * 1e12, "jitter_pfd_ps": jit["pfd"] * 1e12, "jitter_div_ps": jit["divider"] * 1e12,
           "jitter_pump_ps": jit["pump"] * 1e12, "jitter_r_ps": jit["resistor"] * 1e12, "jitter_bias_ps": jit["bias"] * 1e12,
           "jitter_rpb_ps": jit["rpb"] * 1e12, "rpb_mohm": ring["rpb"] / 1e6,
           "fom_ring_dbc": fom_ring, "fom_pll_db": fom_pll, "corner_1f3_mhz": ring["corner"] / 1e6,
           "l_ring_free_1mhz_dbc": float(db(on_grid(ring["f"], ring["s_dphi"])[np.argmin(np.abs(f - 1e6))] / (2 * (2 * math.pi * 1e6) ** 2))),
           "isf_rms": float(np.sqrt(np.mean(g ** 2))), "isf_dc": float(np.mean(g)), "isf_fit_fs": ring["resid_s"] * 1e15,
           "q_max_fc": ring["q_max"] * 1e15, "p_ring_mw": ring["p_ring"] * 1e3, "dw_di_grad_per_s_ua": ring["dw_di"] * 1e-6 / 1e9,
           "pfd_reset_ps": reset * 1e12, "icode": icode, "band": code, "vctrl_v": vctrl, "f_isf_ghz": 1e-9 / ring["period"]}
    notes = {
        "jitter_ps": "ESTIMATE: total, 100 kHz..100 MHz at 5 GHz, every source below (rss)",
        "jitter_ring_ps": "the ring (ISF, .noise at 8 held points of the cycle), high-passed by the loop",
        "jitter_flicker_ps": "of the ring's line, its flicker: S_dphi above its 1/f^2 floor (BSIM-CMG's default coefficients)",
        "jitter_inband_ps": "reference, PFD, pump and divider (rss)",
        "jitter_ref_ps": f"reference floor {REF_FLOOR_DBC:g} dBc/Hz at 250 MHz (assumed)",
        "jitter_pfd_ps": f"PFD floor {PFD_FLOOR_DBC:g} dBc/Hz at 250 MHz (assumed, not simulated)",
        "jitter_div_ps": f"divider floor {DIV_FLOOR_DBC:g} dBc/Hz at 250 MHz (assumed, not simulated)",
        "jitter_pump_ps": f"pump (.noise, both halves on) times {reset * 1e12:g} ps a reference period",
        "jitter_r_ps": "filter resistor, 4kTR through the loop (2kTR (Kv/dw)^2 free-running)",
        "jitter_bias_ps": "bias cell's noise at nbias through the gate's copies on vreg and Rpb-Cpb into the fixed leg (DR-8)",
        "jitter_rpb_ps": "the bias filter's own resistor Rpb, 4kTR through Cpb into the fixed leg",
        "fom_ring_dbc": "the ring's figure of merit, its 1/f^2 part, ring power only",
        "fom_pll_db": "10 log(sigma_t^2 P/1 mW), " + ("the PLL's power" if "pll_power_w" in params else "ring power only (the PLL's was not given)"),
        "corner_1f3_mhz": "the ring's 1/f^3 corner (DR-12: <= 2 MHz), on BSIM-CMG's default flicker coefficients",
        "l_ring_free_1mhz_dbc": "the free-running ring at 1 MHz offset",
        "isf_rms": "Gamma on outp, rms over the cycle (q_max = C_node V_swing)",
        "isf_dc": "Gamma on outp, mean over the cycle",
        "isf_fit_fs": "rms residual of the ISF's crossing fit",
        "q_max_fc": "C_node V_swing on outp",
        "p_ring_mw": "the ring's supply power at 5 GHz (buffer apart)",
        "dw_di_grad_per_s_ua": "the ring's current gain into vring, 2 pi Kv / (dI_fine/dvctrl), Grad/s per uA",
        "f_isf_ghz": "the ring's settled frequency in the ISF run (its free start, up to the first kick)",
    }
    for name, value in out.items():
        if name in notes:
            emit(name, value, notes[name])
    write_csv(runner.dir / "phase_noise_by_source.csv", f, sources, total, ring_free)
    order = np.argsort(ring["x"])
    np.savetxt(runner.dir / "isf_outp.csv", np.column_stack([ring["x"][order], g[order]]), delimiter=",",
               header="x_rad,gamma (outp, q_max = C_node V_swing)", fmt="%.6g")
    out.update({"f": f, "sources": sources, "total": total, "ring_free": ring_free, "isf_x": ring["x"], "isf_gamma": g})
    return out


budget = jitter_budget


def write_csv(path, f, sources, total, ring_free):
    names = list(sources)
    with open(path, "w") as stream:
        stream.write("f_hz," + ",".join(f"{n}_dbc" for n in names) + ",total_dbc,ring_free_dbc\n")
        for k in range(len(f)):
            row = [sources[n][k] for n in names] + [total[k], ring_free[k]]
            stream.write(f"{f[k]:.6e}," + ",".join(f"{db(v):.3f}" for v in row) + "\n")
