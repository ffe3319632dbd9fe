"""The ring's supply pushing at 5 GHz and the jitter that white supply noise gives through the loop (DR-26).

A supply deviation v moves the ring's frequency by Kp v (Kp, the pushing, in Hz/V), so the ring's
phase takes 2 pi Kp V(s) / s, and the sampled loop passes it to the output through its own high-pass
1 - Gc / (1 + G*) (loop.sampled_fm_to_output). White noise of rms sigma over f1..f2 has the one-sided
density sigma^2 / (f2 - f1), and

    phase variance = integral over f1..f2 of Kp^2 sigma^2 / (f2 - f1) |sampled_fm_to_output(f)|^2 df,
    jitter = sqrt(phase variance) / (2 pi f0).

    python3 model/supply.py [--corners tt ss ff] [--dir build/supply] [--out build/supply/table.md]

runs, at each corner, the ring at N = 20's lock point (pump.lock_point), the pump's current there at
the table's code, the filter from the netlist, and the ring at the lock point with the supply 10 mV
either side of the corner's own; it prints and writes one table.
"""

import argparse
import copy
import math
import pathlib
import re
import sys

import numpy as np

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

import loop  # noqa: E402
from spice import F_TARGET, FREF, Failed, Runner, emit  # noqa: E402

BAND = (100e3, 100e6)      # the specification's jitter band
RMS = 1e-3                 # supply noise, V rms over BAND
SPAN = 0.010               # V either side of the corner's supply
N = 20


def jitter_s(pushing, p, rms=RMS, band=BAND, f0=F_TARGET, points=4001):
    """rms jitter (s) at f0 from white supply noise of `rms` volts over `band`, through loop p."""
    values = (pushing, rms, band[0], band[1], f0)
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in values):
        raise Failed(f"supply jitter: non-finite input {values}")
    if not (0 < band[0] < band[1] and rms > 0 and f0 > 0):
        raise Failed(f"supply jitter: needs 0 < f1 < f2, rms > 0 and f0 > 0, not {values}")
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    density = rms ** 2 / (band[1] - band[0])
    phase = pushing ** 2 * density * np.abs(loop.sampled_fm_to_output(p, f)) ** 2
    variance = np.trapezoid(phase * f, np.log(f))
    return math.sqrt(variance) / (2 * math.pi * f0)


def step_to_response(times, values, f):
    """The frequency response (complex, per volt) at f of a path whose response to a unit supply step is
    read as `values` at `times` after the step (s, increasing, the last ones settled): with g its settled
    value, H = g + s * integral of (g(t) - g) e^(-st) dt, g(t) held at its first reading back to the step
    and joined between readings by straight lines."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 4 or not np.all(np.isfinite(times)) \
            or not np.all(np.isfinite(values)) or times[0] < 0 or np.any(np.diff(times) <= 0):
        raise Failed("step response: increasing times from the step on and finite values, four or more")
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise Failed("step response: positive frequencies")
    settled = values[-1]
    grid = np.concatenate([[0.0], times]) if times[0] > 0 else times
    part = np.interp(grid, times, values) - settled
    s = 2j * np.pi * f.reshape(-1, 1)
    integral = np.trapezoid(part * np.exp(-s * grid), grid, axis=1)
    return (settled + s[:, 0] * integral).reshape(f.shape)


def joined_pushing(f, fast, settled, static, pole):
    """The ring's supply-to-frequency response (Hz/V): the step's fast paths (fast, whose own settled value
    is `settled`) and the rest of the static pushing through the slow path's pole (Hz), so that it is the
    static pushing at DC and the step's response above the pole, nothing counted twice."""
    if not (math.isfinite(settled) and math.isfinite(static) and math.isfinite(pole) and pole > 0):
        raise Failed(f"joined pushing: settled {settled}, static {static}, pole {pole}")
    return np.asarray(fast) + (static - settled) / (1 + 1j * np.asarray(f, dtype=float) / pole)


def output_phase(p, f, pushing, delay, f0=F_TARGET):
    """Output phase (rad) per volt of supply at f: the ring's frequency response (Hz/V) through the loop
    as frequency, and clk_out's delay response (s/V) as a phase inside the loop (the divider is clocked
    from clk_out), through the ring's own high-pass; a later edge is a phase lag."""
    return (np.asarray(pushing) * loop.sampled_fm_to_output(p, f)
            - 2 * np.pi * f0 * np.asarray(delay) * loop.sampled_ring_to_output(p, f))


def folded_jitter_s(p, pushing, delay, rms=RMS, band=BAND, f0=F_TARGET, points=4001):
    """rms jitter (s) at f0 from white supply noise of `rms` volts over `band`, with pushing(f) (Hz/V) and
    delay(f) (s/V) functions of frequency returning complex responses."""
    if not (0 < band[0] < band[1] and rms > 0 and f0 > 0):
        raise Failed(f"supply jitter: needs 0 < f1 < f2, rms > 0 and f0 > 0, not {rms}, {band}, {f0}")
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    k, d = np.asarray(pushing(f)), np.asarray(delay(f))
    if k.shape != f.shape or d.shape != f.shape or not np.all(np.isfinite(k)) or not np.all(np.isfinite(d)):
        raise Failed("supply jitter: the responses are not finite at every frequency")
    density = rms ** 2 / (band[1] - band[0])
    phase = density * np.abs(output_phase(p, f, k, d, f0)) ** 2
    variance = np.trapezoid(phase * f, np.log(f))
    return math.sqrt(variance) / (2 * math.pi * f0)


def open_loop_jitter_s(pushing, rms=RMS, band=BAND, f0=F_TARGET):
    """The same with no loop: the integral of 1/f^2 in closed form."""
    variance = pushing ** 2 * rms ** 2 / (band[1] - band[0]) * (1 / band[0] - 1 / band[1])
    return math.sqrt(variance) / (2 * math.pi * f0)


def pushing(f_low, f_high, v_low, v_high):
    """(Hz/V) between two supplies; Failed unless both frequencies are positive and the supplies differ."""
    if not (f_low > 0 and f_high > 0 and math.isfinite(f_low) and math.isfinite(f_high)) or not v_high > v_low:
        raise Failed(f"pushing: frequencies {f_low}, {f_high} at {v_low}, {v_high} V")
    return (f_high - f_low) / (v_high - v_low)


def at_supply(runner, vdd, tag):
    """A copy of runner whose header sets the supply to vdd."""
    other = copy.copy(runner)
    text = runner.header.read_text()
    moved, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:.4f}", text)
    if count != 1:
        raise Failed(f"the header {runner.header} has {count} supply lines, not one")
    other.header = runner.dir / f"header_{tag}.spice"
    other.header.write_text(moved)
    other.vdd = vdd
    other.seconds = runner.seconds
    return other


def lock_loop(runner):
    """(band, vctrl, Kv, pump code, loop) at N = 20's lock point as the search finds it: the pump's
    current at the table's code there, the filter from the netlist."""
    import icp_table
    import modelbench
    import pump

    r, c1, c2 = modelbench.filter_values(runner.cells.read_text(), modelbench.corner_scales(runner))
    band, v_lock, kv, _ = pump.lock_point(runner, N * FREF)
    table, _, _ = icp_table.read_svh()
    code = table[(N, band)]
    op = pump.front_op(runner, code, v_lock)
    icp = 0.5 * (op["iu"] + op["id"])
    return band, v_lock, kv, code, loop.Loop(icp=icp, r=r, c1=c1, c2=c2, kv=kv, n=N)


def corner_figures(runner):
    """{band, vctrl, kv, icp, r, c1, c2, f_low, f_high, pushing, jitter} at N = 20's lock point."""
    import ring

    band, v_lock, kv, code, p = lock_loop(runner)
    icp, r, c1, c2 = p.icp, p.r, p.c1, p.c2
    bias = runner.bias if runner.bias is not None else runner.set_bias(ring.bias_point(runner))
    # nbias and vref are ground-referenced and held: the supply reaches the ring through the regulator
    found = {}
    for sign, tag in ((-1, "low"), (1, "high")):
        vdd = runner.vdd + sign * SPAN
        moved = at_supply(runner, vdd, tag)
        found[tag] = ring.ring_pairs(moved, [(band, v_lock)], f"supply_ring_{tag}", guess=0.85 * N * FREF,
                                     bias=bias)[0]
    kp = pushing(found["low"], found["high"], runner.vdd - SPAN, runner.vdd + SPAN)
    return {"band": band, "vctrl": v_lock, "kv": kv, "code": code, "icp": icp, "r": r, "c1": c1, "c2": c2,
            "f_low": found["low"], "f_high": found["high"], "pushing": kp, "bw": loop.bandwidth(p),
            "jitter": jitter_s(kp, p), "open": open_loop_jitter_s(kp)}


def table(rows):
    lines = ["| Corner | Band, vctrl (V) | f at vdd - 10 mV, + 10 mV (GHz) | Pushing (MHz/V) | Pushing (%/V of 5 GHz) "
             "| Kv (GHz/V), Icp (uA), -3 dB (MHz) | Jitter per mV rms, loop closed (ps rms) | Loop open (ps rms) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, x in rows.items():
        lines.append(f"| {corner} | {x['band']}, {x['vctrl']:.4f} | {x['f_low'] / 1e9:.4f}, {x['f_high'] / 1e9:.4f} "
                     f"| {x['pushing'] / 1e6:.0f} | {100 * x['pushing'] / F_TARGET:.1f} "
                     f"| {x['kv'] / 1e9:.3f}, {x['icp'] * 1e6:.2f}, {x['bw'] / 1e6:.2f} "
                     f"| {x['jitter'] * 1e12:.2f} | {x['open'] * 1e12:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--dir", default="build/supply")
    parser.add_argument("--out", default="build/supply/table.md")
    args = parser.parse_args()
    rows = {}
    for corner in args.corners:
        runner = Runner(argparse.Namespace(corner=corner, dir=f"{args.dir}/{corner}", wire=None))
        try:
            rows[corner] = corner_figures(runner)
        except Failed as error:
            print(f"supply.py at {corner}: FAILED: {error}", file=sys.stderr)
            return 1
        x = rows[corner]
        emit(f"pushing_{corner}_mhz_per_v", x["pushing"] / 1e6, f"band {x['band']}, {x['vctrl']:.4f} V")
        emit(f"jitter_{corner}_ps_per_mv", x["jitter"] * 1e12, "white supply noise, 1 mV rms over 100 kHz..100 MHz")
        print("run times (s): " + ", ".join(f"{key} {seconds:.0f}" for key, seconds in runner.seconds.items()))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table(rows))
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
