"""The `logic` bench: the logic's self-checking bench around the real-number models, then its reset test.

    python3 tb/logic.py [--dir D] [--params P]

Builds tb/ocaclk7_tb.sv with rtl/ocaclk7_ctrl.sv and rnm/ in Verilator (--binary --timing), runs each
case of the logic bench as its own run and prints a line for each, then one cold start in Icarus
(the same sources, -g2012), then `failures = N` (failed checks and assertions over all cases) and
`reset_unknowns = N` from the reset test (tb/reset.py). Parameters: tb/ocaclk7_params_tt.svh, the
models' parameters at tt. Exits non-zero when a simulation can't be built or run, or a case prints
no result.
"""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import rnmparams  # noqa: E402
from rnmrun import INCLUDE, build_icarus, build_verilator, run  # noqa: E402
from spice import Failed  # noqa: E402

PARAMS = ROOT / "tb" / "ocaclk7_params_tt.svh"
INSIDE, BEYOND = 0.02, 0.05  # reach cases: N this far inside or beyond the band table's reach


def curve(fit, v, lo, hi, v_mid):
    x = min(max(v, lo), hi) - v_mid
    return fit[0] + fit[1] * x + fit[2] * x * x + fit[3] * x ** 3


def reach_cases(params):
    """(label, n, scale, beyond): N at each end of the range, the band table scaled so that N sits
    INSIDE within or BEYOND past its reach (code 15 at the window's bottom, code 0 at its top)."""
    p = rnmparams.read(params)
    lo, hi = p["window"]
    f_slow = curve(p["band_fit"][15], lo, lo, hi, p["v_mid"])
    f_fast = curve(p["band_fit"][0], hi, lo, hi, p["v_mid"])
    return [("N = 12 beyond the slowest band", 12, (1 + BEYOND) * 12 * p["fref"] / f_slow, True),
            ("N = 12 just inside the slowest band", 12, (1 - INSIDE) * 12 * p["fref"] / f_slow, False),
            ("N = 20 beyond the fastest band", 20, (1 - BEYOND) * 20 * p["fref"] / f_fast, True),
            ("N = 20 just inside the fastest band", 20, (1 + INSIDE) * 20 * p["fref"] / f_fast, False)]


def rail(result):
    """The cold start's rail against its first search window, in words."""
    lead = result.get("rail_lead_ns")
    if not isinstance(lead, float):
        raise Failed(f"a cold start printed no rail_lead_ns: {result}")
    if lead >= 0:
        return f"vreg within 1 % {lead:.0f} ns before the first search window"
    return f"vreg not within 1 % until {-lead:.0f} ns after the first search window opened"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--include", default=str(INCLUDE), help="where ocaclk7_tables.svh is (rtl/)")
    args = parser.parse_args()
    workdir = pathlib.Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    failures = 0

    def show(label, result, notes):
        nonlocal failures
        failures += int(result["fails"])
        state = "pass" if result["fails"] == 0 else f"FAIL ({int(result['fails'])} checks)"
        print(f"{label}: {state}", flush=True)
        for note in notes[:8]:
            print(f"    {note}")
        if len(notes) > 8:
            print(f"    ... {len(notes) - 8} more")

    try:
        sim = build_verilator(args.params, workdir, args.include)
        for n in range(12, 21):
            r, notes = run(sim, "cold", n=n)
            show(f"cold start N = {n:2d}: lock {r['lock_us']:.3f} us, vctrl {r['vctrl_v']:.4f} V, band {int(r['band'])}, "
                 f"icode {int(r['icode'])}, {rail(r)}", r, notes)
        for label, n, scale, beyond in reach_cases(args.params):
            r, notes = run(sim, "reach", n=n, scale=f"{scale:.6f}", fail=int(beyond))
            if beyond:
                text = (f"cal_fail at {r['cal_fail_us']:.3f} us, band {int(r['band'])}, "
                        f"{int(r['changes'])} flag changes in 20 us")
            else:
                text = f"lock {r['lock_us']:.3f} us, vctrl {r['vctrl_v']:.4f} V, band {int(r['band'])}"
            show(f"reach: {label} (band table x {scale:.4f}): {text}", r, notes)
        r, notes = run(sim, "sweep", n=20)
        show(f"DR-1: fb swept -50..+50 ps of ref over 10 000 cycles in lock at N = 20: "
             f"{int(r['lol_events'])} lol or unlock events", r, notes)
        r, notes = run(sim, "refstop", n=20)
        show(f"DR-5: reference stops in lock at N = 20: lock {int(r['lock'])}, lol {int(r['lol'])} "
             f"{r['seen_ns']:.0f} ns after the stop", r, notes)
        r, notes = run(sim, "fbabsent", n=20)
        show(f"DR-5: divided clock absent during the search: cal_fail at {r['cal_fail_us']:.3f} us, "
             f"{int(r['locks'])} locks", r, notes)
        for err in (-1, 1):
            r, notes = run(sim, "steady", n=20, err=err)
            show(f"second review, case 1: ring pinned 1 % {'slow' if err < 0 else 'fast'} in lock at N = 20: "
                 f"lol {int(r['lol'])} after {r['seen_us']:.3f} us", r, notes)
        r, notes = run(sim, "nwrite", n=16)
        show(f"N written mid-search (16 -> 20): lock {r['lock_after_write_us']:.3f} us after the write, "
             f"band {int(r['band'])}", r, notes)
        r, notes = run(sim, "reset", n=16)
        show(f"reset mid-search at N = 16: lock {r['lock_after_reset_us']:.3f} us after the release", r, notes)
        r, notes = run(sim, "badn", n=16)
        show(f"out-of-range N refused (21, 11, 0, 255, 36) in lock at N = 16: {int(r['events'])} "
             f"restart or unlock events", r, notes)
        r, notes = run(sim, "override", n=16)
        show(f"band and Icp overrides at N = 16: band {int(r['band'])} (search found {int(r['found'])}), "
             f"icode {int(r['icode'])}, lock {r['lock_us']:.3f} us", r, notes)
        r, notes = run(sim, "bandlock", n=16)
        show(f"DR-23: band override set and cleared in lock at N = 16: band {int(r['band'])} kept "
             f"(search found {int(r['found'])}), {int(r['events'])} events after the override ended", r, notes)
        r, notes = run(sim, "half", n=20)
        show(f"half_en raised and lowered in lock at N = 20: {int(r['half_rises'])} clk_half rises in "
             f"{int(r['clk_edges'])} clk edges, {int(r['bad_pulses'])} pulses not one period, "
             f"{int(r['parked_rises'])} rises parked, {int(r['events'])} events", r, notes)
        vvp = build_icarus(args.params, workdir, args.include)
        r, notes = run(vvp, "cold", n=16)
        show(f"Icarus: cold start N = 16: lock {r['lock_us']:.3f} us, vctrl {r['vctrl_v']:.4f} V, "
             f"band {int(r['band'])}, {rail(r)}", r, notes)
    except (Failed, OSError, subprocess.SubprocessError) as error:
        print(f"logic.py: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")

    reset = ROOT / "tb" / "reset.py"
    if not reset.is_file():
        print("logic.py: tb/reset.py is not there: no reset_unknowns", file=sys.stderr)
        return 0
    sys.path.insert(0, str(ROOT / "tb"))
    import reset as reset_test  # noqa: E402
    try:
        unknowns = reset_test.run(workdir / "reset")
    except (RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"logic.py: the reset test failed to run: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {int(unknowns)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
