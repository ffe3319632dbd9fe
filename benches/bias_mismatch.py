"""Threshold mismatch of the constant-gm bias: I_REF over 20 fixed seeds at one corner.

The cell's netlist text (cells/bias.sp) gets a seeded delvtrand on every transistor (benches/mismatch.py,
sigma 10 mV, seeds 1..20); each sample is one ngspice operating point, run one after another. I_REF is
the current the cell drives into its two output diodes (nbias: an NMOS diode; pbias: a bank of PMOS
diode units at four times I_REF, read as a quarter of it), read by a 0 V sense source in series with
each output's drains. Both outputs are counted as samples.

    python3 benches/bias_mismatch.py CORNER [--cell cells/bias.sp] [--seeds 20] [--sigma 0.010]

prints, as `name = number` lines:
    iref_nom_ua     I_REF with no mismatch (mean of the two outputs)
    iref_mean_ua    mean over seeds (mean of the two outputs)
    iref_sigma_pct  sample standard deviation / mean, in %, the larger of the two outputs
    iref_worst_pct  the largest |I - mean| / mean over seeds, in %, the larger of the two outputs
each output taken against its own mean (their small nominal gap is a systematic offset, not mismatch),
then the same figures output by output (nbias_*, pbias_*), and for the record the spread seen by an
offset-free nfin=2 l=40n test mirror on each output (*_mirror_sigma_pct): it adds the output diode's
own offset, which a consumer's mirror device sees as a pair mismatch.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]
import corners  # noqa: E402
import mismatch  # noqa: E402

# The two output diodes are found by name (pbias's is a bank, Npbd0, Npbd1, ...); one sense source goes
# in series with each output's drains.
DIODES = {"Nnb": ("nbias", "vsnb"), "Npbd": ("pbias", "vspb")}
PBIAS_BANK = 4  # the pbias bank carries four times I_REF (8 fins at the density of 2 fins at I_REF)


def diode(name):
    """The output (node, sense source) of a device name, or None: Nnb, or a unit of the Npbd bank."""
    if name in DIODES:
        return DIODES[name]
    match = re.fullmatch(r"(Npbd)\d+", name)
    return DIODES[match[1]] if match else None

BENCH = """\
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut en 0 pbias nbias vref vdd 0 bias
* offset-free test mirrors, saturated at vdd/2, 10 fF of gate load on each output
vtn dn 0 {vdd/2}
vtp dp 0 {vdd/2}
Ntn dn nbias 0 0 nmos_lvt nfin=2 l=40n
Ntp dp pbias vdd vdd pmos_lvt nfin=2 l=40n
cln nbias 0 10f
clp pbias 0 10f
.options method=trap
.control
op
print i(v.xdut.vsnb) i(v.xdut.vspb) i(vtn) i(vtp)
.endc
.end
"""

# If the operating point does not converge (it can fail at ff, -40 C), the sample is found by a
# transient from a 10 ns supply ramp instead, reading the currents at its last point.
RAMP_CONTROL = """\
tran 20p 300n 0 100p
let last = length(time) - 1
let a = i(v.xdut.vsnb)[last]
let b = i(v.xdut.vspb)[last]
let c = i(vtn)[last]
let d = i(vtp)[last]
echo "i(v.xdut.vsnb) = $&a"
echo "i(v.xdut.vspb) = $&b"
echo "i(vtn) = $&c"
echo "i(vtp) = $&d"
"""
BENCH_RAMP = (BENCH.replace("vdd vdd 0 {vdd}", "vdd vdd 0 pwl(0 0 10n {vdd})")
              .replace("ven en 0 {vdd}", "ven en 0 pwl(0 0 10n {vdd})")
              .replace("op\nprint i(v.xdut.vsnb) i(v.xdut.vspb) i(vtn) i(vtp)\n", RAMP_CONTROL))


def sensed(cell):
    """The cell with a 0 V source in series with each output diode's drain."""
    out, sensed_nodes = [], set()
    for line in cell.splitlines():
        name = line.split()[0] if line.split() else ""
        found = diode(name)
        if found:
            node, src = found
            parts = line.split()
            parts[1] = node + "_s"
            out.append(" ".join(parts))
            if node not in sensed_nodes:
                out.append(f"{src} {node} {node}_s 0")
                sensed_nodes.add(node)
        else:
            out.append(line)
    if len(sensed_nodes) != len(DIODES):
        raise SystemExit(f"bias_mismatch.py: the cell's output diodes were not all found (found {sorted(sensed_nodes)})")
    return "\n".join(out) + "\n"


def run(folder, cell_text, bench=BENCH):
    deck = folder / "sample.sp"
    deck.write_text(f"* bias mismatch sample\n.include {folder}/header.spice\n{cell_text}\n{bench}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, env=env).stdout
    values = {}
    for key, value in re.findall(r"(i\([\w.]+\))\s*=\s*([-+0-9.eE]+|-?nan)", log, re.I):
        if "nan" not in value.lower():
            values[key] = abs(float(value))
    need = ["i(v.xdut.vsnb)", "i(v.xdut.vspb)", "i(vtn)", "i(vtp)"]
    failed = any(key not in values for key in need) or "rror" in log
    if failed and bench is BENCH:
        return run(folder, cell_text, BENCH_RAMP)
    if failed:
        raise SystemExit("bias_mismatch.py: a sample failed; log:\n" + log[-2000:])
    scale = {"i(v.xdut.vspb)": 1.0 / PBIAS_BANK}
    return [values[key] * 1e6 * scale.get(key, 1.0) for key in need]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "bias.sp"))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--sigma", type=float, default=mismatch.SIGMA_V)
    args = parser.parse_args()

    cell = sensed(pathlib.Path(args.cell).read_text())
    with tempfile.TemporaryDirectory(prefix="bias_mismatch_") as tmp:
        folder = corners.write(args.corner, tmp)
        nominal = run(folder, cell)
        diode, mirror = [], []
        for seed in range(1, args.seeds + 1):
            text, _count = mismatch.apply(cell, seed, args.sigma)
            sample = run(folder, text)
            diode += sample[:2]
            mirror += sample[2:]
    # columns: nbias, pbias (each output against its own mean: their nominal gap is not mismatch)
    diode, mirror = np.array(diode).reshape(-1, 2), np.array(mirror).reshape(-1, 2)

    def spread(values):
        mean = values.mean(axis=0)
        return (mean, 100 * values.std(axis=0, ddof=1) / mean,
                100 * np.abs(values - mean).max(axis=0) / mean)

    mean, sigma, worst = spread(diode)
    _, msigma, mworst = spread(mirror)
    nominal = np.array(nominal[:2])
    print(f"corner = {args.corner}")
    print(f"devices = {_count}")
    print(f"iref_nom_ua = {nominal.mean():.4f}")
    print(f"iref_mean_ua = {mean.mean():.4f}")
    print(f"iref_sigma_pct = {sigma.max():.3f}")
    print(f"iref_worst_pct = {worst.max():.3f}")
    for i, name in enumerate(["nbias", "pbias"]):
        print(f"{name}_nom_ua = {nominal[i]:.4f}")
        print(f"{name}_mean_ua = {mean[i]:.4f}")
        print(f"{name}_sigma_pct = {sigma[i]:.3f}")
        print(f"{name}_worst_pct = {worst[i]:.3f}")
        print(f"{name}_mirror_sigma_pct = {msigma[i]:.3f}")


if __name__ == "__main__":
    main()
