"""Tests of the regulator bench's readings (benches/vreg.py)."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import spice  # noqa: E402
import vreg  # noqa: E402


def two_pole(gain, f1, f2, freq):
    return gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def two_pole_answer(gain, f1, f2):
    """Exact crossover and margin of gain / ((1 + s/p1)(1 + s/p2))."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


FREQ = np.logspace(3, 10, 7 * 40 + 1)


@pytest.mark.parametrize("f2", [30e6, 100e6, 400e6])
def test_phase_margin_of_a_known_two_pole_loop(f2):
    fc, pm = two_pole_answer(1000.0, 100e3, f2)
    found_fc, found_pm = vreg.phase_margin(FREQ, two_pole(1000.0, 100e3, f2, FREQ))
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert found_pm == pytest.approx(pm, abs=0.3)


def test_phase_margin_values_are_far_apart():
    # the second pole at the crossover leaves 45 deg, four times above it about 76 deg
    low = vreg.phase_margin(FREQ, two_pole(1000.0, 100e3, 100e6, FREQ))[1]
    high = vreg.phase_margin(FREQ, two_pole(1000.0, 100e3, 400e6, FREQ))[1]
    assert 48 < low < 56 and 74 < high < 80


def test_a_third_pole_lowers_the_margin():
    loop = two_pole(1000.0, 100e3, 400e6, FREQ) / (1 + 1j * FREQ / 60e6)
    assert vreg.phase_margin(FREQ, loop)[1] < 40


def test_least_over_loads_in_both_orders():
    margins = [vreg.phase_margin(FREQ, two_pole(1000.0, 100e3, f2, FREQ))[1] for f2 in (100e6, 400e6)]
    assert vreg.least(margins) == (pytest.approx(margins[0]), 0)
    assert vreg.least(margins[::-1]) == (pytest.approx(margins[0]), 1)
    assert vreg.least([66.5, 61.1, 70.0]) == (pytest.approx(61.1), 1)


@pytest.mark.parametrize("bad", [[], [61.0, float("nan")], [[1.0, 2.0]]])
def test_least_of_nothing_or_garbage_fails(bad):
    with pytest.raises(spice.Failed):
        vreg.least(bad)


def test_loop_that_never_crosses_fails():
    with pytest.raises(spice.Failed):
        vreg.phase_margin(FREQ, two_pole(1000.0, 100e3, 1e12, FREQ) * 1e-4)


def test_loop_of_the_wrong_sign_fails():
    with pytest.raises(spice.Failed):
        vreg.phase_margin(FREQ, -two_pole(1000.0, 100e3, 100e6, FREQ))


def test_garbled_loop_data_fail():
    loop = two_pole(1000.0, 100e3, 100e6, FREQ)
    with pytest.raises(spice.Failed):
        vreg.phase_margin(FREQ[::-1], loop)
    with pytest.raises(spice.Failed):
        vreg.phase_margin(FREQ[:-1], loop)
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(spice.Failed):
        vreg.phase_margin(FREQ, broken)


def test_garbled_ac_file_fails():
    with pytest.raises(spice.Failed):
        vreg.columns(ROOT / "tests" / "cases" / "vreg_ac_short_row.txt", 2)


def test_missing_ac_file_fails():
    with pytest.raises(spice.Failed):
        vreg.columns(ROOT / "tests" / "cases" / "no_such_vreg_run.txt", 2)


def test_rejection_of_a_known_gain():
    freq = np.logspace(3, 9, 61)
    gain = 0.05 / (1 + 1j * freq / 1e8)
    assert vreg.rejection_db(freq, gain, 1e3) == pytest.approx(26.02, abs=0.01)
    assert vreg.rejection_db(freq, gain, 1e8) == pytest.approx(26.02 + 3.01, abs=0.05)
    with pytest.raises(spice.Failed):
        vreg.rejection_db(freq, gain, 1e10)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 20001)
    tau, start = 2e-9, 20e-9
    v = np.where(t < start, 0.0, 0.59 * (1 - np.exp(-(t - start) / tau)))
    settle, final = vreg.settle_time(t, v, start)
    assert final == pytest.approx(0.59, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_refuses_a_run_still_moving():
    t = np.linspace(0, 200e-9, 2001)
    v = 0.59 * (1 - np.exp(-t / 100e-9))
    with pytest.raises(spice.Failed):
        vreg.settle_time(t, v, 0.0)


def test_dropout_of_a_clipped_regulator():
    vdd = np.linspace(0.70, 0.50, 201)
    vreg_level = np.minimum(0.59, vdd - 0.03)
    assert vreg.dropout_point(vdd, vreg_level) == pytest.approx(0.03, abs=1e-4)
    assert vreg.dropout_point(vdd, np.minimum(0.59, vdd - 0.06)) == pytest.approx(0.06, abs=1e-4)


def test_dropout_needs_a_fall_out_of_regulation():
    vdd = np.linspace(0.70, 0.60, 101)
    with pytest.raises(spice.Failed):
        vreg.dropout_point(vdd, np.full_like(vdd, 0.59))
    with pytest.raises(spice.Failed):
        vreg.dropout_point(vdd[::-1], np.minimum(0.59, vdd[::-1] - 0.03))


def test_probe_goes_between_the_tap_and_the_pair():
    text = (ROOT / "cells" / "vreg.sp").read_text()
    probed = vreg.probed(text)
    assert ".subckt vreg_probe en vref vreg vdd vss\nVprobe vfbt fb dc 0 ac 1\n" in probed
    assert "\nRfa vreg fb " in probed and "\nCfa vreg fb " in probed and "\nCfb fb vss " in probed
    gates = [line for line in probed.split("\n") if line.startswith("Nfb")]
    assert gates and all(line.split()[2] == "vfbt" for line in gates)
    assert all(line.split()[2] == "vref" for line in probed.split("\n") if line.startswith("Nrf"))
    with pytest.raises(spice.Failed):
        vreg.probed(text.replace(" fb tail ", " fbx tail "))
    with pytest.raises(spice.Failed):
        vreg.probed(text.replace(".subckt vreg ", ".subckt other "))
