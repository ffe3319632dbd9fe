"""The jitter budget on a copy of the kit's model card with its flicker coefficients scaled (make flicker).

The kit's cards set no flicker coefficients, so .noise takes BSIM-CMG's defaults. NOIA, NOIB and NOIC
are read back from ngspice, scaled together in a copy of the card in the run folder (never in the kit),
and read back again from the copy before the model bench runs on it. BSIM-CMG's flicker density is
linear in the three taken together, so every transistor's flicker scales by the same factor and its
DC, AC and thermal noise stay as they were.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import corners  # noqa: E402
from spice import Failed  # noqa: E402

COEFFICIENTS = ("noia", "noib", "noic")
FIGURES = ("jitter_ps", "jitter_ring_ps", "jitter_flicker_ps", "corner_1f3_mhz", "isf_gap_rad")


def card_models(text):
    """The .model names of a card, in order; Failed if it holds none."""
    names = re.findall(r"(?im)^\.model\s+(\S+)", text)
    if not names:
        raise Failed("the model card holds no .model")
    return names


def scaled_card(text, values, scale):
    """The card with NOIA, NOIB and NOIC of every model set to scale times values[model]; Failed where
    the card sets any of them already (a copy must scale what the simulator takes) or a model has no
    value to scale."""
    if not (math.isfinite(scale) and scale > 0):
        raise Failed(f"flicker scale {scale} must be positive")
    lines, current = [], None
    for line in text.split("\n"):
        bare = line.split("$")[0]
        if re.match(r"(?i)^\s*\.model\s", bare):
            current = bare.split()[1]
            lines.append(line)
            given = values.get(current)
            if not given or any(not (math.isfinite(given.get(k, math.nan)) and given[k] > 0) for k in COEFFICIENTS):
                raise Failed(f"no default flicker coefficients for model {current}")
            lines.append("+" + " ".join(f"{k} = {scale * given[k]:.6e}" for k in COEFFICIENTS))
            continue
        if current and bare.startswith("+") and re.search(rf"(?i)\b({'|'.join(COEFFICIENTS)})\s*=", bare):
            raise Failed(f"model {current} sets its own flicker coefficients: scale those instead")
        lines.append(line)
    card_models(text)
    return "\n".join(lines)


def showmod_values(log):
    """{model: {parameter: value}} from ngspice's showmod listing."""
    found, current = {}, None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "model":
            current = found.setdefault(words[1], {})
        elif current is not None and len(words) == 2 and words[0].lower() in COEFFICIENTS:
            try:
                current[words[0].lower()] = float(words[1])
            except ValueError:
                raise Failed(f"showmod printed {line.strip()!r}") from None
    return found


def query(folder, card, models):
    """The flicker coefficients that ngspice takes for each model of a card (showmod on one device each)."""
    devices = []
    for k, name in enumerate(models):
        devices.append(f"n{k} d g 0 0 {name} nfin=2 l=20n" if name.lower().startswith("nmos")
                       else f"n{k} 0 g d d {name} nfin=2 l=20n")
    deck = folder / "flicker_query.sp"
    deck.write_text("* flicker coefficients as ngspice takes them\n"
                    f'.include "{card}"\nvd d 0 0.7\nvg g 0 0.35\n' + "\n".join(devices) + "\n"
                    ".control\nop\n" + "\n".join(f"showmod n{k}" for k in range(len(models))) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "flicker_query.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|aborted", log):
        raise Failed(f"the flicker query failed: see {folder / 'flicker_query.log'}")
    found = showmod_values(log)
    missing = [m for m in models if any(k not in found.get(m, {}) for k in COEFFICIENTS)]
    if missing:
        raise Failed(f"showmod gave no flicker coefficients for {', '.join(missing)}")
    return found


def figures(text):
    """The bench's printed figures of FIGURES; Failed where one is missing."""
    found = {}
    for name in FIGURES:
        match = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)", text)
        if not match:
            raise Failed(f"the model bench printed no {name}")
        found[name] = float(match[-1])
    return found


def run_corner(corner, scale, out):
    folder = corners.write(corner, out / corner).resolve()
    header = (folder / "header.spice").read_text()
    include = re.search(r"(?m)^\.include\s+(\S+\.pm)\s*$", header)
    if not include:
        raise Failed(f"no model card in {folder / 'header.spice'}")
    card = pathlib.Path(include.group(1))
    text = card.read_text()
    models = card_models(text)
    defaults = query(folder, card, models)
    copy = folder / f"{card.stem}_flicker_x{scale:g}.pm"
    copy.write_text(scaled_card(text, defaults, scale))
    taken = query(folder, copy, models)
    for name in models:
        for k in COEFFICIENTS:
            if not math.isclose(taken[name][k], scale * defaults[name][k], rel_tol=1e-5):
                raise Failed(f"{copy.name}: {name} {k} reads {taken[name][k]:g}, not {scale:g} x {defaults[name][k]:g}")
    print(f"{corner}: {copy.name}, " + ", ".join(f"{k} {defaults[models[0]][k]:g} -> {taken[models[0]][k]:g}" for k in COEFFICIENTS)
          + f" ({models[0]}; every model checked)")
    (folder / "header.spice").write_text(header.replace(include.group(0), f'.include "{copy}"'))

    run = folder / "model"
    run.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(corners.corner(corner)["vdd"]),
               SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "model"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "model.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failed(f"the model bench at {corner} failed (exit {done.returncode}): see {folder / 'model.txt'}")
    return figures(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", nargs="+", default=["ss", "tt"])
    parser.add_argument("--scale", type=float, default=10.0)
    parser.add_argument("--out", default="build/flicker")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    try:
        for corner in args.corners:
            got = run_corner(corner, args.scale, out)
            rows.append(f"| {corner} | " + " | ".join(f"{got[k]:.4g}" for k in FIGURES) + " |")
            print(rows[-1], flush=True)
    except Failed as error:
        print(f"FAIL: {error}")
        return 1
    (out / "summary.md").write_text(f"NOIA, NOIB and NOIC x{args.scale:g} on every model\n\n" + "\n".join(rows) + "\n")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
