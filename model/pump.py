"""The pump's DC figures that the model and loop benches call, and the `pump` bench.

hold_level: vctrl parked by `hold` (cp's amplifier A3), from an operating point of the transistor
bias and pump with vctrl loaded only by the loop filter; the band search counts at this level (DR-19).
icp: the pump's up and down currents into vctrl held at v, at a DAC code, from operating points with
up or dn held on (the mismatch rows take these per seed, DR-13, DR-16).
"""

import numpy as np

from spice import Failed

# The bias cell and the pump, as the core joins them (cells/ocaclk7_core.sp, ocaclk7_front).
FRONT = """
vsup vdd 0 {{vdd}}
vben ben 0 {{vdd}}
xbias ben pbias nbias vdd 0 bias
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
.op
.control
run
print v(vctrl) v(pbias)
.endc
"""
    log = runner.run(name, body, cells=cells)
    level = runner.values(log, ["v(vctrl)"])["v(vctrl)"]
    if not 0.05 < level < runner.vdd - 0.05:
        raise Failed(f"run {name}: hold level {level:.4f} V is not a parked level")
    return level


def icp(runner, code, v, cells=None, name=None):
    """(i_up, i_dn) in A: the pump's current into vctrl with up held on, and out of it with dn held on,
    vctrl held at v (a volt value or a sequence of them), DAC code `code`, en high, hold low.
    Operating points of bias + cp, one run."""
    points = np.atleast_1d(np.asarray(v, dtype=float))
    name = name or f"cp_icp_c{int(code)}"
    control = [".control"]
    for k, volts in enumerate(points):
        control += [f"alter vvc dc={volts:.6f}",
                    "alter vup dc={:.6f}".format(runner.vdd), "alter vupb dc=0",
                    "alter vdn dc=0", "alter vdnb dc={:.6f}".format(runner.vdd), "op",
                    "alter vup dc=0", "alter vupb dc={:.6f}".format(runner.vdd),
                    "alter vdn dc={:.6f}".format(runner.vdd), "alter vdnb dc=0", "op"]
    # each op is a plot of its own (op1, op2, ...): up held on in the odd ones, dn in the even ones
    for k in range(len(points)):
        control += [f"let iu{k} = op{2 * k + 1}.vvc#branch", f"let id{k} = -op{2 * k + 2}.vvc#branch",
                    f"print iu{k} id{k}"]
    control += [".endc"]
    # vvc holds vctrl; ngspice counts its current from + through it to -, so the pump's current into
    # vctrl is +vvc#branch and its current out of vctrl -vvc#branch
    body = front(code) + f"vvc vctrl 0 {points[0]:.6f}\n" + "\n".join(control)
    log = runner.run(name, body, cells=cells)
    found = runner.values(log, [f"{p}{k}" for k in range(len(points)) for p in ("iu", "id")])
    i_up = np.array([found[f"iu{k}"] for k in range(len(points))])
    i_dn = np.array([found[f"id{k}"] for k in range(len(points))])
    if np.ndim(v) == 0:
        return float(i_up[0]), float(i_dn[0])
    return i_up, i_dn
