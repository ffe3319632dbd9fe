"""The ring's band table against a ring left to settle: one point of `vco_table.csv` (a `vco` bench run)
run again for 60 ns from the operating point's start, its last periods timed (outside CI).

    python3 benches/ringcheck.py --corner ss --table build/tables/vco-ss/vco_table.csv --dir build/ringcheck-ss
"""

import argparse
import pathlib
import sys

import numpy as np

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]

from spice import OPTIONS, Failed, Runner, code_bits, emit, rises, wrdata  # noqa: E402
import outstage  # noqa: E402
import ring  # noqa: E402

STOP_NS = 60.0
STEP = "2p"        # at 4 ps a run this long stops on pbf (doc/notes/loop-ring-start.md)
TIMED = 8          # the last periods timed


def table_point(path, code, volts):
    """The frequency (Hz) that a vco_table.csv gives at band `code` and the column of vctrl `volts`."""
    lines = pathlib.Path(path).read_text().split("\n")
    head = lines[0].split(",")
    column = [k for k, name in enumerate(head) if name == f"f_at_{volts:.4f}V_hz"]
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    row = [r for r in rows if r[0] == str(code)]
    if not column or len(row) != 1:
        raise Failed(f"{path} has no band {code} at {volts:.4f} V")
    return float(row[0][column[0]])


def settled_run(runner, code, volts, name="ring_settled"):
    """The ring's mean period over its last TIMED periods of a STOP_NS run started as the operating
    point leaves it (vring above its running level), and every period of the run (s)."""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(code_bits(code)))
    bias = runner.bias if runner.bias is not None else runner.set_bias(ring.bias_point(runner))
    body = ring.RING_BODY.format(vctrl=volts, bands=bands, options=OPTIONS, bias=bias, hold=0, stage=outstage.ring_load(),
                                 start=ring.ring_start(code, runner.vdd))
    body += f"""
.tran {STEP} {STOP_NS}n 0 {STEP}
.control
run
wrdata {name}.txt v(outp) v(outn)
.endc
"""
    runner.run(name, body)
    t, (outp, outn) = wrdata(runner.dir / f"{name}.txt", 2)
    periods = np.diff(rises(t, outp - outn, 0.0))
    if len(periods) < 2 * TIMED:
        raise Failed(f"run {name}: {len(periods)} periods in {STOP_NS:g} ns")
    return float(np.mean(periods[-TIMED:])), periods


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--vctrl", type=float, default=0.20)
    parser.add_argument("--wire")
    args = parser.parse_args()
    runner = Runner(args)
    try:
        f_table = table_point(args.table, args.code, args.vctrl)
        period, periods = settled_run(runner, args.code, args.vctrl)
    except Failed as error:
        print(f"ringcheck.py at {runner.corner}: FAILED: {error}", file=sys.stderr)
        return 1
    f_settled = 1.0 / period
    emit("f_table_ghz", f_table / 1e9, f"band {args.code} at {args.vctrl:.2f} V, {args.table}")
    emit("f_settled_ghz", f_settled / 1e9, f"the same point after {STOP_NS:g} ns, its last {TIMED} periods")
    emit("f_first_ghz", 1e-9 / np.mean(periods[1:5]), "the same run's periods 2 to 5, as the old ring runs timed it")
    emit("table_error_pct", 100.0 * (f_table / f_settled - 1.0), "the table against the settled ring")
    print("run times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in runner.seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
