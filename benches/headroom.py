"""The ring's headroom study (DR-35): vring, the legs' voltage and current, and the range ends of a
candidate copy of cells/vco.sp, from settled ring runs at a few points.

    python3 benches/headroom.py CANDIDATE --corner ss [--temp -40] [--drop 0.075] --dir build/headroom/...

A candidate is a named set of edits of the vco cell (CANDIDATES). Every leg (Nfix, Npd, Npm, Cpb)
sits on its own rail vlegs; with --drop it sits at vdd - drop, and pbias moves down with it, as the
fixed leg's gate bias remade on vreg would.
"""

import argparse
import math
import re
import sys
import pathlib

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

import numpy as np  # noqa: E402

import mismatch  # noqa: E402
import ring  # noqa: E402
from spice import BANDS, WINDOW, Failed, Runner, merge_parallel  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
DROPOUT = 0.060
SIGMA_VREG = 0.005


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def headroom_left(vdd, vring, celsius, dropout=DROPOUT, sigma=SIGMA_VREG):
    """vdd - vring less dropout, 3 sigma(vreg) and 4 VT (V): DR-35's sum, fits where >= 0."""
    if not (math.isfinite(vdd) and math.isfinite(vring) and vdd > vring > 0):
        raise Failed(f"headroom_left: vring {vring} must lie between 0 and vdd {vdd}")
    return vdd - vring - dropout - 3 * sigma - 4 * thermal_voltage(celsius)


# candidates: stage fin scale, fixed node caps (fF, inner and outp/outn), leg edits
CANDIDATES = {
    "today": dict(fins=1.0, cap=(14.0, 12.0)),
    "fins2": dict(fins=2.0, cap=(14.0, 12.0)),
    "fins15c": dict(fins=1.5, cap=(9.3, 7.3)),
    "fins2c": dict(fins=2.0, cap=(4.6, 2.6)),
    "fins15b": dict(fins=1.5, cap=(14.0, 12.0), bank=1.14),
    "fins2b": dict(fins=2.0, cap=(10.2, 8.2), bank=1.185),
    "fins2b-fix80": dict(fins=2.0, cap=(10.2, 8.2), bank=1.185, fix="nfin=4 l=80n"),
    "fins2b-r8k": dict(fins=2.0, cap=(10.2, 8.2), bank=1.185, rdeg="8k"),
    "fins2d-r8k": dict(fins=2.0, cap=(8.8, 6.8), bank=1.113, rdeg="8k"),
    "fins2d-r8k-split": dict(fins=2.0, cap=(8.8, 6.8), bank=1.113, rdeg="8k", split=2),
    "fins2b-legs2": dict(fins=2.0, cap=(10.2, 8.2), bank=1.185, fix="nfin=4 l=40n", mirror="nfin=8 l=40n"),
}


def stage_fins(text, scale, split=1):
    """The stage's fins scaled; with split, each device as that many equal instances, each with its
    own offset in a mismatch run (a device of twice the area averages its offset as two do)."""
    def scaled(match):
        return f"nfin={max(1, round(int(match.group(1)) * scale / split))}"
    head, rest = text.split(".subckt vco_stage", 1)
    body, tail = rest.split(".ends vco_stage", 1)
    body = re.sub(r"nfin=(\d+)", scaled, body)
    if split > 1:
        body = re.sub(r"(?m)^(N\w+)( .*)$", lambda m: "\n".join(f"{m.group(1)}{k}{m.group(2)}" for k in range(split)), body)
    return head + ".subckt vco_stage" + body + ".ends vco_stage" + tail


def fixed_caps(text, inner, outer):
    text = re.sub(r"(?m)^(Cf[12][ab] \S+ vss )\{[0-9.]+f\*cscale\}", rf"\g<1>{{{inner:.3f}f*cscale}}", text)
    return re.sub(r"(?m)^(Cf3[ab] \S+ vss )\{[0-9.]+f\*cscale\}", rf"\g<1>{{{outer:.3f}f*cscale}}", text)


def leg_rail(text):
    """Legs and the bias filter's capacitor on vlegs, each leg through its own 0 V source (its current)."""
    text = re.sub(r"(?m)^(Nfix\d+ vring pbf) vdd vdd", r"\1 vfx vfx", text)
    text = re.sub(r"(?m)^(Npm\d+ vring dfine) vdd vdd", r"\1 vpm vpm", text)
    text = re.sub(r"(?m)^(Npd\d+ dfine dfine) vdd vdd", r"\1 vpd vpd", text)
    text = re.sub(r"(?m)^Cpb pbf vdd", "Cpb pbf vlegs", text)
    rail = ("Vlegs vlegs vss {vdd-legdrop}\nVfx vlegs vfx 0\nVpm vlegs vpm 0\nVpd vlegs vpd 0\n"
            "Cw_vlegs vlegs vss {0.15f*wlscale*cscale}\n")
    return text.replace("Cdec vring vss", rail + "Cdec vring vss", 1)


def leg_size(text, fix=None, mirror=None):
    if fix:
        text = re.sub(r"(?m)^(Nfix\d+ vring pbf \S+ \S+ pmos_\w+) nfin=\d+ l=\d+n", rf"\1 {fix}", text)
    if mirror:
        text = re.sub(r"(?m)^(Np[dm]\d+ \S+ dfine \S+ \S+ pmos_\w+) nfin=\d+ l=\d+n", rf"\1 {mirror}", text)
    return text


def bank_scale(text, scale):
    """Every bank unit and its switch scaled together, so that the steps keep their ratio and Ron*C."""
    head, rest = text.split(".subckt vco_bank", 1)
    body, tail = rest.split(".ends vco_bank", 1)
    body = re.sub(r"(?m)^(Cu\d+ n x\d+ )\{([0-9.]+)f\*cscale\}", lambda m: f"{m.group(1)}{{{float(m.group(2)) * scale:.3f}f*cscale}}", body)
    body = re.sub(r"(?m)^(Ns\d+ .*)nfin=(\d+)", lambda m: f"{m.group(1)}nfin={max(1, round(int(m.group(2)) * scale))}", body)
    return head + ".subckt vco_bank" + body + ".ends vco_bank" + tail


def candidate_cell(text, spec):
    """The vco cell's text edited to a candidate; fails where an edit found nothing to change."""
    out = leg_rail(stage_fins(fixed_caps(text, *spec["cap"]), spec["fins"], spec.get("split", 1)))
    out = bank_scale(out, spec.get("bank", 1.0))
    out = leg_size(out, spec.get("fix"), spec.get("mirror"))
    if "rdeg" in spec:
        out = re.sub(r"(?m)^Rdeg sfine vss \{[0-9.]+k\*rscale\}", f"Rdeg sfine vss {{{spec['rdeg']}*rscale}}", out)
    if out.count("vfx vfx") != 12 or out.count("vpm vpm") != 12 or out.count("vpd vpd") != 6:
        raise Failed("candidate_cell: the legs were not all moved onto vlegs")
    return out


MEASURED = ("ifx", "ipm", "ipd", "isup", "vrg")


def with_currents(deck):
    """The ring deck with each timed point's mean leg currents, supply current and vring printed."""
    lines = deck.split("\n")
    out = []
    for line in lines:
        found = re.match(r"let f(\d+) = ", line)
        if found:
            k = found.group(1)
            span = f"from=$&t{k}_0 to=$&t{k}_{ring.CYCLES}"
            out += [f"meas tran ifx{k} avg i(v.xvco.vfx) {span}", f"meas tran ipm{k} avg i(v.xvco.vpm) {span}",
                    f"meas tran ipd{k} avg i(v.xvco.vpd) {span}", f"meas tran isup{k} avg i(vsup) {span}",
                    f"meas tran vrg{k} avg v(xvco.vring) {span}"]
            out.append(line)
            continue
        if line.startswith("print f"):
            k = re.match(r"print f(\d+)", line).group(1)
            line += " " + " ".join(f"{name}{k}" for name in MEASURED)
        out.append(line)
    return "\n".join(out)


def point(runner, code, vctrl, vpb, extra, guess, cells=None, tag="hr"):
    """(f, {measured}) of one settled ring point; the last run of ring_pairs is the one kept."""
    logs = []
    plain_run = runner.run

    def run(name, body, includes=(), cells=None):
        log = plain_run(name, body, includes, cells)
        logs.append(log)
        return log
    plain_deck = ring.ring_deck
    runner.run, ring.ring_deck = run, lambda *args, **kwargs: with_currents(plain_deck(*args, **kwargs))
    try:
        f = ring.ring_pairs(runner, [(code, vctrl)], f"{tag}_b{code}_{vctrl:.3f}", cells=cells, vpb=vpb, guess=guess,
                           extra=extra)[0]
    finally:
        runner.run, ring.ring_deck = plain_run, plain_deck
    values = runner.values(logs[-1], [f"{name}0" for name in MEASURED] + ["f0"])
    if abs(values["f0"] - f) > 1e-6 * f:
        raise Failed("point: the last run is not the settled one")
    return f, {name: values[f"{name}0"] for name in MEASURED}


LEGS_BODY = """
.subckt legs vring pbf vctrl vss
{lines}
.ends legs
vvr vring 0 0.4
vpb pbf 0 {vpb:.6f}
vvc vctrl 0 {vctrl}
xlegs vring pbf vctrl 0 legs
.dc vvr {low:.4f} {high:.4f} 0.005
.control
run
wrdata legs_dc.txt i(v.xlegs.vfx) i(v.xlegs.vpm)
.endc
"""
LEG_LINES = re.compile(r"(?m)^(Nfix|Ngm|Rdeg|Npd|Npm|Vlegs|Vfx|Vpm|Vpd)\S* .*$")


def legs_dc(runner, cell, vpb, vctrl, drop):
    """The fixed leg's and the mirror's currents against their own Vds, on their rail alone (DC)."""
    lines = "\n".join(match.group(0) for match in LEG_LINES.finditer(cell))
    rail = runner.vdd - drop
    runner.run("legs_dc", LEGS_BODY.format(lines=lines, vpb=vpb, vctrl=vctrl, low=rail - 0.40, high=rail - 0.02))
    data = np.loadtxt(runner.dir / "legs_dc.txt")
    vds = rail - data[:, 0]
    fix, mirror = data[:, 1], data[:, 3]
    for volts in (0.08, 0.10, 0.12, 0.14, 0.16, 0.20, 0.25, 0.30):
        at = [float(np.interp(volts, vds[::-1], leg[::-1])) for leg in (fix, mirror)]
        slope = [float(np.interp(volts, vds[::-1], np.gradient(leg, vds)[::-1])) for leg in (fix, mirror)]
        print(f"legs vds={volts:.2f} ifix_ua={1e6 * at[0]:.1f} ipm_ua={1e6 * at[1]:.1f} "
              f"gds_fix_ua_per_v={1e6 * slope[0]:.0f} gds_pm_ua_per_v={1e6 * slope[1]:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--drop", type=float, default=0.0, help="vdd - vlegs (V)")
    parser.add_argument("--gate", type=float, default=0.0,
                        help="added to pbias (V): a fixed leg of another density biased to the same current")
    parser.add_argument("--points", default="top", help="top, ends, kv, legs (DC, the legs alone) or vco (the whole vco bench)")
    parser.add_argument("--seeds", type=int, default=0, help="the fastest band at 0.45 V on mismatch seeds 1..N")
    parser.add_argument("--at", action="append", default=[], metavar="CODE:VCTRL",
                        help="a ring point of its own in place of --points (repeatable)")
    args = parser.parse_args(argv)
    runner = Runner(argparse.Namespace(corner=args.corner, dir=args.dir, wire=None))
    header = runner.header.read_text()
    if args.temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", header)
    if args.vdd is not None:
        header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={args.vdd}", header)
        runner.vdd = args.vdd
    runner.header.write_text(header + f".param legdrop={args.drop}\n")
    celsius = float(re.search(r"(?m)^\.temp (\S+)", header).group(1))

    text = runner.cells.read_text()
    start, end = text.index(".subckt vco "), text.index(".ends vco_oai21")
    cell = candidate_cell(text[start:end], CANDIDATES[args.candidate])
    merged, _, _ = merge_parallel(text[:start] + cell + text[end:])
    runner.nominal.write_text(merged + "\n")

    # bias operating point with the legs on vdd, then pbias moved down with the rail
    plain = runner.header.read_text()
    runner.header.write_text(plain.replace(f".param legdrop={args.drop}", ".param legdrop=0"))
    vpb = ring.bias_point(runner)
    runner.header.write_text(plain)
    print(f"pbias_v = {vpb:.6g}")
    vpb += args.gate - args.drop

    if args.seeds:
        full = text[:start] + cell + text[end:]
        lefts = []
        for seed in range(1, args.seeds + 1):
            sample, _ = mismatch.apply(full, seed)
            path = runner.dir / f"cells_mm{seed}.spice"
            path.write_text(sample)
            plain = runner.header.read_text()
            runner.header.write_text(plain.replace(f".param legdrop={args.drop}", ".param legdrop=0"))
            seed_vpb = ring.bias_point(runner, cells=path, name=f"bias_op_mm{seed}")
            runner.header.write_text(plain)
            f, m = point(runner, 0, WINDOW[1], seed_vpb + args.gate - args.drop, f".temp {celsius:g}", 5e9, path, f"mm{seed}")
            lefts.append(headroom_left(runner.vdd, m["vrg"], celsius))
            print(f"seed {seed} f_ghz={f / 1e9:.4f} vring={m['vrg']:.4f} left_mv={1e3 * lefts[-1]:.1f} "
                  f"ifix_ua={1e6 * m['ifx']:.1f} ipm_ua={1e6 * m['ipm']:.1f}", flush=True)
        worst = int(np.argmin(lefts))
        print(f"seeds least left_mv={1e3 * lefts[worst]:.1f} (seed {worst + 1}) sigma_mv={1e3 * np.std(lefts, ddof=1):.1f}")
        return 0
    if args.points == "vco":
        if args.drop or args.gate:
            raise Failed("the vco bench runs the legs on vdd (no --drop, no --gate)")
        ring.vco_bench(runner)
        return 0
    if args.points == "legs":
        legs_dc(runner, cell, vpb, WINDOW[1], args.drop)
        return 0
    points = {"top": [(0, WINDOW[1])],
              "ends": [(0, WINDOW[1]), (BANDS - 1, WINDOW[0])],
              "kv": [(code, v) for code in (0, BANDS - 1) for v in np.linspace(WINDOW[0], WINDOW[1], 4)]}[args.points]
    if args.at:
        points = [(int(code), float(v)) for code, v in (item.split(":") for item in args.at)]
    extra = f".temp {celsius:g}"
    rows = []
    for code, vctrl in points:
        f, m = point(runner, code, vctrl, vpb, extra, 2.5e9 if args.at else 6e9 if code == 0 else 1.5e9)
        legs = runner.vdd - args.drop - m["vrg"]
        left = headroom_left(runner.vdd, m["vrg"], celsius)
        power = runner.vdd * (-m["isup"] + m["ifx"] + m["ipm"] + m["ipd"])
        rows.append((code, vctrl, f, m["vrg"], legs, left, m["ifx"], m["ipm"], m["ipd"], power))
        print(f"point code={code} vctrl={vctrl:.4f} f_ghz={f / 1e9:.4f} vring={m['vrg']:.4f} vds_legs={legs:.4f} "
              f"left_mv={1e3 * left:.1f} ifix_ua={1e6 * m['ifx']:.1f} ipm_ua={1e6 * m['ipm']:.1f} "
              f"ipd_ua={1e6 * m['ipd']:.1f} isup_ua={-1e6 * m['isup']:.1f} power_uw={1e6 * power:.1f}", flush=True)
    if args.points == "kv":
        for code in (0, BANDS - 1):
            volts = [r[1] for r in rows if r[0] == code]
            freqs = [r[2] for r in rows if r[0] == code]
            c = ring.cubic_through(volts, freqs)
            low, high = (ring.cubic_slope(c, v) / ring.cubic(c, v) for v in WINDOW)
            print(f"kvf code={code} low_edge={low:.4f} high_edge={high:.4f}")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failed as error:
        print(f"headroom.py: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
