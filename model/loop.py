"""ocaclk7's linear phase-domain loop, written as its equations.

    reference phase --(+)-- Icp/2pi --- Z(s) --- 2 pi Kv / s ---+--- output phase
                     -|                                          |
                      +---- exp(-s Tref/2) <--- 1/N <------------+

The pump gives a mean current Icp/2pi per radian of phase error; the filter is R in series with C1,
with C2 across both, Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2); the
ring turns volts into output phase, 2 pi Kv / s (Kv in Hz/V); the divider divides by N; the phase
detector samples once a reference period, which the continuous loop carries as half a period of
delay. The open-loop gain is

    G(s) = (Icp/2pi) Z(s) (2 pi Kv / s) (1/N) exp(-s Tref/2),

and above the zero its crossover is Icp R Kv / (2 pi N) = Icp R (Kv/f) fref / (2 pi) at f = N fref:
for a given Kv/f it has no N in it (DR-18). The bandwidth and phase margin are read from G.

The step response (step_errors) and the noise transfers (sampled_*) are the sampled loop itself:
the pump's charge Icp e_k at each reference edge, the filter and ring between edges solved exactly
(x' = A x, x = (v1, v2, d)). Seen at the edges the loop gain is

    G*(z) = -out (z I - Phi)^-1 Phi kick,   Phi = exp(A Tref),   z = exp(s Tref),

and the train of charges, as its mean current, reaches the divided edge through

    Gc(s) = -fref out (s I - A)^-1 kick,

which is G(s) without its delay. A source that moves the ring's phase by phi_n(s) leaves the edges
with an error phi_n / (1 + G*), which the charges take back through Gc, so the output carries

    ring:       1 - Gc / (1 + G*)          reference:  N Gc / (1 + G*)

(the transistor core under a supply tone follows these, not G's half-period delay, which puts too
much peaking near 20 MHz). These are the transfers' baseband parts: what a source holds within the
band of a multiple of fref folds back through Gc / (1 + G*) and is left out.

The ring's legs draw their current from vreg. A volt of vctrl takes gi more from the rail (vreg
held), which moves vreg by -gi Z(s), Z being the regulator's output impedance with the legs as its
load, and the ring's frequency by -push gi Z(s), push its Hz per volt of vreg (vctrl held). The ring
then turns vctrl into frequency with

    Kv(s) = Kv - gi push Z(s),

the continuous loop's ring gain (ring_gain). The sampled loop, whose state has no place for Z(s),
takes |Kv(s)| at the continuous loop's crossover as its constant Kv (sampled_kv).

A loop is a Loop(icp, r, c1, c2, kv, n, fref, rail), rail a Rail or None (the ring on a stiff
supply); every function raises Failed on a value that is not a finite positive number.
"""

import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

from spice import FREF, Failed  # noqa: E402

F_LOW, F_HIGH = 1e3, 1e10  # the search range (Hz) for crossover and bandwidth


@dataclasses.dataclass(frozen=True)
class Rail:
    freq: tuple     # Hz, rising: where z is known
    z: tuple        # Ohm, complex: vreg's output impedance with the legs as its load
    gi: float       # A/V: the legs' current from vreg per volt of vctrl, vreg held
    push: float     # Hz/V: the ring's frequency per volt of vreg, vctrl held

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float)
        z = np.asarray(self.z, dtype=complex)
        if freq.ndim != 1 or freq.shape != z.shape or len(freq) < 2 or not np.all(np.isfinite(freq)) \
                or not np.all(np.isfinite(z)) or freq[0] <= 0 or not np.all(np.diff(freq) > 0):
            raise Failed("rail: an impedance at two or more rising, positive frequencies, every value finite")
        for name in ("gi", "push"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value) or value < 0:
                raise Failed(f"rail parameter {name} = {value!r} is not a finite number of at least 0")
        object.__setattr__(self, "freq", tuple(freq))
        object.__setattr__(self, "z", tuple(z))

    def impedance(self, f):
        """Z at f (Ohm, complex): its real and imaginary parts linear in log f between the points
        given, and the end values beyond them."""
        f = np.asarray(f, dtype=float)
        freq = np.asarray(self.freq)
        z = np.asarray(self.z)
        x = np.log(np.clip(f, freq[0], freq[-1]))
        return np.interp(x, np.log(freq), z.real) + 1j * np.interp(x, np.log(freq), z.imag)


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float      # pump current, A
    r: float        # filter resistor, Ohm
    c1: float       # integrating capacitor, F
    c2: float       # ripple capacitor, F
    kv: float       # ring gain at the lock point, Hz/V
    n: float        # division ratio
    fref: float = FREF
    rail: Rail = None

    def __post_init__(self):
        if self.rail is not None and not isinstance(self.rail, Rail):
            raise Failed(f"loop rail {self.rail!r} is not a Rail")
        for field in dataclasses.fields(self):
            if field.name == "rail":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value) or value <= 0:
                raise Failed(f"loop parameter {field.name} = {value!r} is not a finite positive number")


def ring_gain(p, f):
    """Kv(j 2 pi f) (Hz/V, complex): Kv less what the fine leg's current through vreg's impedance takes."""
    if p.rail is None:
        return np.full(np.shape(f), complex(p.kv))
    return p.kv - p.rail.gi * p.rail.push * p.rail.impedance(f)


def kv_loss(p, f):
    """1 - |Kv(j 2 pi f)| / Kv: the share of the ring's gain that the rail takes at f."""
    return 1.0 - np.abs(ring_gain(p, f)) / p.kv


def filter_impedance(p, f):
    """Z(j 2 pi f) of R + C1 in series, C2 across (Ohm)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * cs))


def open_loop(p, f):
    """G(j 2 pi f): pump, filter, ring, divider and the sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (p.icp / (2 * np.pi)) * filter_impedance(p, f) * (2 * np.pi * ring_gain(p, f) / s) / p.n * np.exp(-s / (2 * p.fref))


def open_loop_phase_deg(p, f):
    """arg G in degrees, unwrapped as its equation: two integrators, the zero, the ripple pole, the delay,
    and the rail's turn of the ring gain."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return np.degrees(-np.pi + np.arctan(w * p.r * p.c1) - np.arctan(w * p.r * cs) - w / (2 * p.fref)
                      + np.angle(ring_gain(p, f)))


def closed_loop(p, f):
    """G / (1 + G): output phase over N times the reference phase (1 at low frequency)."""
    g = open_loop(p, f)
    return g / (1 + g)


# ---- The continuous loop's transfers to the output phase (rad of the output) -----------------------

def reference_to_output(p, f):
    """Reference, PFD and divider phase (rad at the reference) to output phase: N G / (1 + G), low-pass."""
    return p.n * closed_loop(p, f)


def pump_to_output(p, f):
    """Pump current noise (A, at vctrl) to output phase (rad): (2 pi N / Icp) G / (1 + G)."""
    return (2 * np.pi * p.n / p.icp) * closed_loop(p, f)


def ring_to_output(p, f):
    """The ring's own phase (rad) to output phase: 1 / (1 + G), high-pass."""
    return 1 / (1 + open_loop(p, f))


def fm_to_output(p, f):
    """A frequency modulation of the ring (Hz, e.g. the bias into the fixed leg as s df/f) to output
    phase (rad): 2 pi / (j 2 pi f) through the loop, (2 pi / s) / (1 + G)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (2 * np.pi / s) * ring_to_output(p, f)


def tune_to_output(p, f):
    """A voltage at the tuning port vctrl (V) to output phase (rad): Kv (2 pi / s) / (1 + G)."""
    return ring_gain(p, f) * fm_to_output(p, f)


def resistor_to_output(p, f):
    """The filter resistor's noise voltage (V, in series with R) to output phase (rad): it reaches vctrl
    through C2 against C1, C1 / (C1 + C2) / (1 + s R Cs), then the tuning port. Above the crossover
    this is 2kTR (Kv/f_offset)^2 of the specification's relation."""
    return resistor_share(p, f) * tune_to_output(p, f)


def resistor_share(p, f):
    """vctrl over the resistor's series voltage: C1 / (C1 + C2) / (1 + s R Cs)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return p.c1 / (p.c1 + p.c2) / (1 + s * p.r * cs)


# ---- Figures -------------------------------------------------------------------------------------

def crossover(p):
    """The unity-gain frequency of G (Hz). |G| falls monotonically for this loop."""
    h = lambda lf: math.log(abs(open_loop(p, 10 ** lf)))  # noqa: E731
    if h(math.log10(F_LOW)) <= 0 or h(math.log10(F_HIGH)) >= 0:
        raise Failed("the loop gain does not cross unity between 1 kHz and 10 GHz")
    return 10 ** brentq(h, math.log10(F_LOW), math.log10(F_HIGH), xtol=1e-9)


def phase_margin(p):
    """(phase margin in degrees, crossover in Hz): 180 + arg G at |G| = 1."""
    fc = crossover(p)
    return 180.0 + float(open_loop_phase_deg(p, fc)), fc


def bandwidth(p):
    """The closed loop's -3 dB bandwidth (Hz): the highest frequency at which |G/(1+G)| falls through
    1/sqrt(2), past any peaking."""
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 2001)
    level = np.abs(closed_loop(p, grid)) - 1 / math.sqrt(2)
    above = np.nonzero(level > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise Failed("the closed loop has no -3 dB point between 1 kHz and 10 GHz")
    k = above[-1]
    h = lambda lf: abs(closed_loop(p, 10 ** lf)) - 1 / math.sqrt(2)  # noqa: E731
    return 10 ** brentq(h, math.log10(grid[k]), math.log10(grid[k + 1]), xtol=1e-10)


def figures(p):
    """{bw_hz, pm_deg, fc_hz} of one loop."""
    pm, fc = phase_margin(p)
    return {"bw_hz": bandwidth(p), "pm_deg": pm, "fc_hz": fc}


# ---- The sampled loop ---------------------------------------------------------------------------

def sampled_kv(p):
    """The sampled loop's constant Kv: Kv, or with a rail |Kv(j 2 pi fc)| at the continuous loop's crossover."""
    if p.rail is None:
        return p.kv
    return float(np.abs(ring_gain(p, crossover(p))))


def state_matrices(p):
    """(A, kick, out) of the loop between reference edges, x = (v1, v2, d): v1 on C1, v2 = vctrl on C2
    (deviations from the lock point, V), d the divided edge's time shift (s, later is positive).
    Between edges: C1 v1' = (v2 - v1)/R, C2 v2' = (v1 - v2)/R, d' = -Kv v2 / (N fref) (the ring runs
    Kv v2 faster, so its N-th edge comes earlier). At an edge the pump's charge Icp e lands on C2
    (e = fb minus ref, s; a late fb gives up current), x += kick e; d = out x."""
    a = np.array([[-1 / (p.r * p.c1), 1 / (p.r * p.c1), 0.0],
                  [1 / (p.r * p.c2), -1 / (p.r * p.c2), 0.0],
                  [0.0, -sampled_kv(p) / (p.n * p.fref), 0.0]])
    return a, np.array([0.0, p.icp / p.c2, 0.0]), np.array([0.0, 0.0, 1.0])


def sampled_matrices(p):
    """(Phi, kick): the state over one reference period, exp(A Tref), and the kick of one edge."""
    a, kick, _ = state_matrices(p)
    return expm(a / p.fref), kick


def step_errors(p, step_s, n_edges):
    """fb minus ref (s) at each of n_edges reference edges, the first being the first edge that the
    step delays: the loop is in lock (no error) before it, and every reference edge from then on comes
    step_s later. A delayed reference gives e_0 = -step_s (fb early), the pump pulls vctrl down and
    the error goes back to zero. The pump's pulse is taken as an impulse of charge at the edge (its
    width, the error itself, is short against R Cs and Tref)."""
    if not (isinstance(n_edges, int) and n_edges > 0) or not math.isfinite(step_s):
        raise Failed(f"step_errors needs a finite step and a positive whole number of edges, not {step_s!r}, {n_edges!r}")
    period, kick = sampled_matrices(p)
    x = np.zeros(3)
    errors = []
    for _ in range(n_edges):
        e = x[2] - step_s
        errors.append(e)
        x = period @ (x + kick * e)
    return np.array(errors)


def step_agreement_pct(p, step_s, measured_errors):
    """The largest difference between measured errors (fb minus ref, s, at the reference edges from the
    first delayed one, less the error in lock before the step) and this model's, as a share of the step."""
    measured = np.asarray(measured_errors, dtype=float)
    if measured.ndim != 1 or len(measured) == 0 or not np.all(np.isfinite(measured)):
        raise Failed("no measured step errors to compare with")
    model = step_errors(p, step_s, len(measured))
    return float(100.0 * np.max(np.abs(measured - model)) / abs(step_s))


# transfers to the output phase, for the noise budget

def offsets(f, fref):
    """f as a flat array; Failed unless every offset is finite and between 0 and fref/2, where the
    sampled transfers are read."""
    flat = np.asarray(f, dtype=float).reshape(-1) if np.ndim(f) <= 1 else None
    if flat is None or len(flat) == 0 or not np.all(np.isfinite(flat)) or np.any(flat <= 0) or np.any(flat >= fref / 2):
        raise Failed(f"the sampled loop's transfers need offsets between 0 and fref/2 = {fref / 2e6:g} MHz, not {f!r}")
    return flat


def resolvent(m, kick, out, x):
    """out (x I - m)^-1 kick at every x."""
    eye = np.eye(len(kick))
    columns = np.linalg.solve(x[:, None, None] * eye - m, np.broadcast_to(kick[:, None], (len(x), len(kick), 1)))
    return columns[:, :, 0] @ out


def sampled_open_loop(p, f):
    """G*(z) at z = exp(j 2 pi f / fref): the loop seen at the reference edges."""
    period, kick = sampled_matrices(p)
    _, _, out = state_matrices(p)
    return -resolvent(period, period @ kick, out, np.exp(2j * np.pi * offsets(f, p.fref) / p.fref)).reshape(np.shape(f))


def pump_train(p, f):
    """Gc(j 2 pi f): the pump's charges, one an edge, as their mean current into the filter and ring."""
    a, kick, out = state_matrices(p)
    return -p.fref * resolvent(a, kick, out, 2j * np.pi * offsets(f, p.fref)).reshape(np.shape(f))


def sampled_ring_to_output(p, f):
    """The ring's own phase (rad) to output phase: 1 - Gc / (1 + G*), high-pass."""
    return 1 - pump_train(p, f) / (1 + sampled_open_loop(p, f))


def sampled_fm_to_output(p, f):
    """A frequency modulation of the ring (Hz) to output phase (rad): (2 pi / s) (1 - Gc / (1 + G*))."""
    s = 2j * np.pi * offsets(f, p.fref).reshape(np.shape(f))
    return (2 * np.pi / s) * sampled_ring_to_output(p, f)


def sampled_tune_to_output(p, f):
    """A voltage at vctrl (V) to output phase (rad): Kv (2 pi / s) (1 - Gc / (1 + G*))."""
    return sampled_kv(p) * sampled_fm_to_output(p, f)


def sampled_resistor_to_output(p, f):
    """The filter resistor's noise voltage (V) to output phase (rad), through C2 against C1 to vctrl."""
    return resistor_share(p, f) * sampled_tune_to_output(p, f)


def sampled_reference_to_output(p, f):
    """Reference, PFD and divider phase (rad at the reference) to output phase: N Gc / (1 + G*)."""
    return p.n * pump_train(p, f) / (1 + sampled_open_loop(p, f))


def sampled_pump_to_output(p, f):
    """The pump's noise current (A, at vctrl, while both halves are on at an edge) to output phase
    (rad): (2 pi N / Icp) Gc / (1 + G*), as the reference's phase error would."""
    return (2 * np.pi / p.icp) * sampled_reference_to_output(p, f)


if __name__ == "__main__":
    # The architecture's loop at N = 20, tt: Kv 4 GHz/V, Icp 22 uA, R 8 kOhm, C1 22 pF, C2 0.44 pF.
    loop = Loop(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)
    got = figures(loop)
    print(f"crossover {got['fc_hz'] / 1e6:.2f} MHz, -3 dB {got['bw_hz'] / 1e6:.2f} MHz, phase margin {got['pm_deg']:.1f} deg")
    print("step 100 ps, fb minus ref (ps):", np.round(step_errors(loop, 100e-12, 12) * 1e12, 1))
