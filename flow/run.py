"""The `flow` bench: ocaclk7_ctrl through the stock OpenROAD flow on asap7, then its figures.

    python3 flow/run.py [WORKDIR]

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` step by step (synth, floorplan,
place, cts, route, finish; never lvs, which fails as installed) with WORK_HOME in WORKDIR/orfs
(WORKDIR: the argument, else $SIGNOFF_DIR), so nothing is written under $FLOW_HOME or the
repository. NUM_CORES: the environment's, else 1. Then reads the
flow's own reports and prints

    route_violations = N     the detailed router's count (5_2_route.json)
    setup_slack_ns = X       worst over the slow and fast corners of the final report
    hold_slack_ns = Y        the same for hold

The corners' slacks come from 6_finish_corners.rpt (flow/corner_slack.tcl, run by the final
report), each corner named, and must agree with the worst over corners in the final report's
metrics (6_report.json). A step that fails, a report missing or unread, or a corner missing
exits non-zero with what was missing; no figure is printed then.
"""

import argparse
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ocaclk7_ctrl"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")  # CORNERS of flow/config.mk
AGREE_NS = 1e-5  # the corner report (0.1 fs printed) against the metrics' full figure


class FlowError(Exception):
    """A step failed, or a report is missing, unread or short of a corner."""


def parse_corner_slack(text, corners=CORNERS, source="6_finish_corners.rpt"):
    """({corner: (setup_ns, hold_ns)}, unit_s) from flow/corner_slack.tcl's report: a line
    `time_unit_s U`, then one line `CORNER setup X hold Y` a corner, in the unit U. Comment
    lines start with #. Every corner in `corners` must be there, once; any other line fails."""
    unit = None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source} line {number}: {line.strip()!r}"
        if words[0] == "time_unit_s" and len(words) == 2:
            if unit is not None:
                raise FlowError(f"{where}: a second time unit")
            unit = _number(words[1], where)
            if unit <= 0:
                raise FlowError(f"{where}: not a time unit")
        elif len(words) == 5 and words[1] == "setup" and words[3] == "hold":
            if unit is None:
                raise FlowError(f"{where}: a slack before the time unit")
            if words[0] in found:
                raise FlowError(f"{where}: corner {words[0]} given twice")
            found[words[0]] = tuple(_slack(w, where) * unit * 1e9 for w in (words[2], words[4]))
        else:
            raise FlowError(f"{where}: not a corner's slack line")
    if unit is None:
        raise FlowError(f"{source}: no time unit")
    missing = [c for c in corners if c not in found]
    if missing:
        raise FlowError(f"{source}: corner {', '.join(missing)} missing (has {', '.join(found) or 'none'})")
    extra = [c for c in found if c not in corners]
    if extra:
        raise FlowError(f"{source}: corner {', '.join(extra)} not among {', '.join(corners)}")
    return found, unit


def worst_slack(by_corner):
    """(setup_ns, hold_ns): the least of each over the corners."""
    if not by_corner:
        raise FlowError("no corner to take the worst slack of")
    return (min(s for s, _ in by_corner.values()), min(h for _, h in by_corner.values()))


def parse_metrics(text, keys, source):
    """The values of `keys` in one of the flow's metrics files (JSON), each a finite number."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"{source}: not JSON ({err})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{source}: not a metrics object")
    values = []
    for key in keys:
        if key not in data:
            raise FlowError(f"{source}: {key} missing")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{source}: {key} = {value!r} is not a number")
        values.append(value)
    return values


def parse_route_violations(text, source="5_2_route.json"):
    """The detailed router's violation count after its last iteration."""
    (count,) = parse_metrics(text, ["detailedroute__route__drc_errors"], source)
    if count != int(count) or count < 0:
        raise FlowError(f"{source}: detailedroute__route__drc_errors = {count!r} is not a count")
    return int(count)


def check_agreement(setup_ns, hold_ns, metrics_text, unit_s, source="6_report.json"):
    """The corners' worst must be the final report's own worst over corners (its metrics, in
    the report's time unit)."""
    setup, hold = parse_metrics(metrics_text, ["finish__timing__setup__ws", "finish__timing__hold__ws"], source)
    for name, ours, theirs in (("setup", setup_ns, setup), ("hold", hold_ns, hold)):
        if abs(ours - theirs * unit_s * 1e9) > AGREE_NS:
            raise FlowError(f"{source}: worst {name} slack {theirs * unit_s * 1e9:.6f} ns differs from the "
                            f"corners' worst {ours:.6f} ns")


def figures(work_home):
    """(route_violations, setup_slack_ns, hold_slack_ns) from a finished run's reports."""
    reports = work_home / "reports" / "asap7" / DESIGN / "base"
    logs = work_home / "logs" / "asap7" / DESIGN / "base"
    corner_text = _read(reports / "6_finish_corners.rpt")
    by_corner, unit = parse_corner_slack(corner_text, source=str(reports / "6_finish_corners.rpt"))
    setup, hold = worst_slack(by_corner)
    check_agreement(setup, hold, _read(logs / "6_report.json"), unit,
                    source=str(logs / "6_report.json"))
    violations = parse_route_violations(_read(logs / "5_2_route.json"), source=str(logs / "5_2_route.json"))
    return violations, setup, hold


def run_flow(work_home, cores):
    """The flow's steps in order, each its own make; a step that fails stops the run."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the stock OpenROAD flow (no Makefile there)")
    if work_home.exists():
        shutil.rmtree(work_home)  # a run of its own: no step may count as done from an older one
    work_home.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    for step in STEPS:
        log = work_home.parent / f"flow-{step}.log"
        with open(log, "w") as out:
            done = subprocess.run(["make", "-f", str(pathlib.Path(flow_home) / "Makefile"),
                                   f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
                                   f"NUM_CORES={cores}", step],
                                  cwd=work_home, env=env, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode:
            tail = log.read_text(errors="replace").splitlines()[-15:]
            raise FlowError(f"flow step {step} failed (exit {done.returncode}); log {log}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of a run already in WORKDIR/orfs, run nothing")
    args = parser.parse_args()
    if not args.workdir:
        parser.error("no work folder: give one, or set SIGNOFF_DIR")
    work_home = pathlib.Path(args.workdir).resolve() / "orfs"
    # one core unless told: the sign-off runs other benches beside the flow and counts CPU time, which
    # the flow's idle worker threads add to (7.8 CPU-minutes on two, 5.5 on one)
    cores = os.environ.get("NUM_CORES") or "1"
    try:
        if not args.reports_only:
            run_flow(work_home, int(cores))
        violations, setup, hold = figures(work_home)
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


def _read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as err:
        raise FlowError(f"report {path} missing ({err.strerror})") from None


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {word!r} is not finite")
    return value


def _slack(word, where):
    """A slack as printed; OpenSTA's 'no path' (about 1e30) counts as no timing at all."""
    value = _number(word, where)
    if abs(value) >= 1e20:
        raise FlowError(f"{where}: {word} means no path was timed")
    return value


if __name__ == "__main__":
    sys.exit(main())
