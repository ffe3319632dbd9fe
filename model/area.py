"""ocaclk7's area estimate, block by block (never gated): writes doc/area.md.

    python3 model/area.py [--out doc/area.md]       (or `make area`)

Transistors: each device of the flattened block, each of its m units, is a strip of fins under L/20 nm
gates in series (the kit's gate is exactly 20 nm wide) plus one gate pitch of diffusion break:

    A_dev = m * (nfin + 2) * P_fin * (L/20nm + 1) * P_gate

with two fin pitches of active margin, P_fin = 27 nm and P_gate = 54 nm (ASAP7 design rule manual,
rules FIN.S.1 and GATE.S.1), times a layout factor of 2 for wells, taps, contacts and routing.

Capacitors: stacked metal fingers (MOM) on M2..M7, each layer at its routing pitch (the flow's
technology LEF) with the flow's per-length wire capacitance (the platform's setRC.tcl); a finger pair
at pitch p couples c/2 per um of a finger's length, so the layer gives c/(2p) per um^2.

Resistors: the kit has no resistor layer (its design rule manual has no resistor rules), so their
area is an assumption, stated in the table: a 500 ohm/square line 0.1 um wide at a 0.2 um pitch.

Logic: the cells that Yosys maps rtl/ocaclk7_ctrl.sv to (the flow's typical Liberty), divided by a
70 % placement density; the routed figure comes from the logic's flow.

Wire capacitors (`Cw*`, the plan's wire loads) are not components and take no area.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIN_PITCH_UM = 0.027      # FIN.S.1
GATE_PITCH_UM = 0.054     # GATE.S.1
GATE_L_NM = 20.0          # GATE.W.1: the gate is exactly 20 nm wide
LAYOUT_FACTOR = 2.0
MOM_LAYERS = ["M2", "M3", "M4", "M5", "M6", "M7"]
RES_SHEET = 500.0         # ohm per square, assumed (no resistor layer in the kit)
RES_WIDTH_UM, RES_PITCH_UM = 0.1, 0.2
LOGIC_DENSITY = 0.70
BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "div23", "clkbuf", "div2", "clkdly", "halfbuf"]
MMD_STAGES = 4            # mmd: four div23 cells and the extension logic (cells/mmd.sp)


class Garbled(Exception):
    """A netlist, LEF or RC file that cannot be read as one."""


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number, or the leading number of an expression such as {22p*cscale}."""
    match = re.match(r"\{?\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise Garbled(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subckts(paths):
    """{name: [lines]} of every .subckt in the files, continuation lines joined, comments dropped."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise Garbled(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                subckts[current] = []
            elif head == ".ends":
                if current is None:
                    raise Garbled(f"{path}: .ends outside a subckt")
                current = None
            elif current is not None:
                subckts[current].append(line)
        if current is not None:
            raise Garbled(f"{path}: .subckt {current} has no .ends")
    return subckts


def params(words):
    return {key.lower(): value for key, value in (w.split("=", 1) for w in words if "=" in w)}


def flatten(name, subckts, count=1.0, out=None, skip=()):
    """Devices of subckt `name`, flattened (instances of the subckts in `skip` left out):
    {'fets': [(nfin, l_nm, units)], 'caps': [farads], 'res': [ohms]}."""
    if name not in subckts:
        raise Garbled(f"no subckt {name}")
    out = out if out is not None else {"fets": [], "caps": [], "res": []}
    for line in subckts[name]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            p = params(words)
            if "nfin" not in p or "l" not in p:
                raise Garbled(f"{name}: a transistor without nfin or l: {line}")
            units = count * float(p.get("m", 1))
            out["fets"].append((float(p["nfin"]), number(p["l"]) * 1e9, units))
        elif kind == "C":
            if words[0].lower().startswith("cw"):
                continue          # a wire load, not a component
            out["caps"].extend([number(words[3])] * int(count))
        elif kind == "R":
            out["res"].extend([number(words[3])] * int(count))
        elif kind == "X":
            child = [w for w in words[1:] if "=" not in w][-1]
            if child not in skip:
                flatten(child, subckts, count * float(params(words).get("m", 1)), out, skip)
        elif kind in "VIEBG":
            raise Garbled(f"{name}: a source inside a cell: {line}")
    return out


def fet_area_um2(nfin, l_nm, units):
    gates = max(1, round(l_nm / GATE_L_NM))
    return units * (nfin + 2) * FIN_PITCH_UM * (gates + 1) * GATE_PITCH_UM * LAYOUT_FACTOR


def read_pitches(lef):
    """{layer: pitch um} of the routing layers of a technology LEF."""
    pitches, layer = {}, None
    for line in pathlib.Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == layer:
            layer = None
        elif layer and words[:1] == ["PITCH"] and layer not in pitches:
            pitches[layer] = float(words[-2] if words[-1] == ";" else words[-1].rstrip(";"))
    return pitches


def read_wire_cap(setrc):
    """{layer: fF/um} from a set_layer_rc file."""
    caps = {}
    for line in pathlib.Path(setrc).read_text().splitlines():
        match = re.match(r"\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+\S+\s+-capacitance\s+(\S+)", line)
        if match:
            caps[match.group(1)] = float(match.group(2))
    return caps


def mom_density(pitches, caps, layers=MOM_LAYERS):
    """fF/um^2 of fingers on every listed layer; Garbled where a layer's pitch or capacitance is missing."""
    missing = [layer for layer in layers if layer not in pitches or layer not in caps or caps[layer] <= 0]
    if missing:
        raise Garbled(f"no pitch or capacitance for {', '.join(missing)}")
    return sum(caps[layer] / (2.0 * pitches[layer]) for layer in layers)


def res_area_um2(ohms):
    squares = ohms / RES_SHEET
    return squares * RES_WIDTH_UM * RES_PITCH_UM


def logic_area_um2(flow_home):
    """Area of the mapped cells of the logic (Yosys, typical Liberty), and the cell count."""
    libdir = pathlib.Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    libs = sorted(libdir.glob("asap7sc7p5t_*_RVT_TT_nldm_2*.lib*"))
    if not libs:
        raise Garbled(f"no typical RVT Liberty under {libdir}")
    with tempfile.TemporaryDirectory() as tmp:
        plain = []
        for lib in libs:
            target = pathlib.Path(tmp) / lib.name.replace(".gz", "")
            if lib.suffix == ".gz":
                import gzip
                target.write_bytes(gzip.decompress(lib.read_bytes()))
            else:
                target.write_bytes(lib.read_bytes())
            plain.append(target)
        reads = "; ".join(f"read_liberty -lib {p}" for p in plain)
        script = (f"{reads}; read_slang -I {ROOT / 'rtl'} {ROOT / 'rtl' / 'ocaclk7_ctrl.sv'}; "
                  f"synth -top ocaclk7_ctrl -flatten; dfflibmap -liberty {plain[0]} "
                  + " ".join(f"-liberty {p}" for p in plain[1:])
                  + "; abc " + " ".join(f"-liberty {p}" for p in plain)
                  + "; opt_clean; stat " + " ".join(f"-liberty {p}" for p in plain))
        run = subprocess.run(["yosys", "-q", "-p", script, "-l", f"{tmp}/yosys.log"], capture_output=True, text=True,
                             env=dict(os.environ, TMPDIR="/tmp"))
        log = pathlib.Path(f"{tmp}/yosys.log").read_text() if pathlib.Path(f"{tmp}/yosys.log").exists() else ""
    if run.returncode != 0:
        raise Garbled(f"yosys failed: {run.stderr.strip()[-400:]}")
    area = re.findall(r"Chip area for (?:module|top module) '\\?ocaclk7_ctrl':\s*([0-9.]+)", log)
    cells = re.findall(r"^\s*(\d+)\s+(?:[0-9.]+\s+)?cells\s*$", log, re.M) or re.findall(r"Number of cells:\s*(\d+)", log)
    if not area or not cells:
        raise Garbled("yosys printed no chip area or cell count")
    return float(area[-1]), int(cells[-1])


def estimate(cells_dir=ROOT / "cells", flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    platform = pathlib.Path(flow_home) / "platforms" / "asap7"
    density = mom_density(read_pitches(platform / "lef" / "asap7_tech_1x_201209.lef"), read_wire_cap(platform / "setRC.tcl"))
    subckts = read_subckts(sorted(pathlib.Path(cells_dir).glob("*.sp")))
    rows = []
    for block in BLOCKS + ["mmd"]:
        if block == "div23":
            parts = flatten(block, subckts, count=MMD_STAGES)       # the mmd holds four
        elif block == "halfbuf":
            parts = flatten(block, subckts, count=2)                 # one for each tree
        elif block == "mmd":
            parts = flatten(block, subckts, skip={"div23"})          # its extension logic alone
        else:
            parts = flatten(block, subckts)
        fets = sum(fet_area_um2(*f) for f in parts["fets"])
        caps = sum(parts["caps"]) * 1e15 / density
        res = sum(res_area_um2(r) for r in parts["res"])
        rows.append(dict(block={"div23": f"div23 x{MMD_STAGES}", "halfbuf": "halfbuf x2", "mmd": "mmd extension"}.get(block, block),
                         devices=sum(f[2] for f in parts["fets"]), fins=sum(f[0] * f[2] for f in parts["fets"]),
                         fet_um2=fets, cap_pf=sum(parts["caps"]) * 1e12, cap_um2=caps,
                         res_mohm=sum(parts["res"]) / 1e6, res_um2=res))
    return density, rows


def render(density, rows, logic):
    lines = ["# ocaclk7 area estimate",
             "",
             "Generated by `model/area.py` (`make area`); rerun it to change this file. An estimate, never gated:",
             "no block of ocaclk7 is drawn on this kit. The method is in the generator's opening text; in short:",
             "",
             f"- transistors: m·(nfin + 2)·{FIN_PITCH_UM * 1000:.0f} nm × (L/20 nm + 1)·{GATE_PITCH_UM * 1000:.0f} nm each, "
             f"times {LAYOUT_FACTOR:g} for wells, taps, contacts and routing (fin and gate pitch: ASAP7 design rule manual, "
             "rules FIN.S.1 and GATE.S.1; the gate is exactly 20 nm, rule GATE.W.1, so a longer device is gates in series);",
             f"- capacitors: metal fingers on {MOM_LAYERS[0]}..{MOM_LAYERS[-1]} at **{density:.1f} fF/µm²**, from each layer's "
             "routing pitch (the flow's asap7 technology LEF) and per-length wire capacitance (the flow's asap7 "
             "`setRC.tcl`), c/(2p) a layer; placed beside the devices, not over them;",
             f"- resistors: the kit has no resistor layer, so they are an **assumption**: {RES_SHEET:g} Ω/□, "
             f"{RES_WIDTH_UM:g} µm lines at {RES_PITCH_UM:g} µm pitch;",
             f"- logic: Yosys's mapped cells of `rtl/ocaclk7_ctrl.sv` on the flow's typical RVT Liberty, at "
             f"{LOGIC_DENSITY:.0%} placement density (not the routed figure).",
             "",
             "Wire capacitors (the plan's wire loads) take no area. `div23` is counted four times, as the `mmd` "
             "holds it; the `mmd` row is its extension logic alone.",
             "",
             "| Block | Transistors (units) | Fins | Transistor area (µm²) | Capacitance (pF) | Capacitor area (µm²) "
             "| Resistance (MΩ) | Resistor area (µm², assumed) | Total (µm²) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    total = 0.0
    for row in rows:
        area = row["fet_um2"] + row["cap_um2"] + row["res_um2"]
        total += area
        lines.append(f"| `{row['block']}` | {row['devices']:.0f} | {row['fins']:.0f} | {row['fet_um2']:.1f} | "
                     f"{row['cap_pf']:.3f} | {row['cap_um2']:.1f} | {row['res_mohm']:.3f} | {row['res_um2']:.1f} | {area:.1f} |")
    if logic is not None:
        cells_area, count = logic
        placed = cells_area / LOGIC_DENSITY
        total += placed
        lines.append(f"| logic (`ocaclk7_ctrl`, {count} cells) | | | {cells_area:.1f} (cells) | | | | | {placed:.1f} |")
    lines.append(f"| **all** | | | | | | | | **{total:.0f}** |")
    lines.append("")
    side = math.sqrt(total)
    lines.append(f"In all about {total:.0f} µm², a square of {side:.0f} µm a side before the blocks' spacing and the "
                 "supply rails. The loop filter's integrating capacitor C1 (22 pF) is the largest single item; a "
                 "thin-oxide MOS capacitor there would be several times denser but leaks through its gate, which "
                 "the kit's models do not carry, so this estimate keeps metal capacitors throughout.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "area.md"))
    args = parser.parse_args(argv)
    try:
        density, rows = estimate()
        logic = logic_area_um2(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    except (Garbled, OSError) as error:
        print(f"area.py: FAILED: {error}", file=sys.stderr)
        return 1
    text = render(density, rows, logic)
    pathlib.Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
