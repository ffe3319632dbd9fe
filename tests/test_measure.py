"""Tests of ocaclk7's own measuring code (model/) and of the behavioural loop it is checked against."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corners  # noqa: E402
import loopruns  # noqa: E402
import mismatch  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


def test_rises_finds_each_rising_crossing():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    edges = spice.rises(t, v, 0.35)
    assert len(edges) == 9  # t = 1..9 ns; t = 0 starts at the level and is not a crossing
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-14)


def test_cubic_fit_and_solve_recover_a_known_curve():
    true = np.array([5e9, 4e9, 1e9, -2e9])
    points = np.linspace(0.20, 0.45, 4)
    fit = ring.cubic_through(points, [ring.cubic(true, v) for v in points])
    assert np.allclose(fit, true, rtol=1e-6)
    v = ring.solve(fit, 5.2e9)
    assert ring.cubic(fit, v) == pytest.approx(5.2e9, rel=1e-9)


def test_solve_refuses_a_target_outside_the_window():
    with pytest.raises(spice.Failed):
        ring.solve(np.array([5e9, 4e9, 0, 0]), 9e9)


def test_band_search_keeps_the_nearer_bracketing_band(monkeypatch):
    # Equal 8 % steps in log f, code 0 fastest: 8.5 GHz at code 0.
    table = {code: 8.5e9 / 1.08 ** code for code in range(16)}
    monkeypatch.setattr(ring, "ring_sweep", lambda runner, code, points, tag: np.array([table[code]]))
    for target in (5.0e9, 4.2e9, 6.9e9, 3.0e9):
        chosen, _ = ring.find_band(None, target)
        best = min(table, key=lambda code: abs(table[code] - target))
        assert chosen == best, target


def test_controls_program_the_divider_for_each_n():
    for n, ext, program in ((12, 0, 4), (15, 0, 7), (16, 1, 0), (20, 1, 4)):
        text = loopruns.controls(None, 3, n=n)
        assert f"vext ext 0 {{{ext}*vdd}}" in text
        for bit in range(4):
            assert f"vp{bit} p{bit} 0 {{{(program >> bit) & 1}*vdd}}" in text


def test_mismatch_offsets_every_transistor_and_only_them():
    text = ("Nm1 d g s vss nmos_lvt nfin=2 l=40n\n"
            "Nm2 d g s vdd pmos_slvt nfin=4 l=20n m=2\n"
            "R1 a b {8k*rscale}\nC1 a vss {1p*cscale}\nxsub a b vdd vss inv\n")
    once, count = mismatch.apply(text, seed=3)
    again, _ = mismatch.apply(text, seed=3)
    other, _ = mismatch.apply(text, seed=4)
    assert count == 2 and once == again and once != other
    assert once.count("delvtrand=") == 2
    assert "R1 a b {8k*rscale}\n" in once and "xsub a b vdd vss inv" in once


def test_mismatch_offset_goes_before_a_trailing_comment():
    # ngspice reads nothing after `$`, so an offset written after the comment would be lost.
    text = "Nm1 d g s vss nmos_lvt nfin=2 l=40n $ mirror: l=40n for matching\nNm2 d g s vss nmos_lvt nfin=2 l=40n\n"
    out, count = mismatch.apply(text, seed=1)
    first, second = out.split("\n")[:2]
    assert count == 2
    assert first.index("delvtrand=") < first.index("$") and first.endswith("$ mirror: l=40n for matching")
    assert "delvtrand=" in second


def test_behavioural_loop_locks_after_a_phase_step(tmp_path):
    folder = corners.write("tt", tmp_path)
    deck = tmp_path / "deck.sp"
    parts = ["benches/behav/pfd_b.sp", "benches/behav/cp_b.sp", "benches/behav/vcodiv_b.sp", "cells/lpf.sp",
             "tests/cases/loop_behavioural.sp"]
    deck.write_text("* behavioural loop test\n.include header.spice\n"
                    + "".join(f'.include "{ROOT / part}"\n' for part in parts) + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and not spice.ERRORS.search(done.stdout), done.stdout[-2000:]
    t, (ref, fb, vctrl) = spice.wrdata(folder / "loop_behavioural.txt", 3)

    class Corner:
        vdd = 0.7

    locked, mean, spread, move, t_ref, errors = loopruns.lock_figures(Corner, t, ref, fb, vctrl)
    assert locked and abs(mean) < 5e-12
    step = loopruns.phase_errors(t_ref, spice.rises(t, fb, 0.35))
    assert step.min() < -90e-12  # the step was seen: fb led the delayed reference by about 100 ps


def test_free_run_moves_vctrl_towards_the_reference_frequency(monkeypatch):
    # A ring 0.65 % slow at the fitted vctrl: the correction must raise vctrl (frequency rises with it).
    fit = np.array([5e9, 4.8e9, 0, 0])
    seen = []

    def fake_core_run(runner, name, code, v, reference_text, stop, cp_en=1):
        seen.append(v)
        f_ring = 0.9935 * ring.cubic(fit, v)
        period = spice.N_LOOP / f_ring
        t = np.linspace(0, stop, 200001)
        fb = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 1.3e-9) / period)
        return t, [fb, fb, fb, fb, fb, fb]

    class Runner:
        vdd = 0.7

    monkeypatch.setattr(loopruns, "core_run", fake_core_run)
    v, edges = loopruns.free_run(Runner, 5, spice.V_MID, fit)
    assert seen[1] > seen[0]
    assert abs(0.9935 * ring.cubic(fit, v) / spice.N_LOOP - spice.FREF) < 0.02e6


def test_run_b_must_start_in_lock(monkeypatch, tmp_path):
    # Run B's figures: a start 104 ps off lock fails `locked` even with the right count and sign.
    def fake_parts(b):
        monkeypatch.setattr(loopruns, "find_band", lambda runner, target: (5, {5: 5e9}))
        monkeypatch.setattr(loopruns, "ring_sweep", lambda *a, **k: np.array([4.4e9, 4.8e9, 5.2e9, 5.6e9]))
        t = np.linspace(0, 600e-9, 1000)
        monkeypatch.setattr(loopruns, "settling_run", lambda runner, fit, v: (t, t, t, t * 0 + v, t * 0 + v))
        monkeypatch.setattr(loopruns, "lock_figures", lambda runner, *a: (True, 2e-12, 1e-12, 1e-5, np.linspace(440e-9, 599e-9, 40), np.zeros(40)))
        monkeypatch.setattr(loopruns.np, "savetxt", lambda *a, **k: None)
        monkeypatch.setattr(loopruns, "transistor_run", lambda *a, **k: b)

    base = {"counts": [20] * 9, "before": -2e-12, "after": -98e-12, "end": -30e-12, "power": 7e-4, "dvz": -4e-4, "v": 0.3}
    class Runner:
        vdd, seconds, dir = 0.7, {}, tmp_path
    for start_error, expected in ((8e-12, 1), (104e-12, 0)):
        fake_parts(dict(base, start_error=start_error))
        printed = []
        monkeypatch.setattr(loopruns, "emit", lambda name, value, note="": printed.append((name, value)))
        loopruns.loop_bench(Runner)
        assert dict(printed)["locked"] == expected
