"""The ring at cold start (DR-15): how far it is from its final frequency when the band search opens.

From reset the logic holds `hold` high, raises `bias_en`, waits 64 reference cycles and lets the first
code settle for 8 more: the first search window opens 288 ns after `bias_en`. While `hold` is high the
ring's bias filter (Rpb, Cpb) is bypassed and the pump's amplifier A3 drives vctrl, from 0 V, to its
hold level. The regulator starts from `bias_en` too. What decides the ring's frequency then is the
bias's nbias (the fixed leg's current, made again on vreg inside the vco), vref (vreg's level) and
vctrl.

1. A transient of the transistor bias, regulator, pump (hold high, cp_en low), loop filter and vco
   from `bias_en` rising, everything else at rest (vctrl and the filter's capacitor at 0 V), reads
   nbias, vref and vctrl at the window's opening, and the fixed leg's gate under vreg for the record.
   The ring's outputs are held by sources, so nothing in this run oscillates and its steps can be
   long; the bias nodes and vctrl see the ring only through its gates and the regulator's load.
2. An operating point of the same circuit with `bias_en` high gives their final values.
3. Two short ring runs (benches/ring.py, code 8: the search's first trial, hold high) at those two
   sets of values give the frequencies; their relative difference is `ring_start_err_pct`.
"""

import numpy as np

from spice import FREF, Failed, emit
from ring import Bias, ring_pairs

CODE = 8                        # the search's first trial: MSB first
T_EN = 2e-9                     # bias_en rises here
T_WINDOW = (64 + 8) / FREF      # 288 ns after bias_en: the first search window opens
ICP_CODE = 22                   # the pump's code during hold: it is off, the code only sets idle bias

CIRCUIT = """
vsup vdd 0 {{vdd}}
ven en 0 {en}
vhold hold 0 {{vdd}}
xbias en hold pbias nbias vref vdd 0 bias
xreg en vref vreg vdd 0 vreg
* pump off (cp_en low), hold high: A3 parks vctrl
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{code}
vcpen cpen 0 0
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 cpen hold vctrl pbias nbias vdd 0 cp
xlpf vctrl 0 lpf
Cwv vctrl 0 {{2f*wlscale*cscale}}
{bands}
xvco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd 0 vco
* the ring held still: its two outputs on sources at mid-level
vop outp 0 {{0.25*vdd}}
von outn 0 {{0.25*vdd}}
.options rshunt=1e9
"""

# the window's and the final levels: nbias, vref, the fixed leg's gate under vreg, vctrl
LEVELS = (("nb", "v(nbias)"), ("vr", "v(vref)"), ("gate", "v(vreg)-v(xvco.pbf)"), ("vc", "v(vctrl)"))

TRAN = """
* cold start: the loop filter's capacitors discharged
.ic v(vctrl)=0 v(xlpf.vz)=0
.options method=gear chgtol=1e-18
.control
tran 10p {stop:.4e} 0 STEP
""" + "\n".join(f"let {name}_t = {vector}\nmeas tran {name}_w find {name}_t at={{tw:.4e}}\n"
               f"meas tran {name}_e find {name}_t at={{stop:.4e}}" for name, vector in LEVELS) + """
print """ + " ".join(f"{name}_w {name}_e" for name, _ in LEVELS) + """
wrdata start_tran.txt v(xvco.pbf) v(vctrl) v(nbias) v(vreg)
.endc
"""

OP = """
.op
.control
run
""" + "\n".join(f"let {name}_f = {vector}" for name, vector in LEVELS) + """
print """ + " ".join(f"{name}_f" for name, _ in LEVELS) + """
.endc
"""


def circuit(en):
    code = "\n".join(f"vi{k} i{k} 0 {{{(ICP_CODE >> k) & 1}*vdd}}" for k in range(6))
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{(CODE >> bit) & 1}*vdd}}" for bit in range(4))
    return CIRCUIT.format(en=en, code=code, bands=bands)


def start_levels(runner, steps=("200p", "50p")):
    """The LEVELS at the first window's opening and at the run's end, and at the operating point."""
    stop = T_EN + T_WINDOW + 10e-9
    en = f"pwl(0 0 {T_EN:.3e} 0 {T_EN + 25e-12:.4e} {{vdd}})"
    body = circuit(en) + TRAN.format(stop=stop, tw=T_EN + T_WINDOW)
    for k, step in enumerate(steps):  # a run that aborts is made again with a smaller largest step
        try:
            log = runner.run(f"start_tran_{step}", body.replace("STEP", step))
            break
        except Failed:
            if k == len(steps) - 1:
                raise
    tran = runner.values(log, [f"{name}_{at}" for name, _ in LEVELS for at in "we"])
    final = runner.values(runner.run("start_op", circuit("{vdd}") + OP), [f"{name}_f" for name, _ in LEVELS])
    return tran, final


def startup_bench(runner):
    """ring_start_err_pct: the ring's frequency error at the first search window, against its final one."""
    tran, final = start_levels(runner)
    emit("nbias_window_mv", 1e3 * tran["nb_w"], "the bias's nbias at the first window (288 ns after bias_en)")
    emit("nbias_final_mv", 1e3 * final["nb_f"], "its final level (operating point)")
    emit("vref_window_mv", 1e3 * tran["vr_w"], "vref at the first window")
    emit("gate_window_mv", 1e3 * tran["gate_w"], "the fixed leg's gate under vreg at the first window")
    emit("gate_final_mv", 1e3 * final["gate_f"], "its final level")
    emit("vctrl_window_mv", 1e3 * tran["vc_w"], "vctrl at the first window, hold high")
    emit("vctrl_final_mv", 1e3 * final["vc_f"], "hold's final level (operating point)")
    f_w = ring_pairs(runner, [(CODE, tran["vc_w"])], "start_ring_window", guess=2.5e9, hold=1,
                     bias=Bias(tran["nb_w"], tran["vr_w"]))[0]
    f_f = ring_pairs(runner, [(CODE, final["vc_f"])], "start_ring_final", guess=2.5e9, hold=1,
                     bias=Bias(final["nb_f"], final["vr_f"]))[0]
    emit("f_window_ghz", f_w / 1e9, f"ring at code {CODE}, first window")
    emit("f_final_ghz", f_f / 1e9, f"ring at code {CODE}, final")
    emit("ring_start_err_pct", start_error_pct(f_w, f_f), "|f(window) / f(final) - 1|")


def start_error_pct(f_window, f_final):
    """|f_window / f_final - 1| in %; Failed on a frequency that is not a positive number."""
    f_window, f_final = float(f_window), float(f_final)
    if not (np.isfinite(f_window) and np.isfinite(f_final) and f_window > 0 and f_final > 0):
        raise Failed(f"no ring frequency to compare ({f_window}, {f_final})")
    return 100.0 * abs(f_window / f_final - 1.0)
