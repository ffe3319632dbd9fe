"""The real-number models' parameter file: an SV package `ocaclk7_params` (ocaclk7_params.svh) written
from a dict of block measurements at one corner.

    write(path, m, source=None)   m: the keys of KEYS below; source: the run that measured them
    read(path)                    the values back, as a dict of the same keys
    python3 model/rnmparams.py TABLE.csv --source TEXT [--out tb/ocaclk7_params_tt.svh]
                                  a tt file from the vco bench's band table (vco_table.csv) and the
                                  design values of DESIGN for the rest, until the model bench
                                  measures them

Keys and their meaning in the models (rnm/):
  corner               the corner's name (str)
  vdd                  the supply (V)
  fref                 the reference frequency (Hz)
  window               (lo, hi): the fine control's window (V)
  v_mid                the centre of the band cubics (V)
  band_fit             16 lists [f0, k1, k2, k3]: the ring's output frequency (Hz) of band code 0..15
                       (code 0 fastest) as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - v_mid, with the fixed
                       leg settled
  v_hold               hold's real level of vctrl (V)
  icp_lsb              the pump's current a DAC code unit, mean of up and down (A)
  icp_updn_ratio       i_up / i_dn at the same code
  r, c1, c2            the loop filter: series R (Ohm) and C1, ripple C2 (F)
  pfd_reset_s          the PFD's reset pulse: the time up and dn are both high (s)
  bias_tau_s           the ring's bias filter, Rpb Cpb (s)
  bypass_tau_s         the same with hold's switch across Rpb (s)
  bias_start_s         the bias from en to 95 % of its settled current (s)
  fine_drift_pct_per_20c  the ring's frequency change at a fixed code and vctrl over 20 C (%)
and the rail's keys (RAIL below), each taken from m where it is there, else from RAIL:
  vref_level           the bias's vref, settled (V)
  vref_tau_s           vref's filter (s)
  vref_bypass_tau_s    the same with hold's bypass (s)
  vreg_gain            vreg over vref, the regulator's divider
  vreg_start_s         the regulator from en to within 1 % of its level (s)
  vreg_off_tau_s       vreg's fall to 1/e of its level after en falls (s)
  rail_push_per_v      d ln f / d vreg of the ring at the rail's level (1/V)
  rail_bend_per_v2     the ring's rate over its rate at the level is 1 - push d - bend d^2, d the rail's
                       deficit below its level (V), and zero where that falls to zero
Extra keys in m are ignored; a missing key, a band table of the wrong shape or a value that is not a
finite number fails (ValueError).
"""

import argparse
import math
import pathlib
import re
import sys

BANDS = 16
SCALARS = ["vdd", "fref", "v_mid", "v_hold", "icp_lsb", "icp_updn_ratio", "r", "c1", "c2",
           "pfd_reset_s", "bias_tau_s", "bypass_tau_s", "bias_start_s", "fine_drift_pct_per_20c"]
KEYS = ["corner", "window", "band_fit"] + SCALARS
POSITIVE = set(SCALARS) - {"fine_drift_pct_per_20c"}

# The rail's numbers, until the model bench measures the bias's vref and the regulator in the core.
# vref_bypass_tau_s is not a measurement: the architecture asks for vref's filter bypassed as the
# ring's bias filter is, so it takes that bypass's figure (BYPASS_TAU_S at tt). The vref study's
# first branch gives 414 ns there, which the logic bench's rail check refuses.
RAIL = dict(
    vref_level=0.4425,           # benches/vreg.py's ideal vref, 0.75 of a 0.590 V rail
    vref_tau_s=1.200e-6,         # the vref study's 400k and 3p at tt, pole 132.6 kHz
    vref_bypass_tau_s=6.138e-9,  # BYPASS_TAU_S of the model bench at tt
    vreg_gain=4.0 / 3.0,         # cells/vreg.sp, Rfa 100k over Rfb 300k
    vreg_start_s=5.017e-9,       # the vreg bench at tt: start_ns
    vreg_off_tau_s=91e-9,        # cells/vreg.sp at tt with the vreg bench's start-up load, en falling
    rail_push_per_v=1.100,       # today's ring on a rail at tt, N = 20's lock point, 0.580..0.600 V
    rail_bend_per_v2=8.89,       # the same ring, fitted over 0.35..0.60 V (within 2.3 % of its rate)
)


def _number(key, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"rnmparams: {key} = {value!r} is not a number") from None
    if not math.isfinite(x):
        raise ValueError(f"rnmparams: {key} = {value!r} is not finite")
    if key in POSITIVE and x <= 0:
        raise ValueError(f"rnmparams: {key} = {value!r} must be positive")
    return x


def check(m):
    """The values of m that the file holds, checked (ValueError on a missing key or a bad value)."""
    missing = [key for key in KEYS if key not in m]
    if missing:
        raise ValueError(f"rnmparams: missing key(s) {', '.join(missing)}")
    corner = str(m["corner"])
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner):
        raise ValueError(f"rnmparams: corner {corner!r} is not a plain name")
    values = {"corner": corner}
    for key in SCALARS:
        values[key] = _number(key, m[key])
    for key, default in RAIL.items():
        values[key] = _number(key, m.get(key, default))
        if values[key] <= 0:
            raise ValueError(f"rnmparams: {key} = {values[key]!r} must be positive")
    window = list(m["window"])
    if len(window) != 2:
        raise ValueError("rnmparams: window must be (lo, hi)")
    values["window"] = tuple(_number("window", v) for v in window)
    if not values["window"][0] < values["v_mid"] < values["window"][1]:
        raise ValueError("rnmparams: v_mid must lie inside the window")
    fit = list(m["band_fit"])
    if len(fit) != BANDS or any(len(list(row)) != 4 for row in fit):
        raise ValueError(f"rnmparams: band_fit must be {BANDS} lists of [f0, k1, k2, k3]")
    values["band_fit"] = [[_number(f"band_fit[{code}]", c) for c in row] for code, row in enumerate(fit)]
    f0 = [row[0] for row in values["band_fit"]]
    if not all(f > 0 for f in f0) or any(a <= b for a, b in zip(f0, f0[1:])):
        raise ValueError("rnmparams: band_fit's f0 must be positive and fall with the code (code 0 fastest)")
    return values


def text(m, source=None):
    v = check(m)
    source = source or f"the model bench's block measurements at {v['corner']}"
    lines = [
        f"// ocaclk7_params: the real-number models' parameters at corner {v['corner']}.",
        f"// GENERATED FILE, do not edit: written by model/rnmparams.py from {source}.",
        "`ifndef OCACLK7_PARAMS_SVH",
        "`define OCACLK7_PARAMS_SVH",
        "`timescale 1ns / 1fs",
        "package ocaclk7_params;",
        f"  localparam CORNER = \"{v['corner']}\";",
        f"  localparam real VDD = {v['vdd']:.9e};             // V",
        f"  localparam real FREF = {v['fref']:.9e};            // Hz",
        f"  localparam real WINDOW_LO = {v['window'][0]:.9e};       // V, the fine control's window",
        f"  localparam real WINDOW_HI = {v['window'][1]:.9e};       // V",
        f"  localparam real V_MID = {v['v_mid']:.9e};           // V, centre of the band cubics",
        f"  localparam real V_HOLD = {v['v_hold']:.9e};          // V, hold's level of vctrl",
        f"  localparam real ICP_LSB = {v['icp_lsb']:.9e};         // A a code unit, mean of up and down",
        f"  localparam real ICP_UPDN_RATIO = {v['icp_updn_ratio']:.9e};  // i_up / i_dn",
        f"  localparam real R = {v['r']:.9e};               // Ohm",
        f"  localparam real C1 = {v['c1']:.9e};              // F",
        f"  localparam real C2 = {v['c2']:.9e};              // F",
        f"  localparam real PFD_RESET_S = {v['pfd_reset_s']:.9e};     // s",
        f"  localparam real BIAS_TAU_S = {v['bias_tau_s']:.9e};      // s, Rpb Cpb",
        f"  localparam real BYPASS_TAU_S = {v['bypass_tau_s']:.9e};    // s, hold's switch across Rpb",
        f"  localparam real BIAS_START_S = {v['bias_start_s']:.9e};    // s, en to 95 % of the bias current",
        f"  localparam real FINE_DRIFT_PCT_PER_20C = {v['fine_drift_pct_per_20c']:.9e};  // %",
        f"  localparam real VREF_LEVEL = {v['vref_level']:.9e};      // V",
        f"  localparam real VREF_TAU_S = {v['vref_tau_s']:.9e};      // s, vref's filter",
        f"  localparam real VREF_BYPASS_TAU_S = {v['vref_bypass_tau_s']:.9e};  // s, hold's bypass of it",
        f"  localparam real VREG_GAIN = {v['vreg_gain']:.9e};       // vreg / vref",
        f"  localparam real VREG_START_S = {v['vreg_start_s']:.9e};    // s, en to 1 % of vreg's level",
        f"  localparam real VREG_OFF_TAU_S = {v['vreg_off_tau_s']:.9e};  // s, vreg's fall after en",
        f"  localparam real RAIL_PUSH_PER_V = {v['rail_push_per_v']:.9e};  // 1/V, the ring's d ln f / d vreg",
        f"  localparam real RAIL_BEND_PER_V2 = {v['rail_bend_per_v2']:.9e};  // 1/V^2",
        "",
        "  // The ring's frequency (Hz) of band `code` as f0 + k1 x + k2 x^2 + k3 x^3, x = vctrl - V_MID.",
        "  function automatic real band_fit(input int code, input int k);",
        "    case (code)",
    ]
    for code, row in enumerate(v["band_fit"]):
        terms = " ".join(f"{k}: return {c:.9e};" for k, c in enumerate(row[:3]))
        lines.append(f"      {code:2d}: case (k) {terms} default: return {row[3]:.9e}; endcase")
    lines += [
        "      default: return 0.0;",
        "    endcase",
        "  endfunction",
        "endpackage",
        "`endif",
        "",
    ]
    return "\n".join(lines)


def write(path, m, source=None):
    """Writes the package for the measurements m (see the module's text) to path."""
    body = text(m, source)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path


NUMBER = r"([-+0-9.eE]+)"


def read(path):
    """The values of a file that write() made, as a dict of KEYS (ValueError if one is missing)."""
    body = pathlib.Path(path).read_text()
    out = {}
    found = re.search(r'localparam CORNER = "([^"]*)";', body)
    if not found:
        raise ValueError(f"{path}: no CORNER")
    out["corner"] = found.group(1)
    for key in SCALARS + list(RAIL) + ["window_lo", "window_hi"]:
        found = re.search(rf"localparam real {key.upper()} = {NUMBER};", body)
        if not found:
            raise ValueError(f"{path}: no {key.upper()}")
        out[key] = float(found.group(1))
    out["window"] = (out.pop("window_lo"), out.pop("window_hi"))
    rows = {int(code): [float(x) for x in re.findall(r"return ([-+0-9.eE]+);", row)]
            for code, row in re.findall(r"^\s+(\d+): case \(k\)(.*)endcase", body, re.M)}
    if sorted(rows) != list(range(BANDS)) or any(len(row) != 4 for row in rows.values()):
        raise ValueError(f"{path}: the band table is not {BANDS} rows of four")
    out["band_fit"] = [rows[code] for code in range(BANDS)]
    return out


# The design's own values at tt, for a file made from a band table alone: the cells' nominal parts
# (cells/lpf.sp, the bias filter of cells/vco.sp), hold's level of cells/cp.sp, and the architecture's
# budgets where a block's figure is not measured here (PFD reset pulse, bias start, drift).
DESIGN = dict(corner="tt", vdd=0.70, fref=250e6, window=(0.20, 0.45), v_mid=0.325, v_hold=0.4643 * 0.70,
              icp_lsb=1e-6, icp_updn_ratio=1.0, r=8e3, c1=22e-12, c2=0.44e-12, pfd_reset_s=60e-12,
              bias_tau_s=1.5e6 * 1e-12, bypass_tau_s=5e-9, bias_start_s=100e-9, fine_drift_pct_per_20c=1.5)


def band_fit_from_table(path, v_mid=0.325):
    """The 16 cubics (f0, k1, k2, k3) in x = vctrl - v_mid of a vco_table.csv (code, then the
    frequency in Hz at each vctrl point, columns f_at_<v>V_hz); ValueError on a garbled table."""
    import numpy as np
    lines = [line.split(",") for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    try:
        points = np.array([float(name.removeprefix("f_at_").removesuffix("V_hz")) for name in lines[0][1:]])
        rows = {int(line[0]): [float(x) for x in line[1:]] for line in lines[1:]}
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: a garbled band table ({error})") from None
    if lines[0][0] != "code" or sorted(rows) != list(range(BANDS)) or any(len(r) != len(points) for r in rows.values()) \
            or len(points) < 4:
        raise ValueError(f"{path}: not a band table of {BANDS} codes at four or more vctrl points")
    return [list(np.polyfit(points - v_mid, rows[code], 3)[::-1]) for code in range(BANDS)]


def main():
    parser = argparse.ArgumentParser(description="a tt parameter file from the vco bench's band table")
    parser.add_argument("table")
    parser.add_argument("--source", required=True, help="the run that made the table")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent.parent / "tb" / "ocaclk7_params_tt.svh"))
    args = parser.parse_args()
    m = dict(DESIGN, band_fit=band_fit_from_table(args.table, DESIGN["v_mid"]))
    source = (f"the vco bench's band table ({args.source}) and, for the rest, the design values of "
              "rnmparams.DESIGN (cells' nominal parts, cp's hold level 0.4643 vdd, the architecture's budgets)")
    write(args.out, m, source)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
