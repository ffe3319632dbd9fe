"""Tests of the real-number models' parameter file (model/rnmparams.py), the runs' parsing
(benches/rnmrun.py, tb/logic.py) and each model alone against known answers (tb/rnm_unit_tb.sv in Icarus)."""

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]
sys.path.insert(0, str(ROOT / "tb"))

import rnmparams  # noqa: E402
import rnmrun  # noqa: E402
from spice import Failed  # noqa: E402


def known():
    """A parameter set with distinct, easily checked values (not a real corner)."""
    return dict(corner="tt", vdd=0.7, fref=250e6, window=(0.20, 0.45), v_mid=0.325,
                band_fit=[[8e9 / 1.08 ** code, 6e9 / 1.08 ** code, 1e8, -1.5e9] for code in range(16)],
                v_hold=0.31, icp_lsb=1.1e-6, icp_updn_ratio=1.04, r=8e3, c1=22e-12, c2=0.44e-12,
                pfd_reset_s=60e-12, bias_tau_s=1.5e-6, bypass_tau_s=3e-9, bias_start_s=90e-9,
                fine_drift_pct_per_20c=-1.2, vref_level=0.45, vref_tau_s=0.5e-6, vref_bypass_tau_s=8e-9,
                vreg_gain=1.3, vreg_start_s=6e-9, vreg_off_tau_s=80e-9, rail_push_per_v=1.2, rail_bend_per_v2=9.0)


# ---- the parameter file ------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    m = known()
    path = rnmparams.write(tmp_path / "ocaclk7_params.svh", m, source="a test")
    got = rnmparams.read(path)
    assert got["corner"] == "tt"
    for key in rnmparams.SCALARS + list(rnmparams.RAIL):
        assert got[key] == pytest.approx(m[key], rel=1e-8), key
    assert got["window"] == pytest.approx(m["window"])
    for row_got, row in zip(got["band_fit"], m["band_fit"]):
        assert row_got == pytest.approx(row, rel=1e-8)
    text = path.read_text()
    assert "written by model/rnmparams.py from a test" in text
    assert "package ocaclk7_params;" in text


def test_params_order_of_bands_kept(tmp_path):
    m = known()
    got = rnmparams.read(rnmparams.write(tmp_path / "p.svh", m))
    assert got["band_fit"][0][0] == pytest.approx(8e9)
    assert got["band_fit"][15][0] == pytest.approx(8e9 / 1.08 ** 15)


@pytest.mark.parametrize("key", rnmparams.KEYS)
def test_params_missing_key_fails(tmp_path, key):
    m = known()
    del m[key]
    with pytest.raises(ValueError, match=key):
        rnmparams.write(tmp_path / "p.svh", m)
    assert not (tmp_path / "p.svh").exists()


def test_params_rail_defaults_where_not_measured(tmp_path):
    m = known()
    for key in rnmparams.RAIL:
        del m[key]
    got = rnmparams.read(rnmparams.write(tmp_path / "p.svh", m))
    for key, value in rnmparams.RAIL.items():
        assert got[key] == pytest.approx(value, rel=1e-8), key
    assert got["vreg_gain"] * got["vref_level"] == pytest.approx(0.590, abs=1e-6)


@pytest.mark.parametrize("change", [
    {"vdd": float("nan")}, {"r": -8e3}, {"c1": "22p"}, {"window": (0.2,)}, {"v_mid": 0.5},
    {"band_fit": [[1e9, 0, 0, 0]] * 15}, {"band_fit": [[1e9, 0, 0]] * 16},
    {"band_fit": [[1e9 * (1 + code), 0, 0, 0] for code in range(16)]},  # code 0 slowest: reversed
    {"corner": "t t"}, {"vreg_start_s": 0.0}, {"vref_level": float("inf")}, {"rail_push_per_v": "fast"}])
def test_params_bad_value_fails(tmp_path, change):
    m = known()
    m.update(change)
    with pytest.raises(ValueError):
        rnmparams.write(tmp_path / "p.svh", m)


def test_params_read_garbled_fails(tmp_path):
    path = rnmparams.write(tmp_path / "p.svh", known())
    text = path.read_text()
    (tmp_path / "q.svh").write_text(text.replace("localparam real C2", "localparam real CX"))
    with pytest.raises(ValueError, match="C2"):
        rnmparams.read(tmp_path / "q.svh")
    (tmp_path / "r.svh").write_text("\n".join(line for line in text.split("\n") if not line.strip().startswith("7:")))
    with pytest.raises(ValueError, match="band table"):
        rnmparams.read(tmp_path / "r.svh")


def test_committed_tt_file_reads():
    got = rnmparams.read(ROOT / "tb" / "ocaclk7_params_tt.svh")
    assert got["corner"] == "tt"
    assert got["vdd"] == pytest.approx(0.7)


# ---- parsing of the runs -------------------------------------------------------------------------

def test_parse_result():
    got = rnmrun.parse_result("result case=cold n=16 lock_us=2.5100 vctrl_v=0.3249 band=8 cal_fail=0 icode=26 fails=0")
    assert got["case"] == "cold" and got["n"] == 16 and got["lock_us"] == pytest.approx(2.51) and got["fails"] == 0


@pytest.mark.parametrize("line", ["result case=cold n=16 lock_us", "result case=cold n=16", "result n=16 fails=0",
                                  "case=cold fails=0", "result case=cold fails=x", "result case=cold fails="])
def test_parse_result_garbled_fails(line):
    with pytest.raises(Failed):
        rnmrun.parse_result(line)


def test_cold_figures_units_and_no_lock():
    line = "result case=cold n=12 lock_us=2.5000 vctrl_v=0.3100 band=11 cal_fail=0 icode=22 fails=0"
    got = rnmrun.cold_figures(rnmrun.parse_result(line))
    assert got == {"lock_s": pytest.approx(2.5e-6), "vctrl_v": pytest.approx(0.31), "band": 11, "cal_fail": 0, "icode": 22}
    none = rnmrun.cold_figures(rnmrun.parse_result(line.replace("lock_us=2.5000", "lock_us=-1.0000")))
    assert none["lock_s"] == math.inf
    with pytest.raises(Failed):
        rnmrun.cold_figures(rnmrun.parse_result(line.replace(" band=11", "")))


def fake_sim(text, code=0):
    """A stand-in simulator that prints text and exits with code."""
    return [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({code})"]


def test_run_reads_result_and_notes():
    sim = fake_sim("CHECK FAILED (cold): lock high\nresult case=cold n=12 fails=1")
    result, notes = rnmrun.run(sim, "cold", n=12)
    assert result["fails"] == 1 and notes == ["CHECK FAILED (cold): lock high"]


@pytest.mark.parametrize("text,code", [("result case=cold n=12 fails=0", 1), ("no result here", 0),
                                       ("result case=cold fails=0\nresult case=cold fails=0", 0)])
def test_run_failed_run_fails(text, code):
    with pytest.raises(Failed):
        rnmrun.run(fake_sim(text, code), "cold", n=12)


def test_cold_start_missing_params_fails(tmp_path):
    with pytest.raises(Failed, match="missing"):
        rnmrun.cold_start(tmp_path / "none.svh", tmp_path)


def test_reach_cases_scale_both_ends(tmp_path):
    import logic
    m = known()
    m["band_fit"] = [[8e9 / 1.08 ** code, 0.0, 0.0, 0.0] for code in range(16)]  # flat bands
    m["band_fit"][15] = [2e9, 0.0, 0.0, 0.0]
    m["band_fit"][0] = [8e9, 0.0, 0.0, 0.0]
    cases = logic.reach_cases(rnmparams.write(tmp_path / "p.svh", m))
    scales = {(n, beyond): scale for _, n, scale, beyond in cases}
    assert scales[(12, True)] == pytest.approx(1.05 * 3e9 / 2e9)   # slowest band made too fast for N = 12
    assert scales[(12, False)] == pytest.approx(0.98 * 3e9 / 2e9)
    assert scales[(20, True)] == pytest.approx(0.95 * 5e9 / 8e9)   # fastest band made too slow for N = 20
    assert scales[(20, False)] == pytest.approx(1.02 * 5e9 / 8e9)


# ---- each model against its equations ----------------------------------------------------------

def cubic(row, v, v_mid=0.325):
    x = v - v_mid
    return row[0] + row[1] * x + row[2] * x * x + row[3] * x ** 3


def slope(row, v, v_mid=0.325):
    x = v - v_mid
    return row[1] + 2 * row[2] * x + 3 * row[3] * x * x


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is needed")
    folder = tmp_path_factory.mktemp("unit")
    m = known()
    params = rnmparams.write(folder / "ocaclk7_params.svh", m)
    sources = [str(params)] + [str(f) for f in sorted((ROOT / "rnm").glob("*.sv"))] + [str(ROOT / "tb" / "rnm_unit_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "rnm_unit_tb", "-o", str(folder / "u.vvp")] + sources,
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(folder / "u.vvp")], check=True, capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("unit "):
            words = line.split()
            for key, eq, value in zip(words[1::3], words[2::3], words[3::3]):
                assert eq == "="
                values[key] = float(value)
    assert values.get("done") == 1
    return m, values


def test_unit_lpf_charge(unit):
    m, got = unit
    c1, c2, r = m["c1"], m["c2"], m["r"]
    v1 = 0.30 - 0.30 * math.exp(-2e-6 / (r * c1))  # C1 parked from 0 V for 2 us through R
    q = c1 * v1 + c2 * 0.30 + 10e-6 * 1e-9
    assert got["lpf_settled_v"] == pytest.approx(q / (c1 + c2), abs=2e-7)
    tau = r * c1 * c2 / (c1 + c2)
    d_inf = 10e-6 * r * c1 / (c1 + c2)
    d = d_inf + (0.30 - v1 - d_inf) * math.exp(-1e-9 / tau)
    assert got["lpf_after_pulse_v"] == pytest.approx((q + c1 * d) / (c1 + c2), abs=1e-5)  # 19.8 mV above 0.30 V
    assert got["lpf_back_v"] == pytest.approx((c1 * v1 + c2 * 0.30) / (c1 + c2), abs=2e-7)


def test_unit_cp_currents(unit):
    m, got = unit
    ratio, mean = m["icp_updn_ratio"], 20 * m["icp_lsb"]
    assert got["cp_up_a"] == pytest.approx(mean * 2 * ratio / (1 + ratio), rel=1e-6)
    assert got["cp_dn_a"] == pytest.approx(-mean * 2 / (1 + ratio), rel=1e-6)
    assert got["cp_hold_a"] == 0 and got["park"] == 1 and got["vpark"] == pytest.approx(m["v_hold"])
    assert got["cp_off_a"] == 0


def test_unit_pfd_widths(unit):
    m, got = unit
    reset = m["pfd_reset_s"] * 1e9
    assert got["pfd_lead_up_ns"] == pytest.approx(0.1 + reset, abs=1e-6)  # ref 0.1 ns ahead
    assert got["pfd_lead_dn_ns"] == pytest.approx(reset, abs=1e-6)
    assert got["pfd_lag_up_ns"] == pytest.approx(reset, abs=1e-6)  # fb 0.3 ns ahead
    assert got["pfd_lag_dn_ns"] == pytest.approx(0.3 + reset, abs=1e-6)


def test_unit_vco_curve(unit):
    m, got = unit
    row = m["band_fit"][3]
    assert got["vco_b3_0p30_hz"] == pytest.approx(cubic(row, 0.30), rel=1e-4)
    assert got["vco_b3_0p10_hz"] == pytest.approx(cubic(row, 0.20) + slope(row, 0.20) * (0.10 - 0.20), rel=1e-4)
    hot = 0.5 * cubic(row, 0.30) * (1 + m["fine_drift_pct_per_20c"] / 100)
    assert got["vco_b3_0p30_half_hot_hz"] == pytest.approx(hot, rel=1e-4)


def test_unit_vco_fixed_leg(unit):
    m, got = unit
    f = cubic(m["band_fit"][3], 0.30)
    assert got["vco_leg_off_hz"] == pytest.approx(0.05 * f, rel=2e-3)  # the fine leg's share alone
    # one BIAS_TAU_S after the bias returns (hold low): 1 - 1/e of the fixed leg; 20 cycles averaged
    assert got["vco_leg_tau_hz"] == pytest.approx(f * (0.05 + 0.95 * (1 - math.exp(-1))), rel=5e-3)


def rail_share(m, deficit):
    return 1 - m["rail_push_per_v"] * deficit - m["rail_bend_per_v2"] * deficit ** 2


def test_unit_vco_rail(unit):
    m, got = unit
    f = cubic(m["band_fit"][3], 0.30)
    assert rail_share(m, 0.05) == pytest.approx(0.9175)
    assert got["vco_rail_low_hz"] == pytest.approx(f * rail_share(m, 0.05), rel=1e-3)
    assert got["vco_rail_high_hz"] == pytest.approx(f * (1 + m["rail_push_per_v"] * 0.02), rel=1e-3)
    assert got["vco_rail_starved_edges"] == 0


def test_unit_vreg(unit):
    m, got = unit
    level = m["vreg_gain"] * 0.45
    assert got["vreg_at_start_v"] == pytest.approx(0.99 * level, abs=2e-4 * level)  # 1 % short at VREG_START_S
    assert got["vreg_on_v"] == pytest.approx(level, rel=1e-6)
    assert got["vreg_off_tau_v"] == pytest.approx(level / math.e, rel=2e-3)


def test_unit_bias_vref(unit):
    m, got = unit
    level, tau_b, tau_h, tau_v = m["vref_level"], m["bias_start_s"] / 3, m["vref_bypass_tau_s"], m["vref_tau_s"]
    # en with hold high: the bias current rises with tau_b, vref follows it through the bypass, tau_h
    t = 200e-9
    i0 = 1 - math.exp(-t / tau_b)
    v0 = level * (1 - (tau_h * math.exp(-t / tau_h) - tau_b * math.exp(-t / tau_b)) / (tau_h - tau_b))
    assert got["bias_vref_hold_v"] == pytest.approx(v0, rel=2e-4)
    # then en and hold low together: the current falls with tau_b, vref follows through tau_v
    b = level * i0 * tau_b / (tau_b - tau_v)
    expected = (v0 - b) * math.exp(-1) + b * math.exp(-tau_v / tau_b)
    assert got["bias_vref_tau_v"] == pytest.approx(expected, rel=5e-3)
    assert got["bias_vref_tau_v"] == pytest.approx(level / math.e, rel=0.08)


def test_unit_mmd_and_bias(unit):
    _, got = unit
    assert got["mmd_p4_ext1"] == 20
    assert got["mmd_p5_ext0"] == 13
    assert got["bias_at_start"] == pytest.approx(1 - math.exp(-3), abs=1e-3)


def test_unit_div2(unit):
    _, got = unit
    assert got["div2_stopped_half"] == 0 and got["div2_en_low_rises"] == 0
    assert got["div2_edges_to_first"] == 3  # two retiming flops, then the toggle
    assert got["div2_rises_in_20"] == 10
    assert got["div2_rises_after_fall_high"] == 0 and got["div2_rises_after_fall_low"] == 0
    assert got["div2_half_parked"] == 0
    # every pulse a whole clock period (1 ns), the last ones included
    assert got["div2_high_min_ns"] == pytest.approx(1.0, abs=1e-6)
    assert got["div2_high_max_ns"] == pytest.approx(1.0, abs=1e-6)
    assert got["div2_low_min_ns"] == pytest.approx(1.0, abs=1e-6)


def test_band_fit_from_table(tmp_path):
    points = [0.20, 0.2833, 0.3667, 0.45]
    rows = [[8e9 / 1.08 ** code, 6e9 / 1.08 ** code, 1e8, -1.5e9] for code in range(16)]
    text = "code," + ",".join(f"f_at_{v:.4f}V_hz" for v in points) + "\n"
    for code, row in enumerate(rows):
        text += f"{code}," + ",".join(f"{cubic(row, v):.9e}" for v in points) + "\n"
    (tmp_path / "t.csv").write_text(text)
    got = rnmparams.band_fit_from_table(tmp_path / "t.csv")
    for row_got, row in zip(got, rows):
        assert row_got[0] == pytest.approx(row[0], rel=1e-6)
        assert row_got[1] == pytest.approx(row[1], rel=1e-5)
        assert row_got[3] == pytest.approx(row[3], rel=1e-3)
    (tmp_path / "u.csv").write_text("\n".join(text.split("\n")[:-3]))  # band 15 missing
    with pytest.raises(ValueError):
        rnmparams.band_fit_from_table(tmp_path / "u.csv")
    (tmp_path / "v.csv").write_text(text.replace("f_at_0.2000V_hz", "f_at_xV_hz"))
    with pytest.raises(ValueError):
        rnmparams.band_fit_from_table(tmp_path / "v.csv")


# ---- the invariants' checker: a sound search passes, each broken one is caught ----------------

@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checks")
    params = rnmparams.write(folder / "ocaclk7_params.svh", known())
    vvp = folder / "c.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "checks_stimulus", "-o", str(vvp), str(params),
                    str(ROOT / "tb" / "ocaclk7_checks.sv"), str(ROOT / "tests" / "cases" / "checks_stimulus.sv")],
                   check=True, capture_output=True, text=True, timeout=60)

    def run_case(case, lead=False):
        done = subprocess.run(["vvp", "-n", str(vvp), f"+case={case}"], capture_output=True, text=True, timeout=60)
        found = [line.split() for line in done.stdout.splitlines() if line.startswith("errors = ")]
        assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
        if lead:
            return int(found[0][2]), float(found[0][8])
        return int(found[0][2]), int(found[0][5])
    return run_case


@pytest.mark.parametrize("case", ["good", "failgood"])
def test_checks_sound_search_passes(checks, case):
    assert checks(case) == (0, 1)


@pytest.mark.parametrize("case", ["uneven", "notbinary", "kept", "wrap", "failunexpected", "failmissed", "window"])
def test_checks_broken_invariant_caught(checks, case):
    errors, searches = checks(case)
    assert errors >= 1 and searches == 1


def test_checks_rail_up_one_cycle_before_the_window_passes(checks):
    # the first window opens 6 cycles after the search starts; the rail within 1 % one cycle before
    assert checks("railjust", lead=True) == (0, pytest.approx(4.0))


@pytest.mark.parametrize("case,lead", [("raillate", -4.0), ("raildip", -64.0), ("raillow", None)])
def test_checks_rail_not_up_at_the_first_window_caught(checks, case, lead):
    errors, got = checks(case, lead=True)
    assert errors == 1
    assert got < 0 if lead is None else got == pytest.approx(lead)


# ---- the closed bench on a slow rail ------------------------------------------------------------

@pytest.fixture(scope="module")
def cold_on(tmp_path_factory):
    """A cold start at N = 20 in Icarus on the tt parameters with some of them changed."""
    def run(**change):
        folder = tmp_path_factory.mktemp("cold")
        m = dict(rnmparams.read(ROOT / "tb" / "ocaclk7_params_tt.svh"), **change)
        sim = rnmrun.build_icarus(rnmparams.write(folder / "p.svh", m), folder)
        return rnmrun.run(sim, "cold", n=20, early=1, stop_us=8.0)
    return run


def test_cold_start_rail_up_before_the_first_window(cold_on):
    result, notes = cold_on()
    assert result["fails"] == 0, notes
    assert 200.0 < result["rail_lead_ns"] < 288.0  # the first window opens 288 ns after bias_en


def test_cold_start_on_the_vref_studys_bypass_is_caught(cold_on):
    # the vref study's first branch: with hold high vref still charges through Rref Cfl, 414 ns at tt
    result, notes = cold_on(vref_bypass_tau_s=414e-9)
    assert result["fails"] >= 1 and result["rail_lead_ns"] < 0
    assert any("vreg not within 1 %" in note for note in notes)
