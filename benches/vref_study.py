"""vref and the supply rejection of the bias (cells/bias.sp, or a study copy by --cell) at one corner, by hand.

    python3 benches/vref_study.py CORNER FIGURE --dir build/vref-study [--cell FILE] [--replica]

FIGURE is dc (vref's level over -40..125 C and its worst move over 20 C, and the moves of vref and of the
currents into nd and nbias for vdd +-10 mV, each from its own operating point), ac (the filter's pole and
vref/vdd at 1 kHz), startup (en at 20 ns with hold high until 2 us) or startup-low (hold low throughout).
--replica lengthens the held start for the first study's replica copy. Each ngspice run is checked; a run
that aborts or a missing figure raises.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]
import corners  # noqa: E402

CELL = ROOT / "cells" / "bias.sp"
EN_AT = 20e-9
HOLD_FALL = 2e-6
SEARCH_AT = 256e-9
SETTLE_SHARE = 0.01
SUPPLY_STEP = 0.01
WINDOW_C = 20.0
ERRORS = re.compile(r"(?im)^\s*error\b|aborted|no such vector|timestep too small")

NODESET = (".nodeset v(xdut.ng)=0.3 v(xdut.pg)=0.29 v(xdut.x)=0 v(xdut.m2d)=0.3 v(xdut.qd0)=0.3 "
           "v(xdut.pcc)=0.35 v(xdut.a1m)=0.42 v(xdut.a2m)=0.42 v(xdut.a1t)=0.07 v(xdut.a2t)=0.07")

BENCH = """* vref study, corner {corner}
.include header.spice
.include cell.spice
vdd vdd 0 {supply}
ven en 0 {en}
vhold hold 0 {hold}
xdut en hold pbias nbias vref vdd 0 bias
{nodeset}
* consumers' unit mirrors at vdd/2 on both outputs
Ntn dn nbias 0 0 nmos_lvt nfin=2 l=40n
vtn dn 0 0.35
Ntp dp pbias vdd vdd pmos_lvt nfin=2 l=40n
vtp dp 0 0.35
.options method=trap chgtol=1e-18 vntol=1e-7
.control
{control}
quit
.endc
.end
"""


class Failed(RuntimeError):
    pass


def worst_window(temps, values, span=WINDOW_C):
    """The largest |v(T2) - v(T1)| over every pair of points with |T2 - T1| <= span."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    if temps.size < 2 or temps.shape != values.shape or not np.all(np.isfinite(values)):
        raise Failed("temperature sweep is empty or garbled")
    near = np.abs(temps[:, None] - temps[None, :]) <= span + 1e-9
    return float(np.max(np.abs(values[:, None] - values[None, :])[near]))


def settle_time(times, values, start, share=SETTLE_SHARE):
    """Time after start from which the waveform stays within share of its last value."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.size < 2 or not np.all(np.isfinite(values)):
        raise Failed("waveform is empty or garbled")
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > share * abs(final))[0]
    if outside.size == 0:
        return 0.0
    settled = times[outside[-1] + 1]
    if times[-1] - settled < 0.25 * (times[-1] - start):
        raise Failed("waveform settles too late in the run to be judged")
    return float(settled - start)


def pole(freqs, gain):
    """The -3 dB frequency of a low-pass response, interpolated in log f, against its first point."""
    freqs = np.asarray(freqs, float)
    ratio = np.asarray(gain, float) / gain[0]
    below = np.nonzero(ratio < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise Failed("no -3 dB point in the sweep")
    k = below[0]
    x = np.log(freqs[k - 1:k + 1])
    y = ratio[k - 1:k + 1]
    return float(np.exp(np.interp(1 / np.sqrt(2), y[::-1], x[::-1])))


def run(folder, name, deck, data=True):
    (folder / f"{name}.cir").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise Failed(f"{name}: ngspice failed, see {folder / name}.log")
    if not data:
        return None
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if data.size == 0:
        raise Failed(f"{name}: no data")
    return data


def supply_move(level, up, down):
    """The larger of the two moves, |up - level| and |down - level|, over the sweep (signed, the worst)."""
    level, up, down = (np.asarray(x, float) for x in (level, up, down))
    if level.size == 0 or not (level.shape == up.shape == down.shape) or not np.all(np.isfinite([level, up, down])):
        raise Failed("supply sweep is empty or garbled")
    moves = np.concatenate([up - level, down - level])
    return float(moves[np.argmax(np.abs(moves))])


def dc(folder, corner, vdd, rscale):
    sweeps = {}
    for step in (-SUPPLY_STEP, 0.0, SUPPLY_STEP):
        name = f"dc{step:+.3f}"
        # each half starts at 25 C, where the operating point is found most easily
        control = []
        for half, sweep in (("cold", "25 -40 -5"), ("hot", "25 125 5")):
            control += [f"dc temp {sweep}", f"let ind = v(xdut.snd)/(15e3*{rscale})", "let inb = -i(vtn)",
                        "let power = -i(vdd)*v(vdd)", f"wrdata {name}_{half}.txt v(vref) ind inb power"]
        deck = BENCH.format(corner=corner, supply=vdd + step, en=vdd + step, hold=0, control="\n".join(control),
                            nodeset=NODESET)
        run(folder, name, deck, data=False)
        cold, hot = (np.loadtxt(folder / f"{name}_{half}.txt", ndmin=2) for half in ("cold", "hot"))
        sweeps[step] = np.vstack([cold[:0:-1], hot])
    temps = sweeps[0.0][:, 0]
    level, up, down = (sweeps[s] for s in (0.0, SUPPLY_STEP, -SUPPLY_STEP))
    for temp in (-40, 25, 125):
        k = int(np.argmin(np.abs(temps - temp)))
        print(f"vref_mv_{temp} = {level[k, 1] * 1e3:.2f}")
        print(f"vref_supply_mv_{temp} = {(up[k, 1] - level[k, 1]) * 1e3:+.4f} {(down[k, 1] - level[k, 1]) * 1e3:+.4f}")
        for col, label in ((3, "nd"), (5, "nbias")):
            print(f"{label}_ua_{temp} = {level[k, col] * 1e6:.4f}")
            print(f"{label}_supply_pct_{temp} = {(up[k, col] / level[k, col] - 1) * 100:+.4f} "
                  f"{(down[k, col] / level[k, col] - 1) * 100:+.4f}")
        print(f"bias_power_uw_{temp} = {level[k, 7] * 1e6:.2f}")
    print(f"vref_supply_mv = {supply_move(level[:, 1], up[:, 1], down[:, 1]) * 1e3:+.4f}")
    for col, label in ((3, "nd"), (5, "nbias")):
        move = supply_move(np.ones_like(temps), up[:, col] / level[:, col], down[:, col] / level[:, col])
        print(f"{label}_supply_pct = {move * 100:+.4f}")
    print(f"vref_20c_mv = {worst_window(temps, level[:, 1]) * 1e3:.2f}")
    print(f"vref_span_mv = {np.ptp(level[:, 1]) * 1e3:.2f}")
    np.savetxt(folder / "dc.txt", np.column_stack([temps, level[:, 1], level[:, 3], level[:, 5], level[:, 7]]),
               header="temp vref ind inb power")


def ac(folder, corner, vdd):
    control = "alter vdd ac=1\nac dec 40 1k 100meg\nwrdata ac.txt v(vref) v(xdut.vsum)"
    data = run(folder, "ac", BENCH.format(corner=corner, supply=vdd, en=vdd, hold=0, control=control, nodeset=NODESET))
    freqs = data[:, 0]
    vref = np.hypot(data[:, 1], data[:, 2])
    vsum = np.hypot(data[:, 4], data[:, 5])
    print(f"pole_khz = {pole(freqs, vref / vsum) / 1e3:.1f}")
    print(f"vref_vdd_db_1k = {20 * np.log10(vref[0]):.1f}")


def startup(folder, corner, vdd, held, replica):
    stop = (8e-6 if replica else 4e-6) if held else 16e-6
    hold = f"pwl(0 {vdd} {HOLD_FALL} {vdd} {HOLD_FALL + 0.1e-9} 0)" if held else "0"
    name = "startup" if held else "startup_low"
    control = f"tran 0.05n {stop} 0 0.1n\nwrdata {name}.txt v(vref) v(nbias)"
    en = f"pwl(0 0 {EN_AT} 0 {EN_AT + 0.1e-9} {vdd})"
    data = run(folder, name, BENCH.format(corner=corner, supply=vdd, en=en, hold=hold, control=control, nodeset=""))
    times, vref, nbias = data[:, 0], data[:, 1], data[:, 3]
    print(f"nbias_settle_ns = {settle_time(times, nbias, EN_AT) * 1e9:.1f}")
    print(f"vref_final_mv = {vref[-1] * 1e3:.2f}")
    print(f"vref_last_us_spread_uv = {np.ptp(vref[times > times[-1] - 1e-6]) * 1e6:.1f}")
    print(f"vref_at_search_mv = {np.interp(EN_AT + SEARCH_AT, times, vref) * 1e3:.2f}")
    if held:
        before = times <= HOLD_FALL
        at_fall = vref[before][-1]
        print(f"vref_at_hold_fall_mv = {at_fall * 1e3:.2f}")
        print(f"vref_move_after_hold_mv = {np.max(np.abs(vref[~before] - at_fall)) * 1e3:.3f}")
    else:
        print(f"vref_settle_ns = {settle_time(times, vref, EN_AT) * 1e9:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("corner")
    parser.add_argument("figure", choices=["dc", "ac", "startup", "startup-low"])
    parser.add_argument("--dir", required=True)
    parser.add_argument("--cell", default=str(CELL), help="the bias netlist (default cells/bias.sp)")
    parser.add_argument("--replica", action="store_true", help="an 8 us held run, for the first study's replica copy")
    args = parser.parse_args()
    folder = corners.write(args.corner, pathlib.Path(args.dir) / f"{args.corner}-{args.figure}")
    (folder / "cell.spice").write_text(pathlib.Path(args.cell).read_text())
    entry = corners.corner(args.corner)
    vdd = entry["vdd"]
    rscale = entry["params"]["rscale"]
    if args.figure == "dc":
        dc(folder, args.corner, vdd, rscale)
    elif args.figure == "ac":
        ac(folder, args.corner, vdd)
    else:
        startup(folder, args.corner, vdd, args.figure == "startup", args.replica)


if __name__ == "__main__":
    main()
