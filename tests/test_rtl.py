"""Tests of the logic (rtl/ocaclk7_ctrl.sv): Verilator's lint, the reset test in Icarus, and the
rules of the sequence around an idealised ring (tests/cases/ctrl_ideal_ring.sv), each shown able to
fail on a slip in a copy of the logic."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT / "tb"))

import reset  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_ideal_ring.sv"
EXPECTED_CASES = {
    "cold_start_n20", "sequence_cycles", *(f"lock_n{n}" for n in range(12, 21)), "edge_sweep_no_lol",
    "n_out_of_range_refused", "tol_3_refused", "steady_error_raises_lol", "control_write_clears_lol",
    "ref_stops_in_lock", "ref_back_relocks", "no_auto_relock_keeps_loop",
    "no_auto_relock_locks_again", "beyond_fast_end", "beyond_fast_end_steady_20us",
    "beyond_slow_end", "beyond_slow_end_steady_20us", "inside_slow_end", "inside_fast_end",
    "fb_absent_in_search", "band_override_no_search", "band_override_locks", "icp_override",
    "overrides_off_band_kept", "band_override_in_lock", "band_override_ends_band_stays",
    "half_en_raised_in_lock", "half_en_lowered_in_lock", "reset_mid_search", "after_reset_locks",
    "n_written_mid_search",
}


def logic_copy(tmp_path, old=None, new=None):
    """rtl/ into tmp_path, with one exact piece of the logic replaced (it must be there once)."""
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    if old is not None:
        text = (folder / "ocaclk7_ctrl.sv").read_text()
        assert text.count(old) == 1, f"the slip's text is not in the logic once: {old!r}"
        (folder / "ocaclk7_ctrl.sv").write_text(text.replace(old, new))
    return folder


def ideal_ring(tmp_path, rtl_dir=RTL):
    """{case: passed} and the failures figure of tests/cases/ctrl_ideal_ring.sv in Icarus."""
    vvp = tmp_path / "case.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(rtl_dir), "-o", str(vvp), str(CASES),
                           str(rtl_dir / "ocaclk7_ctrl.sv")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    cases = {m[0]: m[1] == "pass" for m in re.findall(r"^case (\w+) = (pass|FAIL)", done.stdout, re.M)}
    figure = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
    assert len(figure) == 1, done.stdout[-500:]
    return cases, int(figure[0])


def test_verilator_lint_is_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", f"-I{RTL}", str(RTL / "ocaclk7_ctrl.sv")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "%Warning" not in done.stderr and "%Error" not in done.stderr, done.stderr


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert reset.run(tmp_path) == 0


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    # cal_fail's flop loses its reset: unknown in all four checks (reset held twice, released twice).
    folder = logic_copy(tmp_path, "      cal_fail_q <= 1'b0;\n      band", "      band")
    assert reset.run(tmp_path / "run", rtl_dir=folder) == 4


def test_reset_test_raises_on_a_logic_that_does_not_compile(tmp_path):
    folder = logic_copy(tmp_path, "endmodule", "")
    with pytest.raises(RuntimeError):
        reset.run(tmp_path / "run", rtl_dir=folder)


def test_reset_test_raises_without_the_generated_table(tmp_path):
    folder = logic_copy(tmp_path)
    (folder / "ocaclk7_tables.svh").unlink()
    with pytest.raises(RuntimeError):
        reset.run(tmp_path / "run", rtl_dir=folder)


def test_every_rule_holds_around_an_ideal_ring(tmp_path):
    cases, failures = ideal_ring(tmp_path)
    assert set(cases) == EXPECTED_CASES
    assert failures == 0 and all(cases.values()), [name for name, ok in cases.items() if not ok]


def test_a_search_of_the_wrong_sense_is_caught(tmp_path):
    # Keeping the bit when the count is not above W (the comparison's sense swapped).
    folder = logic_copy(tmp_path, "if (cnt <= W) code_n = code & ~mask;", "if (cnt > W) code_n = code & ~mask;")
    cases, failures = ideal_ring(tmp_path, folder)
    assert failures > 0 and not cases["lock_n12"] and not cases["lock_n20"]


def test_a_longer_park_is_caught(tmp_path):
    # 128 cycles of park instead of 64: the sequence's cycle counts move, nothing else.
    folder = logic_copy(tmp_path, "PARK = 8'd64;", "PARK = 8'd128;")
    cases, failures = ideal_ring(tmp_path, folder)
    assert not cases["sequence_cycles"] and cases["cold_start_n20"] and failures >= 1


def test_a_lock_without_the_phase_account_misses_the_steady_error(tmp_path):
    folder = logic_copy(tmp_path, "if (acct_off || wd_seen) loss = 1'b1;", "if (wd_seen) loss = 1'b1;")
    cases, failures = ideal_ring(tmp_path, folder)
    assert not cases["steady_error_raises_lol"] and cases["edge_sweep_no_lol"] and failures >= 1


def test_an_override_held_on_the_pins_alone_is_caught(tmp_path):
    # The band override shown on the pins without loading the band: clearing it in lock jumps back.
    folder = logic_copy(tmp_path, "    if (ctl_bovr_n) code_n = bovr_n;\n", "")
    text = (folder / "ocaclk7_ctrl.sv").read_text()
    pins = "      band     <= code_n;\n      icode    <= ctl_iovr_n ? iovr_n : icp_table(n_n, code_n);"
    assert text.count(pins) == 1
    (folder / "ocaclk7_ctrl.sv").write_text(text.replace(pins, (
        "      band     <= ctl_bovr_n ? bovr_n : code_n;\n"
        "      icode    <= ctl_iovr_n ? iovr_n : icp_table(n_n, ctl_bovr_n ? bovr_n : code_n);")))
    cases, failures = ideal_ring(tmp_path, folder)
    assert not cases["band_override_ends_band_stays"] and cases["band_override_locks"] and failures >= 1
