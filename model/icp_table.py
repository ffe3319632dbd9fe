"""The pump's table of N and found band, and the band search's end stops, for the logic:
writes rtl/ocaclk7_tables.svh from a band table of the transistor ring at tt.

    python3 model/icp_table.py TABLE.csv --source "RUN" [--v-hold V] [--icp-lsb A]
                               [--corner-params ss/ocaclk7_params.svh --corner-params ff/...] [--out PATH]

TABLE.csv is the vco bench's vco_table.csv at tt: a header, then for each band code 0..15 its frequency
(Hz) at four vctrl points across the window (columns named f_at_<v>V_hz). Each band becomes the cubic of
ring.cubic_through.

The loop gain Icp R (Kv/f) fref has no N in it (DR-18), so each entry follows the ring's Kv/f at that
N's lock point in that band, never Icp prop. to N: the code is the one whose bandwidth by loop.py's
equations (R, C1, C2 at their tt values) comes nearest the 8 MHz aim with a phase margin of at least 60
degrees (DR-10). The two bands of tt's final count for N take tt's Kv/f at N's lock point. The other
bands are kept for N only at other corners, and the band's offset from tt's tells them apart: with the
model bench's parameter files of ss and ff, the band each corner keeps for N takes that corner's loop
gain a code unit (Kv/f times its pump unit) at its lock point, and the bands between take it
interpolated; with tt alone, a band takes tt's Kv/f at N's lock point, or at the window edge nearest.

End stops (DR-7), judged on the 128-cycle count of fb edges at hold's level of vctrl, c = 128 f(v_hold) /
(N f_ref): N is within code 0's reach while f(0.45 V) >= N f_ref, i.e. c >= 128 f0(v_hold) / f0(0.45 V);
REACH_FAST_MIN is that bound, rounded down (a count one short is still read as reachable). Likewise N is
within code 15's reach while c <= 128 f15(v_hold) / f15(0.20 V): REACH_SLOW_MAX, rounded up. With other
corners, the most lenient bound over all of them.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from spice import BANDS, FREF, ROOT, WINDOW, Failed  # noqa: E402
from ring import cubic, cubic_slope, cubic_through  # noqa: E402
import loop  # noqa: E402

N_RANGE = range(12, 21)
BW_AIM = 8e6          # the specification's aim; target 5..10 MHz, limits 4..12
PM_MIN = 60.0         # our target (the row's limit is 55)
CODES = range(1, 64)  # the pump DAC's 6 bits; code 0 is no pump
R, C1, C2 = 8e3, 22e-12, 0.44e-12   # cells/lpf.sp at tt
ICP_LSB = 1e-6        # the DAC's unit (architecture); the pump bench measures it
SEARCH_W = 32         # the search's binary steps' window (DR-2)
COUNT_WINDOW = 128    # the search's final count (DR-2)
OUT = ROOT / "rtl" / "ocaclk7_tables.svh"
V_HOLD_TT = 0.4643 * 0.70  # hold's level by design; the pump's operating point gives the measured one


def read_band_table(path):
    """(points, table): the vctrl points (V) and the 16 x points frequencies (Hz) of a vco_table.csv;
    Failed on a missing file, a garbled line, a band missing or curves that are not monotonic."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Failed(f"no band table at {path}")
    lines = [line.strip() for line in path.read_text().strip().split("\n") if line.strip()]
    head = lines[0].split(",")
    try:
        points = np.array([float(name.removeprefix("f_at_").removesuffix("V_hz")) for name in head[1:]])
        rows = {int(line.split(",")[0]): [float(x) for x in line.split(",")[1:]] for line in lines[1:]}
    except ValueError as error:
        raise Failed(f"{path}: a garbled line ({error})") from None
    if head[0] != "code" or len(points) < 2 or sorted(rows) != list(range(BANDS)) \
            or any(len(row) != len(points) for row in rows.values()):
        raise Failed(f"{path}: not a band table of {BANDS} codes at {len(points)} vctrl points")
    table = np.array([rows[code] for code in range(BANDS)])
    if not (np.all(np.isfinite(table)) and np.all(table > 0) and np.all(np.diff(table, axis=1) > 0)
            and np.all(np.diff(table, axis=0) < 0)):
        raise Failed(f"{path}: frequencies must be positive, rise with vctrl and fall with the code")
    return points, table


def lock_point(fit, target):
    """vctrl where the band's cubic gives target, clamped to the window (the nearer edge if out of reach)."""
    low, high = WINDOW
    if target <= cubic(fit, low):
        return low
    if target >= cubic(fit, high):
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if cubic(fit, middle) < target else (low, middle)
    return 0.5 * (low + high)


def icp_for_aim(kvf, n, r=R, c1=C1, c2=C2, aim=BW_AIM):
    """The pump current (A) whose loop, by loop.py's equations, has its -3 dB bandwidth at the aim for a
    ring of this Kv/f (1/V) locked at n f_ref, with these R, C1 and C2."""
    def bw(icp):
        return loop.figures(loop.Loop(icp=icp, r=r, c1=c1, c2=c2, kv=kvf * n * FREF, n=n))["bw_hz"]

    return math.exp(brentq(lambda x: math.log(bw(math.exp(x)) / aim), math.log(1e-9), math.log(1e-3), xtol=1e-6))


def pick_code(kvf, n, icp_lsb=ICP_LSB, r=R, c1=C1, c2=C2, aim=BW_AIM, pm_min=PM_MIN):
    """(code, bandwidth Hz, phase margin deg): the pump code whose loop comes nearest the aim with
    at least pm_min of margin, for a ring of this Kv/f (1/V) locked at n f_ref. The loop depends on
    Icp and Kv only through Icp Kv / N = Icp (Kv/f) f_ref, so the current that meets the aim is solved
    once and the two codes beside it are judged."""
    def at(icp):
        return loop.figures(loop.Loop(icp=icp, r=r, c1=c1, c2=c2, kv=kvf * n * FREF, n=n))

    icp_aim = icp_for_aim(kvf, n, r, c1, c2, aim)
    best = None
    for code in sorted({max(CODES[0], min(CODES[-1], c)) for c in (math.floor(icp_aim / icp_lsb), math.ceil(icp_aim / icp_lsb))}):
        got = at(code * icp_lsb)
        score = abs(math.log(got["bw_hz"] / aim))
        if got["pm_deg"] >= pm_min and (best is None or score < best[0]):
            best = (score, code, got["bw_hz"], got["pm_deg"])
    if best is None:
        raise Failed(f"no pump code near {icp_aim * 1e6:.1f} uA gives {pm_min} degrees of margin at Kv/f {kvf:.3f} /V, N = {n}")
    return best[1:]


def counts(f, n, window):
    """Divided edges counted in `window` reference cycles for a ring at f and ratio n."""
    return int(math.floor(window * f / (n * FREF)))


def bracket(f_hold, n):
    """The two bands the search's binary steps leave for its final counts: the last one still too fast
    over W = 32 and the next slower one (one band at the slowest end)."""
    code = 0
    for bit in (3, 2, 1, 0):
        if counts(f_hold[code | 1 << bit], n, SEARCH_W) > SEARCH_W:
            code |= 1 << bit
    return [c for c in (code, code + 1) if c < BANDS]


def search(f_hold, n, reach=None):
    """The logic's band search on the ring's frequencies at hold's level (rtl/README.md): binary, MSB
    first, a count above W = 32 keeps the bit (too fast); then both bracketing bands over 128 cycles,
    the nearer kept, ties to the lower code. Returns (band, cal_fail) with reach = (fast_min, slow_max)."""
    pair = bracket(f_hold, n)
    band = min(pair, key=lambda c: (abs(counts(f_hold[c], n, COUNT_WINDOW) - COUNT_WINDOW), c))
    fail = False
    if reach is not None:
        count = counts(f_hold[band], n, COUNT_WINDOW)
        fail = (band == 0 and count < reach[0]) or (band == BANDS - 1 and count > reach[1])
    return band, fail


def kvf_at_lock(fit, n):
    """(Kv/f in 1/V, lock point in V) of a band's cubic at n f_ref, the lock point clamped to the window."""
    v = lock_point(fit, n * FREF)
    kvf = cubic_slope(fit, v) / cubic(fit, v)
    if not kvf > 0:
        raise Failed(f"Kv/f {kvf} at {v:.3f} V is not positive")
    return kvf, v


def entries(points, table, icp_lsb=ICP_LSB, corners=(), v_hold=V_HOLD_TT):
    """{(n, band): (code, kvf, v_lock, bw, pm)} for every N of 12..20 and every band.

    tt's search may keep either band of its final pair for N (their 128-cycle counts can differ by a
    count or two from the model's), so both take tt's Kv/f at N's lock point. With tt alone, every
    other band takes tt's Kv/f at N's lock point too, or at the window edge nearest to it. corners, a
    sequence of (band cubics, v_hold, icp_lsb) of other corners (the model bench's parameter files at
    ss and ff), set the bands that tt does not keep: the band a corner's search keeps for N carries
    that corner's loop gain a code unit, its Kv/f times its measured pump unit, at its lock point; the
    bands between take that gain interpolated in the band code, and bands beyond the farthest corner
    keep its. kvf is then the Kv/f that, with tt's pump unit, gives that gain. Every code aims at tt's
    R and C: the filter's parts spread apart from the transistors (the rows cross them at every
    corner), so a corner's own R and C are not the die's (doc/notes/model-icp-table-corners.md)."""
    fits = [cubic_through(points, row) for row in table]
    found = {}
    for n in N_RANGE:
        pair = bracket([cubic(fit, v_hold) for fit in fits], n)
        anchors = {band: kvf_at_lock(fits[band], n)[0] * icp_lsb for band in pair}
        for corner_fits, corner_hold, corner_lsb in corners:
            band = search([cubic(fit, corner_hold) for fit in corner_fits], n)[0]
            if band not in pair:
                anchors[band] = kvf_at_lock(corner_fits[band], n)[0] * corner_lsb
        keys = sorted(anchors)
        for band, fit in enumerate(fits):
            kvf_tt, v = kvf_at_lock(fit, n)
            if band in pair or not corners:
                kvf = kvf_tt
            else:
                kvf = float(np.interp(band, keys, [anchors[k] for k in keys])) / icp_lsb
            code, bw, pm = pick_code(kvf, n, icp_lsb)
            found[(n, band)] = (code, kvf, v, bw, pm)
    return found


def reach(points, table, v_hold, corners=()):
    """(REACH_FAST_MIN, REACH_SLOW_MAX) in counts of 128 reference cycles (see the module's text). With
    other corners' (band cubics, v_hold, ...), the most lenient bound of all: the logic's end stops are fixed,
    and a false cal_fail for a reachable N at any corner is the failure DR-7 names."""
    rings = [([cubic_through(points, row) for row in table], v_hold)] + [corner[:2] for corner in corners]
    fast_min = min(math.floor(COUNT_WINDOW * cubic(fits[0], vh) / cubic(fits[0], WINDOW[1])) for fits, vh in rings)
    slow_max = max(math.ceil(COUNT_WINDOW * cubic(fits[-1], vh) / cubic(fits[-1], WINDOW[0])) for fits, vh in rings)
    return fast_min, slow_max


def svh(found, fast_min, slow_max, source, v_hold, icp_lsb):
    lines = [
        "// GENERATED FILE, do not edit: written by model/icp_table.py (committed with it); rerun it to change this file.",
        f"// Source: {source}.",
        f"// Pump table of N and found band (DR-10, DR-18): each code sets Icp = code x {icp_lsb * 1e6:.4g} uA (tt) so that the",
        "// loop's -3 dB bandwidth by model/loop.py, at the ring's Kv/f at N's lock point in that band (for a band",
        "// tt does not keep for N, the gain a code unit of the corner that keeps it, as an equivalent Kv/f), comes nearest",
        f"// {BW_AIM / 1e6:g} MHz with at least {PM_MIN:g} degrees of margin. End stops (DR-7) on the 128-cycle count at hold's",
        f"// level ({v_hold:.4f} V): below REACH_FAST_MIN at code 0, or above REACH_SLOW_MAX at code 15, N is out of reach.",
        "",
        f"localparam int unsigned REACH_FAST_MIN = {fast_min};",
        f"localparam int unsigned REACH_SLOW_MAX = {slow_max};",
        "",
        "function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);",
        "  logic [5:0] code;",
        "  case ({n, band})",
    ]
    for (n, band), (code, kvf, v, bw, pm) in sorted(found.items()):
        lines.append(f"    {{5'd{n}, 4'd{band}}}: code = 6'd{code};  // Kv/f {kvf:.3f} /V at {v:.3f} V: {bw / 1e6:.2f} MHz, {pm:.1f} deg")
    middle = found[(16, BANDS // 2)][0]
    lines += [f"    default: code = 6'd{middle};  // N outside 12..20 is refused by the register block",
              "  endcase",
              "  return code;",
              "endfunction",
              ""]
    return "\n".join(lines)


def read_svh(path=None):
    """(table {(n, band): code}, REACH_FAST_MIN, REACH_SLOW_MAX) of a file that svh() wrote: the table the
    logic compiles, for the model bench to use the same codes. Failed if an entry is missing or garbled."""
    path = pathlib.Path(path or OUT)
    if not path.is_file():
        raise Failed(f"no pump table at {path}")
    body = path.read_text()
    found = {(int(n), int(band)): int(code)
             for n, band, code in re.findall(r"\{5'd(\d+), 4'd(\d+)\}: code = 6'd(\d+);", body)}
    reach = {name: int(value) for name, value in re.findall(r"localparam int unsigned (REACH_\w+) = (\d+);", body)}
    wanted = {(n, band) for n in N_RANGE for band in range(BANDS)}
    if set(found) != wanted or set(reach) != {"REACH_FAST_MIN", "REACH_SLOW_MAX"} \
            or not all(1 <= code <= 63 for code in found.values()):
        raise Failed(f"{path}: not a whole pump table of N 12..20 and 16 bands with both end stops")
    return found, reach["REACH_FAST_MIN"], reach["REACH_SLOW_MAX"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("table", help="the vco bench's vco_table.csv at tt")
    parser.add_argument("--source", required=True, help="the run that made the table (bench, corner, folder, commit)")
    parser.add_argument("--v-hold", type=float, default=V_HOLD_TT, help="hold's level of vctrl at tt (V)")
    parser.add_argument("--icp-lsb", type=float, default=ICP_LSB, help="the pump DAC's unit at tt (A)")
    parser.add_argument("--tt-params", help="the model bench's ocaclk7_params.svh at tt: hold's level and the pump unit "
                        "(in place of --v-hold and --icp-lsb)")
    parser.add_argument("--corner-params", action="append", default=[],
                        help="the model bench's ocaclk7_params.svh at another corner (ss, ff): its band cubics and hold level")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    try:
        points, table = read_band_table(args.table)
        if args.tt_params:
            import rnmparams
            try:
                m = rnmparams.read(args.tt_params)
            except (OSError, ValueError) as error:
                raise Failed(f"{args.tt_params}: {error}") from None
            if m["corner"] != "tt":
                raise Failed(f"{args.tt_params} is of corner {m['corner']}, not tt")
            args.v_hold, args.icp_lsb = m["v_hold"], m["icp_lsb"]
        corners = []
        for path in args.corner_params:
            import rnmparams
            try:
                m = rnmparams.read(path)
            except (OSError, ValueError) as error:
                raise Failed(f"{path}: {error}") from None
            corners.append(([np.array(row) for row in m["band_fit"]], m["v_hold"], m["icp_lsb"]))
        found = entries(points, table, args.icp_lsb, corners, args.v_hold)
        fast_min, slow_max = reach(points, table, args.v_hold, corners)
    except Failed as error:
        print(f"icp_table.py: FAILED: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(svh(found, fast_min, slow_max, args.source, args.v_hold, args.icp_lsb))
    bws = [entry[3] for entry in found.values()]
    print(f"wrote {args.out}: codes {min(e[0] for e in found.values())}..{max(e[0] for e in found.values())}, "
          f"bandwidth {min(bws) / 1e6:.2f}..{max(bws) / 1e6:.2f} MHz; REACH_FAST_MIN {fast_min}, REACH_SLOW_MAX {slow_max}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
