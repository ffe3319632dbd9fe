"""The ring at cold start (DR-15): how far it is from its final frequency when the band search opens.

From reset the logic holds `hold` high, raises `bias_en`, waits 64 reference cycles and lets the first
code settle for 8 more: the first search window opens 288 ns after `bias_en`. While `hold` is high the
ring's bias filter (Rpb, Cpb) is bypassed and the pump's amplifier A3 drives vctrl, from 0 V, to its
hold level. Two figures decide the ring's frequency then: the fixed leg's gate `pbf` and vctrl.

1. A transient of the transistor bias, pump (hold high, cp_en low), loop filter and vco from
   `bias_en` rising, everything else at rest (vctrl and the filter's capacitor at 0 V, pbias at vdd),
   reads pbf and vctrl at the window's opening. The ring's outputs are held by sources, so nothing in
   this run oscillates and its steps can be long; pbf and vctrl see the ring only through its gates.
2. An operating point of the same circuit with `bias_en` high gives their final values.
3. Two short ring runs (benches/ring.py, code 8: the search's first trial) at those two pairs of values
   give the frequencies; their relative difference is `ring_start_err_pct`.
"""

import numpy as np

from spice import FREF, Failed, emit
from ring import ring_pairs

CODE = 8                        # the search's first trial: MSB first
T_EN = 2e-9                     # bias_en rises here
T_WINDOW = (64 + 8) / FREF      # 288 ns after bias_en: the first search window opens
ICP_CODE = 22                   # the pump's code during hold: it is off, the code only sets idle bias

CIRCUIT = """
vsup vdd 0 {{vdd}}
ven en 0 {en}
vhold hold 0 {{vdd}}
xbias en hold pbias nbias vref vdd 0 bias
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
xvco vctrl b0 b1 b2 b3 hold pbias outp outn vdd 0 vco
* the ring held still: its two outputs on sources at mid-level
vop outp 0 {{0.25*vdd}}
von outn 0 {{0.25*vdd}}
.options rshunt=1e9
"""

TRAN = """
* cold start: the loop filter's capacitors discharged
.ic v(vctrl)=0 v(xlpf.vz)=0
.options method=gear chgtol=1e-18
.control
tran 10p {stop:.4e} 0 STEP
meas tran pbf_w find v(xvco.pbf) at={tw:.4e}
meas tran vc_w find v(vctrl) at={tw:.4e}
meas tran pbf_e find v(xvco.pbf) at={stop:.4e}
meas tran vc_e find v(vctrl) at={stop:.4e}
print pbf_w vc_w pbf_e vc_e
wrdata start_tran.txt v(xvco.pbf) v(vctrl) v(pbias)
.endc
"""

OP = """
.op
.control
run
let pbf_f = v(xvco.pbf)
let vc_f = v(vctrl)
print pbf_f vc_f
.endc
"""


def circuit(en):
    code = "\n".join(f"vi{k} i{k} 0 {{{(ICP_CODE >> k) & 1}*vdd}}" for k in range(6))
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{(CODE >> bit) & 1}*vdd}}" for bit in range(4))
    return CIRCUIT.format(en=en, code=code, bands=bands)


def start_levels(runner, steps=("200p", "50p")):
    """(pbf, vctrl) at the first window's opening, at the run's end, and at the operating point."""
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
    tran = runner.values(log, ["pbf_w", "vc_w", "pbf_e", "vc_e"])
    final = runner.values(runner.run("start_op", circuit("{vdd}") + OP), ["pbf_f", "vc_f"])
    return tran, final


def startup_bench(runner):
    """ring_start_err_pct: the ring's frequency error at the first search window, against its final one."""
    tran, final = start_levels(runner)
    emit("pbf_window_mv", 1e3 * tran["pbf_w"], "fixed leg's gate at the first window (288 ns after bias_en)")
    emit("pbf_final_mv", 1e3 * final["pbf_f"], "its final level (operating point)")
    emit("vctrl_window_mv", 1e3 * tran["vc_w"], "vctrl at the first window, hold high")
    emit("vctrl_final_mv", 1e3 * final["vc_f"], "hold's final level (operating point)")
    f_w = ring_pairs(runner, [(CODE, tran["vc_w"])], "start_ring_window", guess=2.5e9, vpb=tran["pbf_w"])[0]
    f_f = ring_pairs(runner, [(CODE, final["vc_f"])], "start_ring_final", guess=2.5e9, vpb=final["pbf_f"])[0]
    emit("f_window_ghz", f_w / 1e9, f"ring at code {CODE}, first window")
    emit("f_final_ghz", f_f / 1e9, f"ring at code {CODE}, final")
    emit("ring_start_err_pct", start_error_pct(f_w, f_f), "|f(window) / f(final) - 1|")


def start_error_pct(f_window, f_final):
    """|f_window / f_final - 1| in %; Failed on a frequency that is not a positive number."""
    f_window, f_final = float(f_window), float(f_final)
    if not (np.isfinite(f_window) and np.isfinite(f_final) and f_window > 0 and f_final > 0):
        raise Failed(f"no ring frequency to compare ({f_window}, {f_final})")
    return 100.0 * abs(f_window / f_final - 1.0)
