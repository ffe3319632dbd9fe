"""Tests of the linear loop (model/loop.py), the pump table (model/icp_table.py) and the model bench's
own figures (benches/modelbench.py): known answers, worsts picked in both orders, garbled inputs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches", "doc/tools")]

import icp_table  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

ARCH = loop.Loop(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)


def test_architecture_loop_figures():
    # architecture, the loop at N = 20, tt: crossover 5.5 MHz, -3 dB 7.9 MHz, 70 degrees with Tref/2
    got = loop.figures(ARCH)
    assert got["fc_hz"] == pytest.approx(5.53e6, rel=0.01)
    assert got["bw_hz"] == pytest.approx(7.85e6, rel=0.01)
    assert got["pm_deg"] == pytest.approx(69.9, abs=0.3)


def test_crossover_is_icp_r_kv_over_2pi_n_well_above_the_zero():
    # with C2 tiny and the zero far below, |G| = Icp R Kv / (N f): crossover at Icp R Kv / (2 pi N)
    p = loop.Loop(icp=10e-6, r=10e3, c1=1e-9, c2=1e-16, kv=1e9, n=10, fref=1e12)
    assert loop.crossover(p) == pytest.approx(10e-6 * 10e3 * 1e9 / (2 * math.pi * 10), rel=1e-3)


def test_bandwidth_scales_with_the_loop_gain_and_catches_a_factor_of_two():
    # a first-order-like loop (zero far below, ripple pole and delay far above): -3 dB at the crossover
    p = loop.Loop(icp=10e-6, r=10e3, c1=100e-9, c2=1e-16, kv=1e9, n=10, fref=1e12)
    expected = 10e-6 * 10e3 * 1e9 / (2 * math.pi * 10)
    assert loop.bandwidth(p) == pytest.approx(expected, rel=0.002)
    doubled = loop.Loop(icp=20e-6, r=10e3, c1=100e-9, c2=1e-16, kv=1e9, n=10, fref=1e12)
    assert loop.bandwidth(doubled) == pytest.approx(2 * expected, rel=0.002)


def test_phase_margin_of_a_known_loop():
    # zero, ripple pole and delay by their equations at the crossover
    pm, fc = loop.phase_margin(ARCH)
    w = 2 * math.pi * fc
    cs = ARCH.c1 * ARCH.c2 / (ARCH.c1 + ARCH.c2)
    expected = math.degrees(math.atan(w * ARCH.r * ARCH.c1) - math.atan(w * ARCH.r * cs) - w * 2e-9)
    assert pm == pytest.approx(expected, abs=1e-6)
    assert abs(loop.open_loop(ARCH, fc)) == pytest.approx(1.0, rel=1e-6)
    # the sampling delay costs 360 fc Tref/2 degrees: about 4 at 5.5 MHz
    slow_ref = loop.Loop(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20, fref=125e6)
    assert pm - loop.phase_margin(slow_ref)[0] == pytest.approx(360 * fc * 2e-9, abs=0.3)


def test_phase_formula_matches_the_complex_gain():
    f = np.logspace(4, 8, 50)
    direct = np.degrees(np.angle(loop.open_loop(ARCH, f) * np.exp(1j * np.pi)))  # less the -180
    assert np.allclose(((loop.open_loop_phase_deg(ARCH, f) + 180 - direct) + 180) % 360 - 180, 0, atol=1e-6)


def test_bandwidth_is_that_of_negative_feedback():
    # at the -3 dB point |G/(1+G)| is 1/sqrt(2); a loop read with the sign swapped, G/(1-G), is not
    bw = loop.bandwidth(ARCH)
    g = loop.open_loop(ARCH, bw)
    assert abs(g / (1 + g)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(abs(g / (1 - g)) - 1 / math.sqrt(2)) > 0.1
    assert abs(loop.closed_loop(ARCH, 1e3)) == pytest.approx(1.0, rel=1e-4)


def test_noise_transfers_have_their_limits():
    lo, hi = 1e3, 1e9
    assert abs(loop.reference_to_output(ARCH, lo)) == pytest.approx(ARCH.n, rel=1e-3)   # in band: x N
    assert abs(loop.reference_to_output(ARCH, hi)) < 0.01 * ARCH.n
    assert abs(loop.ring_to_output(ARCH, lo)) < 1e-3                                     # high-pass
    assert abs(loop.ring_to_output(ARCH, hi)) == pytest.approx(1.0, rel=1e-2)
    # above the loop, the resistor reaches the output as Kv/f_offset times C1/(C1+C2), before the ripple pole
    f = 300e6
    approx = ARCH.kv / f * ARCH.c1 / (ARCH.c1 + ARCH.c2) / math.hypot(1, 2 * math.pi * f * ARCH.r * ARCH.c1 * ARCH.c2 / (ARCH.c1 + ARCH.c2))
    assert abs(loop.resistor_to_output(ARCH, f)) == pytest.approx(approx, rel=0.1)
    assert abs(loop.pump_to_output(ARCH, lo)) == pytest.approx(2 * math.pi * ARCH.n / ARCH.icp, rel=1e-3)


def test_step_first_period_by_hand():
    # e0 = -step; the dn charge Icp*step lands on C2 and shares with C1 through R; the ring's N-th edge
    # moves by Kv/(N fref) times the integral of vctrl over the period
    p, step = ARCH, 100e-12
    e = loop.step_errors(p, step, 3)
    t, tau = 1 / p.fref, p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    q = p.icp * step
    integral = q * t / (p.c1 + p.c2) + q * (1 / p.c2 - 1 / (p.c1 + p.c2)) * tau * (1 - math.exp(-t / tau))
    assert e[0] == pytest.approx(-step, rel=1e-12)
    assert e[1] == pytest.approx(-step + p.kv / (p.n * p.fref) * integral, rel=1e-6)
    assert e[1] > e[0]  # corrected towards zero, not away


def test_step_response_settles_to_zero_and_scales_with_the_step():
    e = loop.step_errors(ARCH, 100e-12, 600)
    assert abs(e[-1]) < 1e-16
    assert np.allclose(loop.step_errors(ARCH, -50e-12, 600), -0.5 * e, atol=1e-18)
    # twice the loop gain corrects faster: its error after 4 edges is smaller
    fast = loop.Loop(icp=44e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)
    assert abs(loop.step_errors(fast, 100e-12, 5)[4]) < abs(e[4])


def test_step_response_of_a_known_discrete_loop():
    # R tiny: vctrl is the shared charge on C1 + C2 at once, and the loop is the difference equations
    # v_k = v_{k-1} + Icp e_k / C, e_{k+1} = e_k - Kv v_k / (N fref^2)
    p = loop.Loop(icp=20e-6, r=1e-3, c1=20e-12, c2=1e-12, kv=5e9, n=20)
    e_model = loop.step_errors(p, 100e-12, 30)
    e, v, expect = -100e-12, 0.0, []
    for _ in range(30):
        expect.append(e)
        v += p.icp * e / (p.c1 + p.c2)
        e -= p.kv * v / (p.n * p.fref ** 2)
    assert np.allclose(e_model, expect, atol=1e-15)


def test_step_agreement_picks_the_largest_difference():
    model = loop.step_errors(ARCH, 100e-12, 6)
    for k in (1, 4):
        measured = model.copy()
        measured[k] += 7e-12
        measured[5 - k] += 3e-12
        assert loop.step_agreement_pct(ARCH, 100e-12, measured) == pytest.approx(7.0, rel=1e-9)
    with pytest.raises(spice.Failed):
        loop.step_agreement_pct(ARCH, 100e-12, [])
    with pytest.raises(spice.Failed):
        loop.step_agreement_pct(ARCH, 100e-12, [float("nan")])


@pytest.mark.parametrize("field,value", [("icp", 0.0), ("r", -8e3), ("kv", float("nan")), ("n", None),
                                         ("c1", "22p"), ("c2", float("inf"))])
def test_garbled_loop_parameters_fail(field, value):
    values = dict(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)
    values[field] = value
    with pytest.raises(spice.Failed):
        loop.Loop(**values)


def test_step_errors_refuse_a_garbled_count():
    with pytest.raises(spice.Failed):
        loop.step_errors(ARCH, 100e-12, 0)
    with pytest.raises(spice.Failed):
        loop.step_errors(ARCH, float("nan"), 5)


# ---- icp_table.py -------------------------------------------------------------------------------

def band_csv(path, kvf=0.9, step=1.08, top=8.0e9):
    points = np.linspace(0.20, 0.45, 4)
    lines = ["code," + ",".join(f"f_at_{v:.4f}V_hz" for v in points)]
    for code in range(16):
        f_mid = top / step ** code
        lines.append(f"{code}," + ",".join(f"{f_mid * math.exp(kvf * (v - 0.325)):.6e}" for v in points))
    path.write_text("\n".join(lines) + "\n")
    return path


def tt_condition(points, table, v_hold=0.325, icp_lsb=1e-6, corner="tt"):
    return corner, [icp_table.cubic_through(points, row) for row in table], v_hold, icp_lsb


def test_icp_table_holds_the_bandwidth_with_no_n_in_it(tmp_path):
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv"))
    found = icp_table.entries([tt_condition(points, table)])
    codes = {entry[0] for entry in found.values()}
    assert max(codes) - min(codes) <= 1   # Kv/f flat over bands: the same code for every N, not prop. to N
    assert all(4.6e6 <= entry[1] and entry[2] <= 10.4e6 and entry[3] >= 60 for entry in found.values())
    # half the Kv/f asks for about twice the current
    _, table2 = icp_table.read_band_table(band_csv(tmp_path / "t2.csv", kvf=0.45))
    found2 = icp_table.entries([tt_condition(points, table2)])
    assert found2[(20, 8)][0] == pytest.approx(2 * found[(20, 8)][0], rel=0.1)


@pytest.mark.parametrize("gains", [(0.9e-6, 0.9e-6), (0.7e-6, 1.0e-6), (1.2e-6, 1.6e-6)])
def test_icp_table_code_centres_the_bandwidth_between_the_limits(gains):
    code, low, high, pm = icp_table.pick_code(gains, 16)
    assert (low, high, pm) == icp_table.spread(code, gains, 16)
    # the two codes beside the chosen one each leave a narrower margin
    for other in (code - 1, code + 1):
        assert icp_table.margin(*icp_table.spread(other, gains, 16)[:2]) < icp_table.margin(low, high)
    # a code step moves the bandwidth by about 1/code, so the two margins differ by less than two steps
    assert abs(math.log(low / 4e6) - math.log(12e6 / high)) < 2.5 / code
    assert pm >= 60


def test_icp_table_spread_takes_the_worst_of_gains_and_of_r_and_c():
    low, high, _ = icp_table.spread(15, (0.8e-6, 1.1e-6), 16)
    corners = [loop.figures(loop.Loop(icp=15 * g, r=8e3 * rs, c1=22e-12 * cs, c2=0.44e-12 * cs, kv=16 * 250e6, n=16))["bw_hz"]
               for g in (0.8e-6, 1.1e-6) for rs, cs in icp_table.RC_BOX]
    assert (low, high) == (min(corners), max(corners))
    # R up with C down widens the band, R down with C up narrows it
    assert icp_table.spread(15, (1e-6, 1e-6), 16)[1] > icp_table.spread(15, (1e-6, 1e-6), 16)[0] * 1.3


@pytest.mark.parametrize("low,high,expected", [(5e6, 9e6, math.log(5 / 4)), (6e6, 11e6, math.log(12 / 11)),
                                               (4e6, 6e6, 0.0), (3e6, 8e6, math.log(3 / 4))])
def test_icp_table_margin_is_the_nearer_limit_on_a_log_scale(low, high, expected):
    assert icp_table.margin(low, high) == pytest.approx(expected)


def test_icp_table_refuses_no_conditions():
    with pytest.raises(spice.Failed):
        icp_table.band_gains({})


def test_icp_table_reach_counts(tmp_path):
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv", kvf=0.9))
    fast_min, slow_max = icp_table.reach([(points, table, 0.325)])
    assert fast_min == math.floor(128 * math.exp(-0.9 * 0.125) + 1e-9)   # about 10 % of reach up
    assert slow_max == math.ceil(128 * math.exp(0.9 * 0.125) - 1e-9)     # and down
    assert fast_min < 128 < slow_max
    with pytest.raises(spice.Failed):
        icp_table.reach([])


@pytest.mark.parametrize("kvfs", [(0.9, 0.7, 1.1), (1.1, 0.9, 0.7)])
def test_icp_table_reach_takes_the_most_lenient_corner(tmp_path, kvfs):
    # the corner of the greatest Kv/f reaches farthest from hold's level, in either place
    rings = [(*icp_table.read_band_table(band_csv(tmp_path / f"t{k}.csv", kvf=kvf)), 0.325) for k, kvf in enumerate(kvfs)]
    assert icp_table.reach(rings) == (math.floor(128 * math.exp(-1.1 * 0.125)), math.ceil(128 * math.exp(1.1 * 0.125)))
    # hold's level higher at one corner: code 0's count at its reach rises, code 15's too
    up = icp_table.reach_counts(*rings[0][:2], 0.345)
    assert up[0] == pytest.approx(128 * math.exp(-kvfs[0] * 0.105), rel=1e-4)
    assert up[1] == pytest.approx(128 * math.exp(kvfs[0] * 0.145), rel=1e-4)


@pytest.mark.parametrize("tops,period,corner", [
    ({"tt": 9e9, "ss": 8e9, "ff": 10e9}, 1200.0, "ff"),
    ({"tt": 10e9, "ss": 8e9, "ff": 9e9}, 1200.0, "tt"),
    ({"tt": 8.8e9, "ss": 7e9, "ff": 12.414e9}, 966.6, "ff"),   # 966.65 ps, rounded down
])
def test_icp_table_fb_period_from_the_fastest_top(tops, period, corner):
    assert icp_table.fb_period_ps(tops) == (pytest.approx(period), corner)


def test_icp_table_fb_period_refuses_no_top():
    with pytest.raises(spice.Failed):
        icp_table.fb_period_ps({})
    with pytest.raises(spice.Failed):
        icp_table.fb_period_ps({"ff": float("nan")})


def vco_run(folder, corner, kvf=0.9, top_ghz=10.0, figures=None):
    """A fake vco bench run folder: its header, band table and printed figures."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* ocaclk7 corner {corner}: {corner}, 0.7 V, 25 C\n.param vdd=0.7\n")
    band_csv(folder / "vco_table.csv", kvf=kvf)
    if figures is None:
        figures = f"f_high_ghz = 9.1    ; fastest band at vctrl = 0.45 V\nf_top_ghz = {top_ghz}    ; the ring's top\n"
    (folder / "figures.txt").write_text(figures)
    return folder


def test_icp_table_reads_a_vco_run(tmp_path):
    points, table, top = icp_table.read_vco_run(vco_run(tmp_path / "a", "ff", top_ghz=12.414), "ff")
    assert top == pytest.approx(12.414e9) and table.shape == (16, 4)
    with pytest.raises(spice.Failed, match="not ss"):
        icp_table.read_vco_run(tmp_path / "a", "ss")


@pytest.mark.parametrize("figures", ["f_high_ghz = 9.1\n", "f_top_ghz = 12.4\nf_top_ghz = 12.4\n",
                                     "f_top_ghz = twelve\n", "f_top_ghz = 5.0\n"])
def test_icp_table_refuses_a_garbled_vco_run(tmp_path, figures):
    with pytest.raises(spice.Failed):
        icp_table.read_vco_run(vco_run(tmp_path / "a", "tt", figures=figures), "tt")
    (tmp_path / "a" / "vco_table.csv").unlink()
    with pytest.raises(spice.Failed):
        icp_table.read_vco_run(tmp_path / "a", "tt")


SDC_TEXT = ("create_clock -name ref_clk -period 4000 [get_ports ref_clk]\n" + icp_table.SDC_BEGIN
            + "\nset fb_period 1\n" + icp_table.SDC_END + "\nset_max_delay $fb_period\n")


def params_files(tmp_path, fits, holds, speeds=None):
    """Parameter files of corners with these hold levels, each with the band cubics fits sped up by its
    share in speeds (1 where not given)."""
    import rnmparams
    speeds = speeds or {}
    return {corner: rnmparams.write(tmp_path / f"{corner}.svh", dict(rnmparams.DESIGN, v_hold=hold, corner=corner,
                                                                    band_fit=[[speeds.get(corner, 1.0) * k for k in row] for row in fits]))
            for corner, hold in holds.items()}


def generator_args(tmp_path, runs, params, *extra):
    args = ["icp_table.py", "--source", "a test", "--out", str(tmp_path / "tables.svh"), "--sdc", str(tmp_path / "c.sdc")]
    args += [f"--vco={corner}={folder}" for corner, folder in runs.items()]
    args += ["--tt-params", str(params["tt"])] if "tt" in params else []
    args += [f"--corner-params={path}" for corner, path in params.items() if corner != "tt"]
    return args + list(extra)


def test_icp_table_writes_stops_and_period_from_every_corner(tmp_path, monkeypatch, capsys):
    import rnmparams
    runs = {"tt": vco_run(tmp_path / "tt", "tt", kvf=0.9, top_ghz=10.0),
            "ss": vco_run(tmp_path / "ss", "ss", kvf=0.7, top_ghz=9.5),
            "ff": vco_run(tmp_path / "ff", "ff", kvf=1.1, top_ghz=12.414)}
    params = params_files(tmp_path, rnmparams.band_fit_from_table(runs["tt"] / "vco_table.csv"),
                          {"tt": 0.325, "ss": 0.325, "ff": 0.325})
    (tmp_path / "c.sdc").write_text(SDC_TEXT)
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params))
    assert icp_table.main() == 0
    _, fast_min, slow_max = icp_table.read_svh(tmp_path / "tables.svh")
    assert (fast_min, slow_max) == (math.floor(128 * math.exp(-1.1 * 0.125)), math.ceil(128 * math.exp(1.1 * 0.125)))
    sdc = (tmp_path / "c.sdc").read_text()
    assert "set fb_period 966.6\n" in sdc and "create_clock -name fb_clk -period $fb_period" in sdc
    assert sdc.startswith("create_clock -name ref_clk") and sdc.endswith("set_max_delay $fb_period\n")
    assert "End stops at ss:" in (tmp_path / "tables.svh").read_text()
    # the pump table kept, the end stops rewritten: the same file, stops from ss alone slower
    codes = icp_table.read_svh(tmp_path / "tables.svh")[0]
    runs["ff"] = vco_run(tmp_path / "ff2", "ff", kvf=0.7, top_ghz=10.0)
    runs["tt"] = vco_run(tmp_path / "tt2", "tt", kvf=0.7, top_ghz=9.0)
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params, "--stops-only"))
    assert icp_table.main() == 0
    assert icp_table.read_svh(tmp_path / "tables.svh") == (codes, math.floor(128 * math.exp(-0.7 * 0.125)),
                                                          math.ceil(128 * math.exp(0.7 * 0.125)))
    assert "set fb_period 1200.0\n" in (tmp_path / "c.sdc").read_text()
    assert (tmp_path / "tables.svh").read_text().count("End stops at") == 3


@pytest.mark.parametrize("drop", ["vco ss", "params ff", "markers"])
def test_icp_table_refuses_a_missing_corner_or_marker(tmp_path, monkeypatch, drop):
    import rnmparams
    runs = {c: vco_run(tmp_path / c, c) for c in ("tt", "ss", "ff")}
    params = params_files(tmp_path, rnmparams.band_fit_from_table(runs["tt"] / "vco_table.csv"),
                          {"tt": 0.325, "ss": 0.325, "ff": 0.325})
    (tmp_path / "c.sdc").write_text(SDC_TEXT if drop != "markers" else SDC_TEXT.replace(icp_table.SDC_END, ""))
    if drop == "vco ss":
        del runs["ss"]
    if drop == "params ff":
        del params["ff"]
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params))
    assert icp_table.main() == 1
    assert not (tmp_path / "tables.svh").exists()
    assert "1\n" in (tmp_path / "c.sdc").read_text()   # the constraints untouched


def test_icp_table_file_is_marked_generated_and_covers_every_entry(tmp_path):
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv"))
    found = icp_table.entries([tt_condition(points, table)])
    text = icp_table.svh(found, 116, 141, "a test table", 0.325)
    assert text.startswith("// GENERATED FILE")
    assert text.count("4'd") == 9 * 16
    assert "function automatic logic [5:0] icp_table(input logic [4:0] n, input logic [3:0] band);" in text
    assert "REACH_FAST_MIN = 116" in text and "REACH_SLOW_MAX = 141" in text


@pytest.mark.parametrize("garble", ["missing", "short", "text", "order"])
def test_icp_table_refuses_a_garbled_band_table(tmp_path, garble):
    path = band_csv(tmp_path / "t.csv")
    lines = path.read_text().split("\n")
    if garble == "missing":
        path = tmp_path / "none.csv"
    elif garble == "short":
        path.write_text("\n".join(lines[:10]))
    elif garble == "text":
        lines[3] = lines[3].replace("e+09", "GHz", 1)
        path.write_text("\n".join(lines))
    else:
        lines[2], lines[5] = lines[5].replace(lines[5].split(",")[0], "1", 1), lines[2].replace("1,", "4,", 1)
        path.write_text("\n".join(lines))
    with pytest.raises(spice.Failed):
        icp_table.read_band_table(path)


# ---- modelbench.py: its own figures ----------------------------------------------------------------

import modelbench  # noqa: E402

LPF = """.subckt lpf vctrl vss
R1 vctrl vz {8k*rscale}      $ the zero
C1 vz vss {22p*cscale}       $ integrating
C2 vctrl vss {0.44p*cscale}  $ ripple
Cw_vz vz vss {0.15f*wlscale*cscale} $ wire load
.ends lpf
"""


def test_filter_values_read_the_netlist_at_the_corner():
    r, c1, c2 = modelbench.filter_values(LPF, {"rscale": 1.2, "cscale": 0.8, "wlscale": 1.0})
    assert (r, c1, c2) == pytest.approx((9.6e3, 17.6e-12, 0.352e-12))
    r, c1, c2 = modelbench.filter_values(LPF.replace("{8k*rscale}", "{1k*rscale}"), {"rscale": 1.0, "cscale": 1.0})
    assert r == pytest.approx(1e3)


@pytest.mark.parametrize("garble", ["{8q*rscale}", "{8k*tscale}", "gone"])
def test_filter_values_refuse_a_garbled_filter(garble):
    text = LPF.replace("{8k*rscale}", garble) if garble != "gone" else LPF.replace("C2 vctrl", "*C2 vctrl")
    with pytest.raises(spice.Failed):
        modelbench.filter_values(text, {"rscale": 1.0, "cscale": 1.0, "wlscale": 1.0})
    with pytest.raises(spice.Failed):
        modelbench.filter_values("* no filter here\n", {"rscale": 1.0, "cscale": 1.0})


def test_search_keeps_the_nearer_band_and_judges_the_end_stops():
    f = [8.5e9 / 1.08 ** code for code in range(16)]
    for n in range(12, 21):
        band, fail = icp_table.search(f, n, (116, 141))
        best = min(range(16), key=lambda c: (abs(math.floor(128 * f[c] / (n * 250e6)) - 128), c))
        assert band == best and not fail
    # a ring too slow for N = 20 even at code 0: the search ends at code 0 and fails there
    slow = [4.2e9 / 1.08 ** code for code in range(16)]
    assert icp_table.search(slow, 20, (116, 141)) == (0, True)
    assert icp_table.search(slow, 20, (100, 141)) == (0, False)
    # too fast for N = 12 even at code 15
    fast = [12e9 / 1.08 ** code for code in range(16)]
    assert icp_table.search(fast, 12, (116, 141)) == (15, True)


def test_worst_picks_in_both_orders():
    rows = [{"n": 12, "bw": 5.0}, {"n": 20, "bw": 9.0}]
    for order in (rows, rows[::-1]):
        assert modelbench.worst(order, "bw", min) == ({"n": 12, "bw": 5.0}, 5.0)
        assert modelbench.worst(order, "bw", max) == ({"n": 20, "bw": 9.0}, 9.0)
    with pytest.raises(spice.Failed):
        modelbench.worst([], "bw", min)


def test_window_margin_from_either_edge_less_three_sigma():
    assert modelbench.window_margin(0.30, 0.0) == pytest.approx(0.10)
    assert modelbench.window_margin(0.40, 0.0) == pytest.approx(0.05)
    assert modelbench.window_margin(0.40, 0.015) == pytest.approx(0.035)
    assert modelbench.window_margin(0.19, 0.0) < 0   # outside the window is negative, not folded


def test_kvf_from_leg_currents():
    # f = k I^0.8 and I = I0 exp(1.2 v): Kv/f = 0.8 * 1.2
    v = [0.30, 0.32]
    current = [1e-4 * math.exp(1.2 * x) for x in v]
    assert modelbench.kvf_from_currents(0.8, v, current) == pytest.approx(0.96, rel=1e-9)
    assert modelbench.kvf_from_currents(0.8, v[::-1], current[::-1]) == pytest.approx(0.96, rel=1e-9)


def test_band_fits_recover_a_shared_shape():
    shape = lambda v: math.exp(0.9 * (v - 0.325))  # noqa: E731
    f_hold = np.array([8.5e9 / 1.08 ** c for c in range(16)])
    samples = [(c, v, f_hold[c] * shape(v) / shape(0.325)) for c, v in ((3, 0.20), (3, 0.45), (5, 0.28), (9, 0.36), (12, 0.31))]
    fits, _ = modelbench.band_fits(f_hold, 0.325, samples)
    for c in (0, 7, 15):
        for v in (0.2, 0.3, 0.45):
            assert ring_cubic(fits[c], v) == pytest.approx(f_hold[c] * shape(v) / shape(0.325), rel=2e-3)


def ring_cubic(c, v):
    x = v - 0.325
    return c[0] + c[1] * x + c[2] * x ** 2 + c[3] * x ** 3


def fake_ring(code, v):
    return 8.5e9 / 1.08 ** code * math.exp(0.9 * (v - 0.325))


def fake_points(runner, pumps, ring=None, hold_code=None, cells=None, name="", nodeset=None, dump=False):
    """operating_points on fakes: Icp = code uA, hold's level 0.325 V +-2 mV by the seed's parity, the
    ring's current exp(0.9/0.8 v) (so Kv/f = 0.9 /V with the exponent 0.8)."""
    seed = int(__import__("re").search(r"mm(\d+)", str(cells)).group(1)) if cells else 0
    out = {"icp": [(code * 1e-6, code * 1e-6) for code, _ in pumps], "ring": None,
           "hold": 0.325 + (0.002 * (-1) ** seed if seed else 0.0) if hold_code is not None else None}
    if ring is not None:
        v = np.arange(ring[1], ring[2] + 0.002, 0.002)
        out["ring"] = (v, 1e-3 * np.exp(0.9 / 0.8 * v))
    if dump:
        out["nodes"] = {"xbias.n1": 0.3}
    return out


class FakeRunner:
    def __init__(self, folder):
        self.dir = folder
        self.header = folder / "header.spice"
        self.cells = folder / "cells.spice"
        self.header.write_text(".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
        self.cells.write_text(LPF + ".subckt vco a b\nRpb pbias pbf {1.5meg*rscale}\nCpb pbf vdd {1p*cscale}\n"
                              "Nm1 d g s vss nmos_lvt nfin=2 l=20n\n.ends vco\n")
        self.corner, self.vdd, self.seconds, self.vpb = "tt", 0.7, {}, 0.36


def test_model_bench_on_fakes_prints_its_rows_and_fails_on_what_is_missing(tmp_path, monkeypatch, capsys):
    runner = FakeRunner(tmp_path)
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv", kvf=0.9, top=8.5e9))
    found = icp_table.entries([tt_condition(points, table)])
    svh = tmp_path / "tables.svh"
    svh.write_text(icp_table.svh(found, 116, 141, "fake", 0.325))
    monkeypatch.setattr(icp_table, "OUT", svh)
    monkeypatch.setattr(modelbench.pump, "hold_level", lambda runner, cells=None, name=None: 0.325)
    monkeypatch.setattr(modelbench, "operating_points", fake_points)
    monkeypatch.setattr(modelbench, "ring_pairs", lambda runner, pairs, name, cells=None, guess=2e9, vpb=None, guesses=None:
                        np.array([fake_ring(c, v) for c, v in pairs]))
    monkeypatch.setattr(modelbench, "temp_shift", lambda runner, code, v, temp, name, guess=2.5e9:
                        fake_ring(code, v) * (1 + 0.0005 * (temp - 25)))
    monkeypatch.setattr(modelbench, "bypass_tau", lambda runner: 5e-9)
    monkeypatch.setattr(modelbench, "bias_start", lambda runner: 50e-9)
    monkeypatch.setattr(modelbench, "pfd_reset", lambda runner: 60e-12)
    monkeypatch.setitem(sys.modules, "rnmrun", None)
    monkeypatch.setitem(sys.modules, "noise", None)
    with pytest.raises(spice.Failed) as failed:
        modelbench.model_bench(runner)
    out = capsys.readouterr().out
    values = {name: float(v) for name, v in __import__("re").findall(r"(?m)^(\w+) = ([-+0-9.eE]+)", out)}
    assert 5 < values["bw_min_mhz"] <= values["bw_max_mhz"] < 11
    assert values["pm_min_deg"] > 55
    assert values["bw_mm_min_mhz"] == pytest.approx(values["bw_mm_max_mhz"])   # no spread in the fake
    assert values["drift_hot_pct"] == pytest.approx(1.0, rel=1e-6) and values["drift_cold_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert "lock_us" not in values and "jitter_ps" not in values
    message = str(failed.value)
    assert "noise" in message and "sigma" not in message
    assert "rnmrun" in message or "rnmparams" in message
    assert (tmp_path / "ocaclk7_params.svh").is_file() or "rnmparams" in message
    # hold's level over the seeds: +-2 mV alternately, 1 sigma 2.052 mV; the margin is 3 sigma less than the raw one
    assert values["hold_sigma_mv"] == pytest.approx(2.0 * math.sqrt(20 / 19), rel=1e-4)
    assert values["window_margin_mv"] == pytest.approx(values["window_margin_raw_mv"] - 3 * values["hold_sigma_mv"], abs=1e-3)
    assert values["drift_margin_mv"] < values["window_margin_mv"]
    # the fake ring is f_h exp(0.9 (v - 0.325)): each lock point and its Kv/f come back
    assert "Kv/f 0.900 /V" in out


def test_icp_table_follows_a_corner_with_lower_kv_over_f(tmp_path):
    # ss's ring 20 % slower with half the Kv/f: N's band there is three codes faster, and its entry asks
    # for about twice tt's current; bands between take codes between
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv", kvf=0.9))
    tt = tt_condition(points, table)
    ss = ("ss", [np.array(ring_fit(0.8 * 8.0e9 / 1.08 ** code, 0.45)) for code in range(16)], 0.325, 1e-6)
    plain = icp_table.entries([tt])
    found = icp_table.entries([tt, ss])
    home = icp_table.search([8.0e9 / 1.08 ** c for c in range(16)], 20)[0]
    away = icp_table.search([0.8 * 8.0e9 / 1.08 ** c for c in range(16)], 20)[0]
    assert away == home - 3
    assert found[(20, home)][0] == plain[(20, home)][0]
    assert found[(20, away)][0] == pytest.approx(2 * plain[(20, home)][0], rel=0.12)
    pair = icp_table.bracket([8.0e9 / 1.08 ** c for c in range(16)], 20)
    assert home in pair and all(found[(20, b)][0] == plain[(20, b)][0] for b in pair)   # tt may keep either
    ss_pair = icp_table.bracket([0.8 * 8.0e9 / 1.08 ** c for c in range(16)], 20)
    assert len({found[(20, band)][0] for band in ss_pair}) == 1   # both bands of ss's pair
    assert found[(20, home + 3)][0] == found[(20, max(pair))][0]   # the slow side keeps tt's, no ff given
    # a corner whose pump unit is 20 % low asks for 1/0.8 more codes still
    low_unit = icp_table.entries([tt, (*ss[:3], 0.8e-6)])
    assert low_unit[(20, away)][0] == pytest.approx(found[(20, away)][0] / 0.8, abs=1)


def test_icp_table_serves_a_corner_over_its_temperature_ends(tmp_path):
    # ss cold: the ring 8 % faster (two bands slower for N) with Kv/f 20 % up. Every band from the cold
    # end's to the hot end's takes both gains, and its code serves both inside the limits; alone, either
    # end's code would leave the other outside its share of the margin
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv", kvf=0.9))
    tt = tt_condition(points, table)
    hot = ("ss", [np.array(ring_fit(0.8 * 8.0e9 / 1.08 ** code, 0.45)) for code in range(16)], 0.325, 1e-6)
    cold = ("ss", [np.array(ring_fit(0.8 * 1.08 ** 2 * 8.0e9 / 1.08 ** code, 0.54)) for code in range(16)], 0.325, 1e-6)
    both = icp_table.entries([tt, hot, cold])
    hot_band = icp_table.search([0.8 * 8.0e9 / 1.08 ** c for c in range(16)], 20)[0]
    cold_band = icp_table.search([0.8 * 1.08 ** 2 * 8.0e9 / 1.08 ** c for c in range(16)], 20)[0]
    assert cold_band == hot_band + 2
    code, low, high, _, least, greatest = both[(20, hot_band)]
    assert greatest / least == pytest.approx(0.54 / 0.45, rel=0.05)
    # every band of the corner's span serves both ends (the coldest also tt's pair)
    assert all(both[(20, band)][4] == least and both[(20, band)][5] >= greatest for band in range(hot_band, cold_band + 1))
    assert 4e6 * 1.1 < low and high < 12e6 / 1.1
    assert icp_table.entries([tt, hot])[(20, hot_band)][0] > code > icp_table.entries([tt, cold])[(20, cold_band)][0]
    # the same two ends given as two corners keep their own bands apart
    apart = icp_table.entries([tt, hot, ("ff", *cold[1:])])
    assert apart[(20, hot_band)][0] > code > apart[(20, cold_band)][0]


def ring_fit(f_mid, kvf):
    """A cubic (x = v - 0.325) through f_mid exp(kvf x) at four window points."""
    import ring
    points = np.linspace(0.20, 0.45, 4)
    return ring.cubic_through(points, [f_mid * math.exp(kvf * (v - 0.325)) for v in points])


def test_read_svh_refuses_a_partial_table(tmp_path):
    points, table = icp_table.read_band_table(band_csv(tmp_path / "t.csv"))
    text = icp_table.svh(icp_table.entries([tt_condition(points, table)]), 116, 141, "test", 0.325)
    whole = tmp_path / "whole.svh"
    whole.write_text(text)
    found, fast_min, slow_max = icp_table.read_svh(whole)
    assert len(found) == 144 and (fast_min, slow_max) == (116, 141)
    import re
    zero = re.sub(r"code = 6'd\d+;", "code = 6'd0;", text, count=1)
    for bad in (text.replace("{5'd17, 4'd3}", "{5'd17, 4'd3 ", 1), text.replace("unsigned REACH_SLOW_MAX", "unsigned REACH_SLOW", 1), zero):
        assert bad != text
        path = tmp_path / "bad.svh"
        path.write_text(bad)
        with pytest.raises(spice.Failed):
            icp_table.read_svh(path)
    with pytest.raises(spice.Failed):
        icp_table.read_svh(tmp_path / "none.svh")


def test_lock_on_shape_recovers_a_bent_band_and_its_slope():
    # the shared shape S (S(v_hold) = 1) and a band bent by (1 + a (v - v_hold)): both points lie on it
    v_hold, f_h, a = 0.32, 4.0e9, 0.3
    shape = np.array([1.0, 0.9, 0.4, -0.5])
    shape = shape / modelbench.cubic(shape, v_hold)
    band = lambda v: f_h * modelbench.cubic(shape, v) * (1 + a * (v - v_hold))  # noqa: E731
    slope = lambda v, h=1e-6: (band(v + h) - band(v - h)) / (2 * h)  # noqa: E731
    for n, v1 in ((15, 0.36), (17, 0.27)):
        v, kv = modelbench.lock_on_shape(n, 3, shape, v_hold, f_h, v1, band(v1))
        assert band(v) == pytest.approx(n * 250e6, rel=1e-9)
        assert kv == pytest.approx(slope(v), rel=1e-6)
    # a straight secant would be off by the shape's bend: the known answer is not a secant's
    v, kv = modelbench.lock_on_shape(15, 3, shape, v_hold, f_h, 0.36, band(0.36))
    assert kv != pytest.approx((band(0.36) - f_h) / (0.36 - v_hold), rel=1e-3)


def test_lock_on_shape_refuses_a_ring_that_slows_or_a_point_at_hold():
    shape = np.array([1.0, 0.9, 0.0, 0.0])
    slows = np.array([1.0, -0.9, 0.0, 0.0])
    with pytest.raises(spice.Failed):
        modelbench.lock_on_shape(17, 3, slows, 0.32, 4e9, 0.36, 3.85e9)   # slows with vctrl: no lock point
    with pytest.raises(spice.Failed):
        modelbench.lock_on_shape(20, 3, shape, 0.32, 4e9, 0.32, 4e9)
    with pytest.raises(spice.Failed):
        modelbench.lock_on_shape(40, 3, shape, 0.32, 4e9, 0.36, 4.1e9)    # 10 GHz out of the band's reach


def test_beyond_lies_past_the_lock_point_away_from_hold():
    for n, f_band in ((20, 4.6e9), (20, 5.4e9), (20, 5.0e9)):
        v, f = modelbench.beyond(n, f_band, 0.32)
        est = 0.32 + math.log(n * 250e6 / f_band) / modelbench.KVF_GUESS
        assert abs(v - 0.32) >= modelbench.LOCK_SPAN - 1e-12
        assert (v - 0.32) * (est - 0.32) >= 0 and abs(v - 0.32) >= abs(est - 0.32)
        assert f == pytest.approx(f_band * math.exp(modelbench.KVF_GUESS * (v - 0.32)))
    assert modelbench.beyond(20, 3.0e9, 0.32)[0] == pytest.approx(0.45)   # clamped to the window


def test_ring_currents_between_sweep_points():
    v = np.arange(0.26, 0.32, 0.002)
    current = 4e-4 * np.exp(1.3 * v)
    got = modelbench.ring_currents((v, current), [0.2711, 0.3001])
    assert got == pytest.approx(4e-4 * np.exp(1.3 * np.array([0.2711, 0.3001])), rel=1e-9)
    assert modelbench.kvf_from_currents(0.8, [0.2711, 0.3001], got) == pytest.approx(0.8 * 1.3, rel=1e-6)
    with pytest.raises(spice.Failed):
        modelbench.ring_currents((v, current), [0.25, 0.30])   # outside the sweep


def test_bias_nodes_keeps_the_bias_alone_and_fails_without_it():
    nodes = {"xbias.ng": 0.41, "pbias": 0.36, "nbias": 0.28, "xu0.a": 0.31, "vh": 0.33}
    assert modelbench.bias_nodes(nodes) == {"xbias.ng": 0.41, "pbias": 0.36, "nbias": 0.28}
    with pytest.raises(spice.Failed):
        modelbench.bias_nodes({"xu0.a": 0.31, "pbias": 0.36})


def test_dc_deck_starts_from_a_nodeset_or_from_ngspices_plain_start():
    plain = modelbench.dc_deck([(17, 0.288)], hold_code=22, dump=True)
    assert "noopiter" not in plain and ".nodeset" not in plain and "print all" in plain
    assert "vc0i0 c0i0 0 {1*vdd}" in plain and "vc0i1 c0i1 0 {0*vdd}" in plain and "vc0i4 c0i4 0 {1*vdd}" in plain
    started = modelbench.dc_deck([(17, 0.288)], nodeset={"xu0.a": 0.31, "pbias": 0.36})
    assert ".nodeset v(xu0.a)=0.31 v(pbias)=0.36" in started and "noopiter" not in started
    swept = modelbench.dc_deck([], ring=(3, 0.276, 0.298))
    assert "dc vvr 0.27600 0.29800 0.002" in swept and "noopiter" not in swept
    # the ring's sweep on 1 GOhm shunts, the pumps on 10 GOhm
    assert ".options rshunt=1e9\n" in swept and ".options rshunt=1e10\n" in plain and ".options rshunt=1e10\n" in started
    assert "dc vvr 0.27617 0.29817 0.002" in modelbench.dc_deck([], ring=(3, 0.276174, 0.298162))
    with pytest.raises(spice.Failed):
        modelbench.dc_deck([(64, 0.3)])


class OpRunner:
    """A stand-in for spice.Runner whose first runs find no operating point: it keeps each deck it is
    given and prints the pumps' currents and hold's level once `fails` runs have failed."""
    vdd = 0.7

    def __init__(self, fails, error="Error: The operating point could not be simulated successfully."):
        self.fails, self.error, self.decks = fails, error, []

    def run(self, name, body, cells=None):
        self.decks.append((name, body))
        if len(self.decks) <= self.fails:
            raise spice.Failed(f"ngspice run {name} failed (exit 1): {self.error}")
        return "iu0 = 1.6e-05\nid0 = 1.6e-05\nvhold = 3.38e-01\n"

    def values(self, log, names):
        found = dict(line.split(" = ") for line in log.splitlines())
        return {name: float(found[name]) for name in names}


def test_operating_points_run_each_deck_once():
    # the deck's own start (plain, then ngspice's gmin and source stepping) is the only one: a deck that
    # finds no operating point fails the bench, and is not run again under another start
    runner = OpRunner(fails=0)
    got = modelbench.operating_points(runner, [(12, 0.3746)], hold_code=22, name="cp_dc_nom")
    assert [name for name, _ in runner.decks] == ["cp_dc_nom"]
    assert got["icp"] == [(1.6e-05, 1.6e-05)] and got["hold"] == pytest.approx(0.338)
    for error in ("Error: The operating point could not be simulated successfully.", "Error: timestep too small at 3 ns"):
        failing = OpRunner(fails=1, error=error)
        with pytest.raises(spice.Failed, match="cp_dc_nom"):
            modelbench.operating_points(failing, [(12, 0.3746)], hold_code=22, name="cp_dc_nom")
        assert len(failing.decks) == 1


def test_icp_table_takes_holds_level_and_pump_unit_from_the_tt_parameters(tmp_path, monkeypatch):
    import rnmparams
    runs = {c: vco_run(tmp_path / c, c) for c in ("tt", "ss", "ff")}
    fits = rnmparams.band_fit_from_table(runs["tt"] / "vco_table.csv")
    # ss's and ff's rings far from tt's, so that N = 20's band at tt is tt's alone
    params = params_files(tmp_path, fits, {"ss": 0.325, "ff": 0.325}, {"ss": 0.6, "ff": 1.6})
    params["tt"] = rnmparams.write(tmp_path / "tt.svh", dict(rnmparams.DESIGN, band_fit=fits, v_hold=0.33, icp_lsb=0.5e-6))
    (tmp_path / "c.sdc").write_text(SDC_TEXT)
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params))
    assert icp_table.main() == 0
    half = icp_table.read_svh(tmp_path / "tables.svh")[0]
    plain = {c: p for c, p in params.items() if c != "tt"}
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, plain, "--icp-lsb", "1e-6", "--v-hold", "0.33",
                                                    "--out", str(tmp_path / "full.svh")))
    assert icp_table.main() == 0
    full = icp_table.read_svh(tmp_path / "full.svh")[0]
    points, table = icp_table.read_band_table(runs["tt"] / "vco_table.csv")
    home = icp_table.search([icp_table.cubic(icp_table.cubic_through(points, row), 0.33) for row in table], 20)[0]
    assert half[(20, home)] == pytest.approx(2 * full[(20, home)], abs=1)   # half the unit, twice the code
    params["tt"] = rnmparams.write(tmp_path / "x.svh", dict(rnmparams.DESIGN, band_fit=fits, corner="ss"))
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params))
    assert icp_table.main() == 1   # a file of another corner is refused


def test_icp_table_takes_the_temperature_and_supply_ends(tmp_path, monkeypatch):
    import rnmparams
    runs = {c: vco_run(tmp_path / c, c) for c in ("tt", "ss", "ff")}
    fits = rnmparams.band_fit_from_table(runs["tt"] / "vco_table.csv")
    params = params_files(tmp_path, fits, {"tt": 0.325, "ss": 0.325, "ff": 0.325}, {"ss": 0.6, "ff": 1.6})
    (tmp_path / "c.sdc").write_text(SDC_TEXT)
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params))
    assert icp_table.main() == 0
    alone = icp_table.read_svh(tmp_path / "tables.svh")[0]
    # tt's cold end: the same bands with 40 % more pump a code, so the bands tt keeps ask for fewer codes
    cold = rnmparams.write(tmp_path / "cold.svh", dict(rnmparams.DESIGN, band_fit=fits, v_hold=0.325, icp_lsb=1.4e-6))
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params, "--crossing-params", str(cold)))
    assert icp_table.main() == 0
    served = icp_table.read_svh(tmp_path / "tables.svh")[0]
    points, table = icp_table.read_band_table(runs["tt"] / "vco_table.csv")
    home = icp_table.search([icp_table.cubic(icp_table.cubic_through(points, row), 0.325) for row in table], 20)[0]
    assert served[(20, home)] < alone[(20, home)]
    assert served[(20, 0)] == alone[(20, 0)]   # ss's bands, far from tt's, keep their codes
    monkeypatch.setattr(sys, "argv", generator_args(tmp_path, runs, params, "--crossing-params", str(tmp_path / "none.svh")))
    assert icp_table.main() == 1


# ---- results_table.py ------------------------------------------------------------------------------

import results_table  # noqa: E402


def test_results_table_places_signoffs_table_between_the_markers(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| row | tt |\n|---|---|\n| range_low | 1.6 |\n\nnotes after the table\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n")
    assert results_table.main([str(table), "--run", "the run", "--readme", str(readme)]) == 0
    assert readme.read_text() == (f"# x\n{results_table.BEGIN}\nsignoff's table of the run:\n\n"
                                  f"| row | tt |\n|---|---|\n| range_low | 1.6 |\n{results_table.END}\nafter\n")


def test_results_table_refuses_a_missing_or_garbled_table_and_readme(tmp_path):
    with pytest.raises(results_table.Garbled):
        results_table.read_table(tmp_path / "none.md")
    bad = tmp_path / "bad.md"
    bad.write_text("no table here\n")
    with pytest.raises(results_table.Garbled):
        results_table.read_table(bad)
    bad.write_text("| row | tt |\n|---|---|\n")          # a header with no rows
    with pytest.raises(results_table.Garbled):
        results_table.read_table(bad)
    bad.write_text("| row | tt |\n| range_low | 1.6 |\n")  # no |---| line
    with pytest.raises(results_table.Garbled):
        results_table.read_table(bad)
    readme = tmp_path / "README.md"
    readme.write_text("# x\nno markers\n")
    with pytest.raises(results_table.Garbled):
        results_table.replace_in(readme, "| t |", "run")
    assert results_table.main([str(bad), "--run", "r"]) == 1
