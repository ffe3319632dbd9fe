"""Tests of doc/tools/datasheet.py, the datasheet's tables from a sign-off run's folder: a known answer from a
tiny fake run written here, and missing or garbled inputs that must stop it with a message naming them."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches", "doc/tools")]

import datasheet  # noqa: E402
import plots  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RUN = "the fake run of the test"
ONE = 1.5  # every figure the test does not look at


def log(values, extra=()):
    return "\n".join([f"{name} = {value}    ; {note}" for name, (value, note) in values.items()] + list(extra)) + "\n"


def figures(names, **known):
    out = {name: (ONE, "") for name in names}
    for name, value in known.items():
        out[name] = value if isinstance(value, tuple) else (value, "")
    return out


def band_table():
    """f = f0 (1 + 0.8 (v - 0.20)), f0 = 5 GHz x 0.9^code: Kv = 0.8 f0 on both edges, Kv/f 0.8 and 0.8/1.2."""
    points = [0.2 + k * 0.25 / 3 for k in range(4)]
    lines = ["code," + ",".join(f"f_at_{v:.4f}V_hz" for v in points)]
    for code in range(16):
        f0 = 5e9 * 0.9 ** code
        lines.append(f"{code}," + ",".join(f"{f0 * (1 + 0.8 * (v - 0.2)):.6e}" for v in points))
    return "\n".join(lines) + "\n"


def cold_lines(lock_us):
    return [f"N = {n}: real-number cold start: band {20 - n} (this bench's search {20 - n}), code 17, vctrl 0.3000 V, "
            f"lock {lock_us[n]:.3f} us, cal_fail 0" for n in range(12, 21)]


def loop_lines():
    return [f"N = {n}: band {20 - n:2d}, vctrl 0.3000 V, Kv/f 1.000 /V, code 17, Icp 17.00 uA: -3 dB {n / 2:.2f} MHz, "
            f"crossover 5.00 MHz, margin {50 + n:.1f} deg" for n in range(12, 21)]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(root):
    spec = root / "spec"
    write(root / "report.json", json.dumps({"verdict": "OPEN"}))
    for c, (vdd, temp, scale) in zip(CORNERS, ((0.7, 25, 1.0), (0.665, 125, 1.2), (0.735, -40, 0.8))):
        write(spec / "vco" / c / "header.spice", f"* {c}\n.temp {temp}\n.param vdd={vdd}\n.param rscale={scale}\n.param cscale={scale}\n")
        write(spec / "vco" / c / "vco_table.csv", band_table())
        write(spec / "vco" / c / "command.log", log(figures(
            ["f_low_ghz", "f_high_ghz", "step_max_pct", "f_top_ghz", "div_fmax_ghz"],
            f_low_ghz=1.234 if c == "tt" else ONE, overlap_min_pct=(60.0, "least adjacent-band overlap, between codes 0 and 1"),
            kvf_low_edge_min=0.8, kvf_low_edge_max=0.8, kvf_high_edge_min=0.8 / 1.2, kvf_high_edge_max=0.8 / 1.2)))
        model = figures(["jitter_ring_ps", "jitter_r_ps", "jitter_rpb_ps", "jitter_bias_ps", "jitter_pump_ps", "jitter_ref_ps",
                         "jitter_pfd_ps", "jitter_div_ps", "jitter_inband_ps", "l_ring_free_1mhz_dbc", "corner_1f3_mhz",
                         "fom_ring_dbc", "p_ring_mw", "fom_pll_db", "r_kohm", "c1_pf", "c2_pf", "bw_min_mhz", "bw_max_mhz",
                         "pm_min_deg", "bw_mm_min_mhz", "bw_mm_max_mhz", "drift_margin_mv", "pbias_v", "v_hold_v"],
                        jitter_ps=2.0, lock_us=2.9, window_margin_mv=(40.0, f"at {c}: N = 13, less 3 sigma of hold's level"))
        if c != "ff":
            model["drift_cold_pct"] = (-0.5, "ring at band 3, die 20 C colder")
        if c != "ss":
            model["drift_hot_pct"] = (0.5, "ring at band 3, die 20 C hotter")
        lock_us = {n: 2.51 for n in range(12, 21)}
        lock_us[19] = 2.9
        write(spec / "model" / c / "command.log", log(model, [
            f"jitter budget at 5 GHz, corner {c}: an estimate (model/noise.py); band 3, vctrl 0.2876 V (given by the bench)"]
            + cold_lines(lock_us) + loop_lines()))
        write(spec / "loop" / c / "command.log", log(figures(
            ["preset_band", "preset_vctrl_v", "window_margin_mv", "locked", "spe_ps", "settle_correction_pct",
             "tran_correction_ps", "settle_correction_same_ps", "step_err_pct"], p_mw=1.0)))
        write(spec / "pump" / c / "command.log", log(figures(
            ["band", "v_lock", "kv_ghz_per_v", "kvf", "icp_ua", "updn_mismatch_pct", "spo_ps", "ripple_v1_uv"], spur_dbc=-80.04)))
        write(spec / "startup" / c / "command.log", log(figures(
            ["vctrl_window_mv", "vctrl_final_mv", "f_window_ghz", "f_final_ghz", "ring_start_err_pct"])))
        write(spec / "half" / c / "command.log", log(figures(
            ["pulses", "pulse_min_pct", "skew_n12_ps", "half_uw_n20", "half_uw_n12"],
            skew_ps=0.62, skew_n20_ps=-0.62, half_ua_n20=60.04 if c == "ff" else ONE, half_ua_n12=36.1)))
    for c in ("ss", "ff"):
        write(spec / "vcomm" / c / "command.log", log(figures(
            ["f_high_mm_sigma_pct", "f_low_mm_sigma_pct"], f_high_mm_min_ghz=(5.1, "least of 20 seeds (seed 7)"),
            f_low_mm_max_ghz=(2.5, "greatest of 20 seeds (seed 3)"))))
        for temp in (-40, 125):
            write(spec / "vco_ends" / f"{c}_temp_{temp}" / "run.log", "pbias_mv = 300.0\nf_low_ghz = 2.0\nf_high_ghz = 6.0\n")
            write(spec / "pfd" / f"{c}_temp_{temp}" / "run.log", "reset_ps            =  5.0e+01\nskew_ps = -1e-02\n")
    for c, temp, vdd in datasheet.LOOP_ENDS:
        write(spec / "model" / f"{c}_temp_{temp}_vdd_{vdd}" / "command.log", log(figures(
            ["pm_min_deg"], bw_min_mhz=(4.5 if c == "ff" else 6.0, "N = 15, R -20%, C +20% of nominal"),
            bw_max_mhz=(10.4 if vdd == 0.665 else 9.0, "N = 14, corner"), bw_mm_min_mhz=5.25, bw_mm_max_mhz=11.75)))
    write(spec / "duty" / "ss" / "command.log", log(figures(
        ["band", "v_lock", "duty_matched_pct"], duty_min_pct=(48.0, "least (seed 18)"), duty_max_pct=(52.0, "greatest (seed 1)"),
        half_min_pct=(49.1, "least of clk_half (seed 4)"), half_max_pct=(50.9, "greatest of clk_half (seed 11)"))))
    write(spec / "logic" / "tt" / "command.log", "\n".join(
        f"cold start N = {n}: lock 2.600 us, vctrl 0.3000 V, band 3, icode 17: pass" for n in range(12, 21)) + "\nfailures = 0\n")
    return root


def sheet(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# sheet\n\nhand-written\n\n{datasheet.BEGIN}\nold tables\n{datasheet.END}\n\nmore hand-written\n")
    return path


def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(f"| {start}"))


def test_known_answer_from_a_fake_run(tmp_path):
    run, path = fake_run(tmp_path / "run"), sheet(tmp_path)
    assert datasheet.main([str(run), "--run", RUN, "--datasheet", str(path)]) == 0
    text = path.read_text()
    assert text.startswith("# sheet\n\nhand-written\n") and text.endswith("more hand-written\n")
    assert "old tables" not in text and "SIGNOFF OPEN" in text and text.count(f"Run: {RUN}.") == len(datasheet.SECTIONS)
    assert row(text, "Slowest band (code 15)") == "| Slowest band (code 15) at vctrl = 0.20 V | 1.234 | 1.500 | 1.500 | GHz | schematic | `vco` |"
    # Kv = 0.8 f0 at both edges, f0 = 5 GHz x 0.9^15 .. 5 GHz
    assert "| 0.82..4.00 | 0.82..4.00 | 0.82..4.00 | GHz/V |" in row(text, "Kv at 0.20 V")
    assert "| 0.800..0.800 |" in row(text, "Kv/f at 0.20 V") and "| 0.667..0.667 |" in row(text, "Kv/f at 0.45 V")
    assert "| not run | 5.100 (seed 7) | not run |" in row(text, "Fastest band at 0.45 V, least of 20")  # its row is at ss
    assert "| 2.00 | 2.00 | 2.00 | ps rms | model (estimate) |" in row(text, "**Total")
    # 10 log10((2 ps)^2 x 1 mW / 1 mW) = -234.0 dB
    assert "| -234.0 | -234.0 | -234.0 | dB |" in row(text, "The same with P the whole core's power")
    assert "| -80.0 |" in row(text, "**Reference spur**")
    assert row(text, "19 |").startswith("| 19 | 2.900 (band 1, code 17) |")
    assert row(text, "worst").endswith("| 2.900 | 2.900 | 2.900 | 2.600 |")
    assert row(text.split("### Loop bandwidth and phase margin over N")[1], "20 |") == "| 20 | 10.00 | 70.0 | 10.00 | 70.0 | 10.00 | 70.0 |"
    assert "not run (beyond 125 °C)" in row(text, "The ring 20 °C hotter") and "not run (beyond -40 °C)" in row(text, "The ring 20 °C colder")
    assert row(text, "**Skew**").endswith("| 0.62 | 0.62 | 0.62 | ps | schematic | `half` |")
    assert "| -0.62 | -0.62 | -0.62 | ps |" in row(text, "`clk_half` after `clk_out` at N = 20")
    assert "| 1.5 | 1.5 | 60.0 | µA |" in row(text, "Supply current of `div2`")
    assert "| 36.1 | 36.1 | 36.1 | µA |" in row(text, "Supply current of the same")
    assert "| not run | 49.10 (seed 4) | not run | % |" in row(text, "**Least** period's duty of `clk_half`")
    assert "| not run | 50.90 (seed 11) | not run | % |" in row(text, "**Greatest** period's duty of `clk_half`")
    assert row(text, "ss, -40 °C") == "| ss, -40 °C | 300.0 | 2.000 | 6.000 | 50.0 | -0.010 |"
    assert row(text, "ss at -40 °C, 0.665 V") == ("| ss at -40 °C, 0.665 V | 6.00 (N = 15, R -20%, C +20% of nominal) | "
                                                "10.40 (N = 14, corner) | 1.5 | 5.25..11.75 |")
    assert row(text, "ff at 125 °C, 0.735 V").startswith("| ff at 125 °C, 0.735 V | 4.50 (N = 15, R -20%, C +20% of nominal) | 9.00 ")
    # a second run over its own output gives the same file
    assert datasheet.main([str(run), "--run", RUN, "--datasheet", str(path)]) == 0
    assert path.read_text() == text


@pytest.mark.parametrize("damage, says", [
    (lambda run: (run / "spec" / "pump" / "ss" / "command.log").unlink(), "spec/pump/ss/command.log"),
    (lambda run: __import__("shutil").rmtree(run / "spec" / "vcomm"), "spec/vcomm/ss"),
    (lambda run: (run / "report.json").unlink(), "report.json"),
    (lambda run: drop_line(run / "spec" / "pump" / "ff" / "command.log", "spur_dbc"), "spec/pump/ff/command.log has no figure spur_dbc"),
    (lambda run: drop_line(run / "spec" / "model" / "ss_temp_-40_vdd_0.735" / "command.log", "bw_max_mhz"),
     "spec/model/ss_temp_-40_vdd_0.735/command.log has no figure bw_max_mhz"),
    (lambda run: drop_line(run / "spec" / "model" / "ss" / "command.log", "N = 15: real"), "N = 15"),
    (lambda run: drop_line(run / "spec" / "half" / "ss" / "command.log", "half_ua_n12"), "spec/half/ss/command.log has no figure half_ua_n12"),
    (lambda run: drop_line(run / "spec" / "half" / "tt" / "command.log", "skew_ps"), "spec/half/tt/command.log has no figure skew_ps"),
    (lambda run: drop_line(run / "spec" / "duty" / "ss" / "command.log", "half_min_pct"), "spec/duty/ss/command.log has no figure half_min_pct"),
    (lambda run: (run / "spec" / "half" / "ff" / "command.log").unlink(), "spec/half/ff/command.log"),
    (lambda run: drop_line(run / "spec" / "logic" / "tt" / "command.log", "cold start N = 12"), "N = 12"),
    (lambda run: drop_line(run / "spec" / "model" / "tt" / "command.log", "jitter budget"), "jitter budget's operating point"),
])
def test_missing_input_fails_naming_it_and_leaves_the_datasheet(tmp_path, capsys, damage, says):
    run, path = fake_run(tmp_path / "run"), sheet(tmp_path)
    before = path.read_text()
    damage(run)
    assert datasheet.main([str(run), "--run", RUN, "--datasheet", str(path)]) == 1
    error = capsys.readouterr().err
    assert "FAILED" in error and says in error
    assert path.read_text() == before


def drop_line(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith(start)))


def test_garbled_inputs_fail(tmp_path):
    run, path = fake_run(tmp_path / "run"), sheet(tmp_path)
    table = run / "spec" / "vco" / "ff" / "vco_table.csv"
    good = table.read_text()
    table.write_text(good.replace("15,", "15,9e9,"))                 # a row longer than its header
    with pytest.raises(datasheet.Garbled, match="vco_table.csv"):
        datasheet.tables(run, RUN)
    lines = good.splitlines()
    table.write_text("\n".join(lines[:1] + [lines[1].replace("5.000000e+09", "5.5e+09")] + lines[2:]) + "\n")
    with pytest.raises(datasheet.Garbled, match="not the same run's table"):  # its Kv/f is no longer the log's
        datasheet.tables(run, RUN)
    table.write_text(good)
    pump = run / "spec" / "pump" / "tt" / "command.log"
    pump.write_text(pump.read_text() + "spur_dbc = -70\n")           # one figure printed twice, differently
    with pytest.raises(datasheet.Garbled, match="spur_dbc twice"):
        datasheet.tables(run, RUN)
    with pytest.raises(datasheet.Missing, match="no spec/ folder"):
        datasheet.tables(tmp_path, RUN)
    with pytest.raises(datasheet.Missing, match="empty --run"):
        datasheet.tables(run, "  ")
    path.write_text("# a datasheet without its markers\n")
    with pytest.raises(datasheet.Garbled, match="markers"):
        datasheet.replace_in(path, "tables")


def test_tuning_plot_names_its_run_and_needs_its_table(tmp_path):
    csv = tmp_path / "vco_table.csv"
    csv.write_text(band_table())
    plots.tuning(csv, tmp_path / "t.png", "tt", RUN)
    assert (tmp_path / "t.png").stat().st_size > 1000
    with pytest.raises(plots.Failed, match="no file"):
        plots.tuning(tmp_path / "none.csv", tmp_path / "u.png", "tt", RUN)


def test_half_enable_plot_names_its_run_and_needs_its_waveforms(tmp_path):
    t = np.linspace(0, 2e-9, 2001)
    square = 0.7 * (np.sin(2 * np.pi * 5e9 * t) > 0)
    columns = [square, square, square, 0.7 * (t > 0.5e-9), -5e-5 * square]
    np.savetxt(tmp_path / "half_n20.txt", np.column_stack([c for v in columns for c in (t, v)]))
    assert plots.main(["--half", str(tmp_path), "--run", RUN, str(tmp_path / "doc")]) == 0
    assert 1000 < (tmp_path / "doc" / "half_enable.png").stat().st_size < 100e3
    assert plots.main(["--half", str(tmp_path), str(tmp_path / "doc")]) == 1  # no run named
    np.savetxt(tmp_path / "half_n20.txt", np.column_stack([t, square] * 4))  # four vectors, not five
    with pytest.raises(plots.Failed, match="vectors"):
        plots.half_enable(tmp_path / "half_n20.txt", tmp_path / "h.png", RUN)
    with pytest.raises(plots.Failed, match="no file"):
        plots.half_enable(tmp_path / "none.txt", tmp_path / "h.png", RUN)
