"""The regulator's own noise on vreg and the jitter it gives through the ring's rail sensitivity and the
loop: the error amplifier's line of the budget (DR-36), by hand at one corner, with vref ideal.

The regulator runs at the lock point's load, the legs' DC current at N = 20's lock point as a noiseless
sink (their own noise is the ring's line of the budget), and .noise gives vreg's noise density. A
rail deviation moves the ring by push Hz/V, as a supply deviation moves it by its pushing, so the
line is folded as model/supply.py folds the supply: through the sampled loop's high-pass,

    jitter = sqrt(integral over 100 kHz..100 MHz of push^2 S_vreg(f) |sampled_fm_to_output(f)|^2 df) / (2 pi f0).

The same fold takes vref's noise once the bias gives it, times vreg's gain from vref (printed here).
Two what-ifs edit the cell's copy in the run folder, never cells/vreg.sp: --quiet-divider (the
feedback divider's resistors noiseless) and --cff C (a capacitor across Rfa).

    python3 model/railnoise.py --corner tt --dir DIR --ac RUN/vreg_ac.txt --kv KV.txt --push LOW.txt HIGH.txt --icp 17.56e-6
"""

import argparse
import math
import pathlib
import re
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

import numpy as np  # noqa: E402

import loop  # noqa: E402
import railkv  # noqa: E402
from spice import F_TARGET, Failed, Runner, merge_parallel  # noqa: E402

BAND = (100e3, 100e6)
GRID = "dec 20 1e3 1e9"

DECK = """
* vref ideal and noiseless; the legs as a noiseless sink of their DC current at the lock point
{cell}
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref vref 0 dc {vref} ac 1
xreg en vref reg vdd 0 vreg
iload reg 0 dc {load:.6e}
.control
op
print v(reg)
noise v(reg) vref {grid}
setplot previous
wrdata vreg_noise.txt onoise_spectrum inoise_spectrum
quit
.endc
"""


def what_if(cell, quiet=False, cff=None):
    """The cell's text with its divider noiseless and/or a capacitor across Rfa."""
    if quiet:
        cell, count = re.subn(r"(?m)^(R(?:fa|fb) \S+ \S+ \{[^}]*\})", r"\1 noisy=0", cell)
        if count != 2:
            raise Failed("the vreg cell has no divider Rfa, Rfb to make noiseless")
    if cff:
        cell, count = re.subn(r"(?m)^(Rfa (\S+) (\S+) .*)$", rf"\1\nCff \2 \3 {{{cff}*cscale}}", cell)
        if count != 1:
            raise Failed("the vreg cell has no Rfa to put a capacitor across")
    return cell


def rail_jitter_s(push, f, s_v, p, band=BAND, f0=F_TARGET, points=4001):
    """rms jitter (s) at f0 from a rail noise density s_v (V^2/Hz, one-sided, at rising f) through the
    ring's push (Hz/V) and loop p; log-log between the spectrum's points, which must span the band."""
    f, s_v = np.asarray(f, float), np.asarray(s_v, float)
    if f.ndim != 1 or f.shape != s_v.shape or len(f) < 2 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(s_v)) \
            or np.any(s_v < 0) or not np.all(np.diff(f) > 0):
        raise Failed("rail jitter: a finite, non-negative density at rising frequencies")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise Failed(f"rail jitter: the spectrum {f[0]:g}..{f[-1]:g} Hz does not span {band[0]:g}..{band[1]:g} Hz")
    if not (math.isfinite(push) and push >= 0):
        raise Failed(f"rail jitter: push {push!r} is not a finite number of at least 0")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_v, 1e-300))))
    phase = push ** 2 * density * np.abs(loop.sampled_fm_to_output(p, grid)) ** 2
    return math.sqrt(np.trapezoid(phase * grid, np.log(grid))) / (2 * math.pi * f0)


def band_rms(f, s_v, band=BAND):
    """rms (V) of a density over the band, log-log between its points."""
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_v, 1e-300))))
    return math.sqrt(np.trapezoid(density * grid, np.log(grid)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--ac", required=True, help="the vreg bench's vreg_ac.txt at this corner")
    parser.add_argument("--kv", required=True, help="headroom.py's output with two vctrl points on the rail")
    parser.add_argument("--push", nargs=2, required=True, help="two headroom.py outputs at rails 20 mV apart")
    parser.add_argument("--icp", type=float, required=True, help="the pump's current at N = 20 (A)")
    parser.add_argument("--quiet-divider", action="store_true", help="what-if: Rfa and Rfb noiseless")
    parser.add_argument("--cff", help="what-if: this capacitor across Rfa (a SPICE value, times cscale)")
    args = parser.parse_args(argv)
    try:
        import vreg
        kv_points = railkv.ring_points(pathlib.Path(args.kv).read_text())
        push_points = [railkv.ring_points(pathlib.Path(path).read_text())[0] for path in args.push]
        got = railkv.rail_figures(args.corner, args.ac, kv_points, push_points, args.icp)
        load = float(np.mean([point["current"] for point in kv_points]))
        freq, z = railkv.impedance_at(args.ac, got["vctrl"])
        p = railkv.corner_loop(args.corner, got["kv"], args.icp, loop.Rail(freq=freq, z=z, gi=got["gi"], push=got["push"]))

        runner = Runner(argparse.Namespace(corner=args.corner, dir=args.dir, wire=None))
        cell, _, _ = merge_parallel(what_if(vreg.cell_text(runner), args.quiet_divider, args.cff))
        log = runner.run("vreg_noise", DECK.format(cell=cell, vref=vreg.VREF, load=load, grid=GRID))
        if re.search(r"(?i)using\s+klu", log):
            raise Failed("vreg_noise ran .noise on KLU, which breaks .noise")
        level = re.findall(r"(?im)^v\(reg\)\s*=\s*([-+0-9.eE]+)", log)
        data = np.loadtxt(runner.dir / "vreg_noise.txt")
        if not level or data.ndim != 2 or data.shape[1] < 4:
            raise Failed("vreg_noise printed no level or wrote no spectrum")
        f, onoise, inoise = data[:, 0], data[:, 1], data[:, 3]
        s_v = onoise ** 2
        jitter = rail_jitter_s(got["push"], f, s_v, p)
    except (Failed, OSError, ValueError) as error:
        print(f"railnoise.py: FAILED: {error}", file=sys.stderr)
        return 1
    gain = onoise / inoise
    at = lambda x: float(np.exp(np.interp(math.log(x), np.log(f), np.log(onoise))))  # noqa: E731
    edits = [text for text, on in (("divider noiseless", args.quiet_divider), (f"Cff {args.cff}", args.cff)) if on]
    print(f"{args.corner}{' (' + ', '.join(edits) + ')' if edits else ''}: vreg {float(level[-1]):.4f} V with the legs' {load * 1e3:.3f} mA as a noiseless sink; "
          f"vreg over vref {gain[0]:.4f} at {f[0]:g} Hz")
    print(f"  vreg's own noise: {at(1e5) * 1e9:.1f} / {at(1e6) * 1e9:.1f} / {at(1e7) * 1e9:.1f} / {at(1e8) * 1e9:.1f} nV/rtHz "
          f"at 0.1 / 1 / 10 / 100 MHz, {band_rms(f, s_v) * 1e6:.2f} uV rms over 100 kHz..100 MHz")
    print(f"  push {got['push'] / 1e9:.3f} GHz/V, N = 20 loop (Kv {got['kv'] / 1e9:.3f} GHz/V, Icp {args.icp * 1e6:.2f} uA, "
          f"with the rail): jitter from the regulator's own noise {jitter * 1e15:.1f} fs rms")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
