"""The corners of ocaclk7 as ngspice headers, for runs made outside signoff (make targets, design sweeps).

signoff writes its own header for every bench ($SIGNOFF_HEADER); this module writes the same kind of
header from the same locked corner table, so that a run by hand sees the models, temperature, supply,
rscale, cscale and wire-load scale that a sign-off run of that corner sees.

    python3 benches/corners.py CORNER DIR [--wire signoff/wire2.sp]

writes DIR/header.spice (models, .temp, .param lines, the wire-load header), DIR/cells.spice (every
leaf cell) and DIR/.spiceinit (one thread, the kit's OSDI model); then run ngspice with
SPICE_USERINIT_DIR=DIR on a deck that includes the two .spice files.
"""

import argparse
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ocaclk7.limits.toml"
LEAVES = ["bias", "pfd", "cp", "lpf", "vco", "vreg", "div23", "clkbuf", "div2", "clkdly", "halfbuf"]


def corner(name):
    """The [[corner]] entry of the locked limits file with this name."""
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corners.py: no corner {name!r} in {LIMITS}")


def header(name, wire=ROOT / "signoff" / "wire1.sp"):
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("corners.py: PDK_ROOT is not set")
    lines = [f"* ocaclk7 corner {name}: {entry['process']}, {entry['vdd']} V, {entry['temp']} C",
             f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(f'.include "{pathlib.Path(wire).resolve()}"')
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ["PDK_ROOT"]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def cells():
    """Every leaf cell that exists yet, one after another, as signoff's netlist holds them."""
    parts = [(ROOT / "cells" / f"{leaf}.sp") for leaf in LEAVES]
    return "".join(path.read_text() + "\n" for path in parts if path.exists())


def write(name, folder, wire=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, wire or ROOT / "signoff" / "wire1.sp"))
    (folder / "cells.spice").write_text(cells())
    (folder / ".spiceinit").write_text(spiceinit())
    return folder


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--wire", help="the wire-load header (default signoff/wire1.sp)")
    args = parser.parse_args()
    print(write(args.corner, args.folder, args.wire))
