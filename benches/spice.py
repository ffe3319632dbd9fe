"""ocaclk7's ngspice plumbing: the corner's header and cells around a deck, one run at a time, and
the readers of what a run prints or writes.

Under signoff (a command bench) the corner comes from $SIGNOFF_HEADER (models, temperature, vdd,
rscale, cscale, wire loads) and the cells from $SIGNOFF_NETLIST, and runs go in $SIGNOFF_DIR. By hand
or from make, --corner and --dir write the same kind of header with benches/corners.py.

Every ngspice run is checked: an error, an aborted run or a missing measurement raises Failed, never
a zero or a silent skip. Runs go one at a time (one thread each).
"""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import corners  # noqa: E402

FREF = 250e6           # reference frequency (specification)
N_LOOP = 20            # the loop bench's division ratio: 5 GHz
F_TARGET = FREF * N_LOOP
WINDOW = (0.20, 0.45)  # the fine control's window (architecture)
V_MID = 0.325          # its middle, where hold parks vctrl
BANDS = 16
ICP_CODE = 22          # pump DAC code at N = 20 (architecture: 22 uA)
STEP_PS = 100.0        # the reference phase step of the loop bench (specification's check)
START_TOLERANCE_PS = 20.0  # run B "started in lock": every edge before the step within this of run A's mean
# Every transient: ngspice's default charge tolerance (1e-14 C) is 10 to 100 times an ASAP7 node's
# charge, so its truncation-error control never cut the step and runs aborted ("timestep too small")
# just after the PFD fired; 1e-18 C restores the control (doc/notes/loop-chgtol.md).
OPTIONS = ".options method=trap chgtol=1e-18 vntol=1e-7"
# The settling run (no transistor oscillator in it): gear, whose damping the stiff 50 Ohm reference
# pin needs; trapezoidal runs of it stopped short at ff at 5 and 2 ps (doc/notes/loop-reference-breakpoint.md).
SETTLE_OPTIONS = ".options method=gear chgtol=1e-18"

# A "singular matrix" warning during gmin stepping is not among these: ngspice goes on to source
# stepping, and a solve that then fails ends in one of the messages below.
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|could not find|too (few|many) parameters|unknown subckt|"
                    r"is not a valid .* line")


# A transistor line of the kit: name, drain, gate, source, bulk, model, then its values.
TRANSISTOR = re.compile(r"(?i)^(n\S*)\s+(\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+)\b(.*)$")


def merge_parallel(text):
    """The netlist with each set of identical transistors in parallel written as one line: within a
    subcircuit, lines with the same four nodes, model and values (m aside) become the first of them
    with m = the sum of their m. At a corner without mismatch they are one device m times over, so the
    circuit's equations are the same with fewer device loads (doc/notes/bench-parallel-merge.md);
    mismatch runs take the netlist as written, where each instance keeps its own offset.
    Returns (text, transistor lines before, after)."""
    out, groups, before = [], {}, 0
    for line in text.replace("\n+", " ").split("\n"):
        bare = re.sub(r"\s\$.*|;.*", "", line).strip()
        head = bare.split()[0].lower() if bare else ""
        if head.startswith((".subckt", ".ends")):
            groups = {}
        match = TRANSISTOR.match(bare)
        if not match:
            out.append(line)
            continue
        before += 1
        m, rest = 1.0, []
        for value in match.group(3).split():
            if value.lower().startswith("m="):
                m *= float(value[2:])
            else:
                rest.append(value)
        key = (" ".join(match.group(2).lower().split()), tuple(sorted(v.lower() for v in rest)))
        if key in groups:
            groups[key][1] += m
        else:
            groups[key] = [f"{match.group(1)} {match.group(2)} {' '.join(rest)}".rstrip(), m]
            out.append(groups[key])
    lines = [item if isinstance(item, str) else item[0] + (f" m={item[1]:g}" if item[1] != 1 else "") for item in out]
    return "\n".join(lines), before, sum(not isinstance(item, str) for item in out)


class Failed(Exception):
    """A run that gives no trustworthy figure."""


class Runner:
    """Writes decks around the corner's header and cells, and runs them one at a time."""

    def __init__(self, args):
        if os.environ.get("SIGNOFF_HEADER"):
            self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.env = dict(os.environ)
        else:
            if not args.corner or not args.dir:
                raise SystemExit("measure.py: outside signoff, give --corner and --dir")
            self.dir = corners.write(args.corner, args.dir, args.wire).resolve()
            self.header, self.cells = self.dir / "header.spice", self.dir / "cells.spice"
            self.corner, self.vdd = args.corner, float(corners.corner(args.corner)["vdd"])
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir))
        self.dir.mkdir(parents=True, exist_ok=True)
        # Runs without mismatch take the netlist with its parallel identical transistors merged;
        # a run given its own cells (a mismatch seed) takes those as written.
        text, before, after = merge_parallel(self.cells.read_text())
        self.nominal = self.dir / "cells_merged.spice"
        self.nominal.write_text(f"* {self.cells.name} with parallel identical transistors merged (benches/spice.py, "
                                f"merge_parallel): {before} transistor lines written as {after}\n" + text + "\n")
        self.seconds = {}
        self.bias = None

    def set_bias(self, value):
        """The corner's bias operating point (ring.Bias), once found, for every ring run of this bench."""
        self.bias = value
        emit("nbias_v", value.nbias, "the transistor bias's operating point, loaded by the regulator and the ring")
        return value

    def deck(self, name, body, includes=(), cells=None):
        lines = [f"* ocaclk7 {name} at corner {self.corner} (written by benches/measure.py)",
                 f'.include "{self.header}"', f'.include "{cells or self.nominal}"']
        lines += [f'.include "{ROOT / part}"' for part in includes]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def run(self, name, body, includes=(), cells=None):
        """Run one deck; return its log text. Raises Failed on any ngspice error."""
        path = self.dir / f"{name}.sp"
        path.write_text(self.deck(name, body, includes, cells))
        start = time.time()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, env=self.env,
                              capture_output=True, text=True)
        self.seconds[name] = time.time() - start
        log = done.stdout + done.stderr
        (self.dir / f"{name}.log").write_text(log)
        bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
        if done.returncode != 0 or bad:
            raise Failed(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {self.dir / name}.log")
        return log

    def values(self, log, names):
        """The printed `name = number` values that a run must give; Failed if one is missing."""
        found = {}
        for name in names:
            match = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
            if not match:
                raise Failed(f"the run printed no value for {name}")
            found[name] = float(match[-1])
        return found


def emit(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    ; {note}" if note else ""))
    sys.stdout.flush()


def rises(t, v, level):
    """Times at which v rises through level, by linear interpolation between the run's points."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def wrdata(path, count):
    """Columns of an ngspice wrdata file: time, then each vector (wrdata repeats the time column)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise Failed(f"{path} has not the {count} vectors asked for")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def short_stop(tag, error):
    """Where a rung of a ladder stopped, for the bench's output: the time ngspice reached and the rung's
    own log, which keeps ngspice's words (the output names the rung; its figures come from the rung
    that ran to its end)."""
    reached = re.search(r"time = ([-+0-9.eE]+)", str(error))
    where = f"at {float(reached.group(1)) * 1e9:.3f} ns" if reached else "before its end"
    return f"{where}; its log {tag}.log"


def ladder(runner, name, body, includes, steps):
    """Run a deck at the first largest step of `steps` with which it runs to its end: a run that
    aborts ("timestep too small", doc/notes/loop-chgtol.md) is made again with the next, smaller
    step; the last one's failure stands. Returns the name of the run that ended well."""
    for k, step in enumerate(steps):
        tag = name if k == 0 else f"{name}_{step}"
        try:
            runner.run(tag, body.replace("STEP", step).replace(f"wrdata {name}.txt", f"wrdata {tag}.txt"), includes)
            return tag
        except Failed as error:
            if k == len(steps) - 1 or "Transient op failed" in str(error):
                raise  # the operating point does not depend on the step: a smaller one would fail the same
            print(f"run {tag} stopped short at a {step} step ({short_stop(tag, error)}); again with {steps[k + 1]}")


def finer(runner, name, body, options, cells=None):
    """Run a deck whose text holds OPTIONS with the first of `options` with which it runs to its end,
    the later ones named NAME_fine; the last one's failure stands. Returns the run's name."""
    for k, option in enumerate(options):
        tag = name if k == 0 else f"{name}_fine"
        try:
            runner.run(tag, body.replace("OPTIONS", option).replace(f"wrdata {name}.txt", f"wrdata {tag}.txt"), cells=cells)
            return tag
        except Failed as error:
            if k == len(options) - 1:
                raise
            print(f"run {tag} stopped short ({short_stop(tag, error)}); again with {options[k + 1]}")


def subcircuits(text):
    """{name: (ports, nodes, [(instance, subcircuit)])} of a netlist text's subcircuits."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = re.sub(r"\s\$.*|;.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1].lower(), ([w.lower() for w in words[2:] if "=" not in w], set(), []))
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "nrcx":
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if head[0] == "x":
                current[1].update(nodes[:-1])
                current[2].append((head, nodes[-1]))
            else:
                current[1].update(nodes[:4] if head[0] == "n" else nodes[:2])
    return found


def inner_nodes(parts, name, prefix):
    """Every node inside subcircuit `name` and below it, as prefix.node, less its ports and supplies."""
    ports, nodes, instances = parts[name]
    found = [prefix + node for node in sorted(nodes - set(ports) - {"vdd", "vss", "0"})]
    for instance, model in instances:
        if model in parts:
            found += inner_nodes(parts, model, f"{prefix}{instance}.")
    return found


def node_voltages(log):
    """{node: volts} of a `print all` after an operating point (branch currents left out)."""
    return {name: float(value) for name, value in re.findall(r"(?m)^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log)
            if "#" not in name}
