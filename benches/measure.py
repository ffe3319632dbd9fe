"""ocaclk7's measuring script: the entry of its command benches, which write the block and loop decks,
run them in ngspice and print figures.

    python3 benches/measure.py vco   [--corner C --dir D]
    python3 benches/measure.py vcomm [--corner C --dir D]
    python3 benches/measure.py loop  [--n N --corner C --dir D]   (N = 12..20, 20 by default)
    python3 benches/measure.py loop-deadpump --corner C --dir D   (the loop bench, pump disabled: a test case)

Under signoff the corner comes from its header and netlist (benches/spice.py); by hand, --corner and
--dir write the same kind of header. Figures are printed as `name = number`; a failed run exits
non-zero. Each bench lives in a module of its own (BENCHES below): ring.py (vco, vcomm), loopruns.py
(loop), modelbench.py (model), pump.py (pump), duty.py (duty), startup.py (startup), half.py (half), vreg.py (vreg), supplybench.py (supply).
"""

import argparse
import importlib
import pathlib
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

from spice import Failed, Runner  # noqa: E402

# Each bench: (module of benches/, its function of one Runner).
BENCHES = {
    "vco": ("ring", "vco_bench"),
    "vcomm": ("ring", "vco_mismatch"),
    "loop": ("loopruns", "loop_bench"),
    "loop-full": ("loopruns", "loop_full"),
    "loop-deadpump": ("loopruns", "loop_dead_pump"),
    "model": ("modelbench", "model_bench"),
    "pump": ("pump", "pump_bench"),
    "duty": ("duty", "duty_bench"),
    "startup": ("startup", "startup_bench"),
    "mmd_slow": ("mmdslow", "mmd_slow_bench"),
    "half": ("half", "half_bench"),
    "vreg": ("vreg", "vreg_bench"),
    "supply": ("supplybench", "supply_bench"),
}


# The benches that take the division ratio (--n).
DIVIDED = ("loop", "loop-full", "loop-deadpump")


def division_ratio(text):
    """--n: a whole N of the specification's 12..20."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"N must be a whole number, not {text!r}") from None
    if not 12 <= n <= 20:
        raise argparse.ArgumentTypeError(f"N must be from 12 to 20, not {n}")
    return n


def parse(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--wire", help="the wire-load header, for runs by hand")
    parser.add_argument("--n", type=division_ratio, help="the loop benches' division ratio, 12..20 (20 by default)")
    args = parser.parse_args(argv)
    if args.n is not None and args.bench not in DIVIDED:
        parser.error(f"--n is for the loop benches ({', '.join(DIVIDED)}), not {args.bench}")
    return args


def main():
    args = parse()
    runner = Runner(args)
    module, function = BENCHES[args.bench]
    options = {"n": args.n} if args.n is not None else {}
    try:
        getattr(importlib.import_module(module), function)(runner, **options)
    except Failed as error:
        print(f"measure.py {args.bench} at {runner.corner}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
