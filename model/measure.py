"""ocaclk7's measuring script: the entry of its command benches, which write the block and loop decks,
run them in ngspice and print figures.

    python3 model/measure.py vco   [--corner C --dir D]
    python3 model/measure.py vcomm [--corner C --dir D]
    python3 model/measure.py loop  [--corner C --dir D]

Under signoff the corner comes from its header and netlist (model/spice.py); by hand, --corner and
--dir write the same kind of header. Figures are printed as `name = number`; a failed run exits
non-zero. The benches live in their own modules: ring.py (vco, vcomm), loopruns.py (loop).
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from spice import Failed, Runner  # noqa: E402
from ring import vco_bench, vco_mismatch  # noqa: E402
from loopruns import loop_bench, loop_full  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=["vco", "vcomm", "loop", "loop-full"])
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--wire", help="the wire-load header, for runs by hand")
    args = parser.parse_args()
    runner = Runner(args)
    try:
        {"vco": vco_bench, "vcomm": vco_mismatch, "loop": loop_bench, "loop-full": loop_full}[args.bench](runner)
    except Failed as error:
        print(f"measure.py {args.bench} at {runner.corner}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
