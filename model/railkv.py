"""The ring's gain lost to vreg's output impedance at one corner (DR-39), from the runs that give its
parts: the vreg bench's .ac (Z with the legs as the load), two ring points 20 mV apart in vctrl on the
rail (Kv and the legs' current per volt, gi) and two 20 mV apart in the rail (push), each as
benches/headroom.py prints them.

    python3 model/railkv.py --corner tt --ac RUN/vreg_ac.txt --kv KV.txt --push LOW.txt HIGH.txt --icp 17.56e-6
"""

import argparse
import dataclasses
import pathlib
import re
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

import numpy as np  # noqa: E402

import corners  # noqa: E402
import loop  # noqa: E402
from spice import Failed, wrdata  # noqa: E402

# the vreg bench's load points and the vectors of its vreg_ac.txt, in its order
LOADS = [(0, 0.20), (0, 0.45), (15, 0.20), (15, 0.45)]
VECTORS = [f"{name}{k}{part}" for k in range(len(LOADS)) for name in "tpzg" for part in "ri"]
POINT = re.compile(r"^point code=(\d+) vctrl=([-+0-9.eE]+) f_ghz=([-+0-9.eE]+) vring=([-+0-9.eE]+) "
                   r"vds_legs=([-+0-9.eE]+) .*?ifix_ua=([-+0-9.eE]+) ipm_ua=([-+0-9.eE]+) ipd_ua=([-+0-9.eE]+)", re.M)


def ring_points(text):
    """[{code, vctrl, f, rail, current}] of headroom.py's `point` lines: Hz, the legs' rail (vring plus
    their voltage) and their whole current (A); Failed where there is none."""
    found = [{"code": int(m[1]), "vctrl": float(m[2]), "f": float(m[3]) * 1e9, "rail": float(m[4]) + float(m[5]),
              "current": (float(m[6]) + float(m[7]) + float(m[8])) * 1e-6} for m in POINT.finditer(text)]
    if not found:
        raise Failed("no ring point in the text")
    return found


def secant(a, b, x, y):
    if a[x] == b[x]:
        raise Failed(f"two ring points at the same {x}")
    return (b[y] - a[y]) / (b[x] - a[x])


def impedance_at(path, vctrl):
    """(freq, Z) of the vreg bench's .ac at the load of this vctrl: band 0's two loads, Z complex and
    linear in vctrl between them (the band moves no load current)."""
    freq, columns = wrdata(pathlib.Path(path), len(VECTORS))
    data = dict(zip(VECTORS, columns))
    z = {v: data[f"z{k}r"] + 1j * data[f"z{k}i"] for k, (code, v) in enumerate(LOADS) if code == 0}
    (v0, z0), (v1, z1) = sorted(z.items())
    share = min(max((vctrl - v0) / (v1 - v0), 0.0), 1.0)
    return freq, z0 + share * (z1 - z0)


def corner_loop(corner, kv, icp, rail=None, n=20):
    scales = corners.corner(corner).get("params", {})
    r, c = 8e3 * scales.get("rscale", 1.0), scales.get("cscale", 1.0)
    return loop.Loop(icp=icp, r=r, c1=22e-12 * c, c2=0.44e-12 * c, kv=kv, n=n, rail=rail)


def rail_figures(corner, ac, kv_points, push_points, icp):
    """The corner's rail, its loop with and without it, and the Kv loss at 5 MHz and at the crossover."""
    a, b = sorted(kv_points, key=lambda p: p["vctrl"])
    if a["code"] != b["code"] or abs(a["rail"] - b["rail"]) > 2e-3:
        raise Failed("the Kv points are not one band on one rail")
    lo, hi = sorted(push_points, key=lambda p: p["rail"])
    if lo["code"] != hi["code"] or abs(lo["vctrl"] - hi["vctrl"]) > 1e-9:
        raise Failed("the push points are not one band at one vctrl")
    kv, gi, push = secant(a, b, "vctrl", "f"), secant(a, b, "vctrl", "current"), secant(lo, hi, "rail", "f")
    vctrl = 0.5 * (a["vctrl"] + b["vctrl"])
    freq, z = impedance_at(ac, vctrl)
    rail = loop.Rail(freq=freq, z=z, gi=gi, push=push)
    bare, railed = corner_loop(corner, kv, icp), corner_loop(corner, kv, icp, rail)
    with_rail = loop.figures(railed)
    return {"kv": kv, "gi": gi, "push": push, "vctrl": vctrl, "z5": complex(rail.impedance(5e6)),
            "loss5_pct": 100 * float(loop.kv_loss(railed, 5e6)),
            "lossfc_pct": 100 * float(loop.kv_loss(railed, with_rail["fc_hz"])),
            "per_ohm_pct": 100 * gi * push / kv, "bare": loop.figures(bare), "rail": with_rail,
            "sampled_kv": loop.sampled_kv(railed)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--ac", required=True, help="the vreg bench's vreg_ac.txt")
    parser.add_argument("--kv", required=True, help="headroom.py's output with two vctrl points on the rail")
    parser.add_argument("--push", nargs=2, required=True, help="two headroom.py outputs at rails 20 mV apart")
    parser.add_argument("--icp", type=float, required=True, help="the pump's current at N = 20 (A)")
    args = parser.parse_args(argv)
    try:
        got = rail_figures(args.corner, args.ac, ring_points(pathlib.Path(args.kv).read_text()),
                           [ring_points(pathlib.Path(path).read_text())[0] for path in args.push], args.icp)
    except (Failed, OSError, ValueError) as error:
        print(f"railkv.py: FAILED: {error}", file=sys.stderr)
        return 1
    bare, rail = got["bare"], got["rail"]
    print(f"{args.corner}: vctrl {got['vctrl']:.4f} V, Kv {got['kv'] / 1e9:.3f} GHz/V, gi {got['gi'] * 1e3:.3f} mA/V, "
          f"push {got['push'] / 1e9:.3f} GHz/V, {got['per_ohm_pct']:.4f} % of Kv an Ohm")
    print(f"  Z at 5 MHz {abs(got['z5']):.2f} Ohm at {np.degrees(np.angle(got['z5'])):.1f} deg: Kv loss {got['loss5_pct']:.3f} % "
          f"at 5 MHz, {got['lossfc_pct']:.3f} % at the crossover; sampled Kv {got['sampled_kv'] / 1e9:.4f} GHz/V")
    print(f"  N = 20, Icp {args.icp * 1e6:.2f} uA: crossover {bare['fc_hz'] / 1e6:.3f} -> {rail['fc_hz'] / 1e6:.3f} MHz, "
          f"-3 dB {bare['bw_hz'] / 1e6:.3f} -> {rail['bw_hz'] / 1e6:.3f} MHz, margin {bare['pm_deg']:.2f} -> {rail['pm_deg']:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
