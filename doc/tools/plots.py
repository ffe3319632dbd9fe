"""ocaclk7's plots for the doc, each naming the run that made it.

    python3 doc/tools/plots.py build/runs doc                                     (`make plots`: the runs by hand)
    python3 doc/tools/plots.py --signoff build/signoff/ocaclk7 --run "RUN" doc    (`make datasheet`: a sign-off run)
    python3 doc/tools/plots.py --half build/sim-half-tt/spec/half/tt --run "RUN" doc  (`make half-plot`: one half bench run)

From the runs that `make plots` keeps under build/runs/: doc/tuning_tt.png (the vco bench's table at
tt) and doc/lock_tt.png (run A of the loop bench at tt).

From a sign-off run's folder (spec/BENCH/CORNER/), the datasheet's plots:
- doc/tuning_{tt,ss,ff}.png: the ring's 16 bands over the fine window, from each corner's
  vco_table.csv (four points a band and the cubic through them that the vco bench takes for Kv/f);
- doc/lock_tt.png: run A of the loop bench at tt (settle.txt: vctrl and the integrating capacitor;
  settle_errors.csv: fb - ref at every reference edge), with model/loop.py's response to the same
  step beside run A's (step_compare.csv, which the bench writes for its step agreement);
- doc/phase_noise_{tt,ss,ff}.png: the noise budget's phase noise at 5 GHz, source by source, from
  each corner's phase_noise_by_source.csv (an estimate).
- doc/half_enable.png: run half_n20 of the half bench at tt (half_n20.txt), half_en raised and
  lowered with clk_out at 5 GHz. `--half FOLDER --run RUN doc` makes it alone from one bench's run
  folder (`make half-plot`).
A file that is missing stops the script with its name.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[2] / folder) for folder in ("model", "benches")]
from loopruns import phase_errors  # noqa: E402
from ring import cubic, cubic_through  # noqa: E402
from spice import WINDOW, Failed, rises, wrdata  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FOOT = dict(fontsize=6, wrap=True)


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Failed(f"no file {path}")
    return path


def tuning(table_csv, png, corner, run):
    table = np.loadtxt(need(table_csv), delimiter=",", skiprows=1)
    if table.ndim != 2 or table.shape[1] < 3:
        raise Failed(f"{table_csv} is not a band table (code, then f at each vctrl point)")
    points = np.linspace(*WINDOW, table.shape[1] - 1)
    v = np.linspace(*WINDOW, 60)
    fig, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    for row in table:
        colour = plt.cm.viridis(row[0] / 15)
        axis.plot(v, cubic(cubic_through(points, row[1:]), v) / 1e9, color=colour, lw=1.2)
        axis.plot(points, row[1:] / 1e9, ".", color=colour, ms=3)
    axis.axhspan(3.0, 5.0, color="0.9", zorder=0, label="3.0..5.0 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ocaclk7 ring, 16 bands (code 0 top), {corner}", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    fig.text(0.01, 0.01, f"run: {run}", **FOOT)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def lock(settle_txt, png, run, errors_csv=None, compare_csv=None):
    """Run A of the loop bench: vctrl and C1 against time; fb - ref at each reference edge, from the
    bench's own list of edges where it is given (else from the waveforms); model/loop.py beside it."""
    t, (ref, fb, vctrl, vz) = wrdata(need(settle_txt), 4)
    if errors_csv:
        edges = np.loadtxt(need(errors_csv), delimiter=",", comments="#", ndmin=2)
        t_ref, errors = edges[:, 0], edges[:, 1]
    else:
        t_ref = rises(t, ref, 0.35)
        errors = phase_errors(t_ref, rises(t, fb, 0.35))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100, sharex=True)
    top.plot(t * 1e9, vctrl * 1e3, lw=0.4, color="0.6", label="vctrl")
    top.plot(t * 1e9, vz * 1e3, lw=1.2, color="C0", label="C1 (integral path)")
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    bottom.plot(t_ref * 1e9, errors * 1e12, ".-", ms=2, lw=0.8, color="C3", label="run A, fb - ref")
    if compare_csv:
        compare = np.loadtxt(need(compare_csv), delimiter=",", comments="#", ndmin=2)
        before = np.interp(compare[:, 0], t_ref, errors) - compare[:, 1]   # run A's error before the step
        bottom.plot(compare[:, 0] * 1e9, (compare[:, 2] + before) * 1e12, "--", lw=1.0, color="k",
                    label="model/loop.py, same step, Kv, Icp, R, C")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title("ocaclk7 loop at N = 20, tt: 100 ps reference step (settling run, run A)", fontsize=10)
    fig.text(0.01, 0.01, f"run: {run}; the loop bench's run A (pfd, cp, lpf, bias on transistors; ring, buffer and "
             "divider behavioural, fitted at the corner)", **FOOT)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def half_enable(wave_txt, png, run):
    """Run half_n20 of the half bench: half_en, clk_out and clk_half at their trees against time."""
    t, (clk_out, clk_half, _, enable, _) = wrdata(need(wave_txt), 5)
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for offset, (name, v, colour) in zip((2.0, 1.0, 0.0), (("half_en", enable, "C2"), ("clk_out", clk_out, "C0"),
                                                            ("clk_half", clk_half, "C3"))):
        axis.plot(t * 1e9, v + offset, lw=1.0, color=colour)
        axis.text(t[0] * 1e9, offset + 0.78, name, fontsize=8, color=colour)
    axis.set_yticks([])
    axis.set_ylim(-0.15, 2.95)
    axis.set_xlabel("time (ns)")
    axis.set_title("ocaclk7 half-rate output: half_en raised and lowered at 5 GHz (N = 20), tt", fontsize=10)
    axis.grid(True, axis="x", lw=0.3)
    fig.text(0.01, 0.01, f"run: {run}; run half_n20 (clkbuf driven by sines at the ring's swing, the output stage "
             "on transistors into both 20 fF trees); each trace 0..vdd, 1 V apart", **FOOT)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(png)
    plt.close(fig)


ASSUMED = ("reference_dbc", "pfd_dbc", "divider_dbc")


def phase_noise(csv, png, corner, run):
    """Phase noise at 5 GHz by source from the budget's CSV (model/noise.py writes it): an estimate."""
    with open(need(csv)) as stream:
        header = stream.readline().strip().split(",")
    data = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "f_hz" or "total_dbc" not in header:
        raise Failed(f"{csv} is not the noise budget's phase-noise CSV")
    fig, axis = plt.subplots(figsize=(5.8, 4.0), dpi=100)
    for k, name in enumerate(header[1:], start=1):
        if name == "total_dbc":
            style = dict(color="k", lw=2)
        else:
            style = dict(ls=":" if name == "ring_free_dbc" else "--" if name in ASSUMED else "-", lw=1)
        label = name.replace("_dbc", "").replace("_", " ") + (" (assumed)" if name in ASSUMED else "")
        axis.semilogx(data[:, 0], data[:, k], label=label, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 5 GHz (dBc/Hz)")
    axis.set_ylim(-170, -50)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"ocaclk7 phase noise by source at 5 GHz, {corner}: an estimate", fontsize=9)
    fig.text(0.01, 0.01, f"run: {run}; the model bench's noise budget (model/noise.py)", **FOOT)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def from_signoff(folder, run, doc):
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise Failed(f"{folder} has no spec/ folder (a sign-off run's)")
    made = []
    for corner in CORNERS:
        tuning(spec / "vco" / corner / "vco_table.csv", doc / f"tuning_{corner}.png", corner,
               f"{run}; the vco bench at {corner} (transistor ring and buffer, the bias at its operating point)")
        made.append(doc / f"tuning_{corner}.png")
    loop = spec / "loop" / "tt"
    lock(loop / "settle.txt", doc / "lock_tt.png", run, loop / "settle_errors.csv", loop / "step_compare.csv")
    made.append(doc / "lock_tt.png")
    half_enable(spec / "half" / "tt" / "half_n20.txt", doc / "half_enable.png", f"{run}; the half bench at tt")
    made.append(doc / "half_enable.png")
    for corner in CORNERS:
        phase_noise(spec / "model" / corner / "phase_noise_by_source.csv", doc / f"phase_noise_{corner}.png", corner, run)
        made.append(doc / f"phase_noise_{corner}.png")
    return made


def from_hand_runs(runs, doc):
    tuning(runs / "vco-tt" / "vco_table.csv", doc / "tuning_tt.png", "tt",
           "the vco bench at tt by hand (benches/measure.py vco; transistor ring and buffer, the bias at its operating point)")
    lock(runs / "loop-tt" / "settle.txt", doc / "lock_tt.png", "the loop bench at tt by hand (benches/measure.py loop)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", nargs="?", help="build/runs (the runs by hand)")
    parser.add_argument("doc")
    parser.add_argument("--signoff", help="a sign-off run's folder, in place of build/runs")
    parser.add_argument("--half", help="a half bench's run folder (its half_n20.txt): doc/half_enable.png alone")
    parser.add_argument("--run", help="with --signoff: the run that made it, as the plots name it")
    args = parser.parse_args(argv)
    doc = pathlib.Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    try:
        if (args.signoff or args.half) and not (args.run or "").strip():
            raise Failed("--signoff and --half need --run, the run the plots name")
        if args.half:
            half_enable(pathlib.Path(args.half) / "half_n20.txt", doc / "half_enable.png", args.run)
        elif args.signoff:
            from_signoff(args.signoff, args.run, doc)
        elif args.source:
            from_hand_runs(pathlib.Path(args.source), doc)
        else:
            raise Failed("give build/runs or --signoff FOLDER --run RUN")
    except Failed as error:
        print(f"plots.py: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
