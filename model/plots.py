"""ocaclk7's plots for the doc, made from the runs that `make plots` keeps under build/runs/.

    python3 model/plots.py build/runs doc

doc/tuning_tt.png: the ring's 16 bands over the fine window at tt (from the vco bench's table,
four points a band and the cubic through them). doc/lock_tt.png: the settling run at tt (run A of
the loop bench): vctrl and the phase error at the PFD inputs against time, after the 100 ps step.
Each plot names the run that made it.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def tuning(runs, doc):
    table = np.loadtxt(runs / "vco-tt" / "vco_table.csv", delimiter=",", skiprows=1)
    points = np.linspace(*measure.WINDOW, 4)
    v = np.linspace(*measure.WINDOW, 60)
    fig, axis = plt.subplots(figsize=(6, 4.2), dpi=110)
    for row in table:
        fit = measure.cubic_through(points, row[1:])
        axis.plot(v, measure.cubic(fit, v) / 1e9, color=plt.cm.viridis(row[0] / 15), lw=1.2)
        axis.plot(points, row[1:] / 1e9, ".", color=plt.cm.viridis(row[0] / 15), ms=3)
    axis.axhspan(3.0, 5.0, color="0.9", zorder=0, label="3.0..5.0 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("ocaclk7 ring, 16 bands (code 0 top), tt", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    fig.text(0.01, 0.01, "run: the vco bench at tt (model/measure.py vco; transistor ring and buffer, the bias at its operating point)", fontsize=6)
    fig.tight_layout()
    fig.savefig(doc / "tuning_tt.png")


def lock(runs, doc):
    t, (ref, fb, vctrl, vz) = measure.wrdata(runs / "loop-tt" / "settle.txt", 4)
    t_ref, t_fb = measure.rises(t, ref, 0.35), measure.rises(t, fb, 0.35)
    errors = measure.phase_errors(t_ref, t_fb)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=110, sharex=True)
    top.plot(t * 1e9, vctrl * 1e3, lw=0.4, color="0.6", label="vctrl")
    top.plot(t * 1e9, vz * 1e3, lw=1.2, color="C0", label="C1 (integral path)")
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    bottom.plot(t_ref * 1e9, errors * 1e12, ".-", ms=2, lw=0.8, color="C3")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("ocaclk7 loop at N = 20, tt: 100 ps reference step (settling run)", fontsize=10)
    fig.text(0.01, 0.01, "run: the loop bench at tt (model/measure.py loop), run A (pfd, cp, lpf, bias on transistors; "
             "ring and divider behavioural, fitted)", fontsize=6)
    fig.tight_layout()
    fig.savefig(doc / "lock_tt.png")


if __name__ == "__main__":
    runs, doc = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    tuning(runs, doc)
    lock(runs, doc)
