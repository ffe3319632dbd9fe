"""Tests of the vref study's readings (benches/vref_study.py)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

import vref_study  # noqa: E402

TEMPS = np.arange(-40.0, 125.1, 5.0)


def test_window_of_a_straight_line():
    # 0.1 mV/C: 2 mV over any 20 C, 16.5 mV over the whole range
    level = 0.44 + 1e-4 * TEMPS
    assert vref_study.worst_window(TEMPS, level) == pytest.approx(2e-3, rel=1e-6)
    assert vref_study.worst_window(TEMPS, level, span=165) == pytest.approx(16.5e-3, rel=1e-6)


def test_window_finds_a_local_step_in_either_direction():
    # a 3 mV step at 60 C on a flat level, up and down, in either sweep order
    up = 0.44 + 3e-3 * (TEMPS > 60)
    for level in (up, 0.88 - up):
        assert vref_study.worst_window(TEMPS, level) == pytest.approx(3e-3)
        assert vref_study.worst_window(TEMPS[::-1], level[::-1]) == pytest.approx(3e-3)


@pytest.mark.parametrize("temps, values", [([], []), ([0, 20], [0.4, np.nan]), ([0, 20, 40], [0.4, 0.4])])
def test_window_of_garbage_fails(temps, values):
    with pytest.raises(vref_study.Failed):
        vref_study.worst_window(temps, values)


def test_settle_time_of_an_exponential():
    # tau = 400 ns after a start at 20 ns: within 1 % at tau * ln(100)
    times = np.linspace(0, 6e-6, 60001)
    start, tau = 20e-9, 400e-9
    values = 0.44 * (1 - np.exp(-np.clip(times - start, 0, None) / tau))
    expected = tau * np.log(100 / (1 - np.exp(-(times[-1] - start) / tau)))
    assert vref_study.settle_time(times, values, start) == pytest.approx(expected, rel=0.01)
    assert vref_study.settle_time(times, values, start, share=0.1) == pytest.approx(tau * np.log(10), rel=0.01)


def test_settle_time_of_a_ramp_that_never_stops_fails():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(vref_study.Failed):
        vref_study.settle_time(times, times * 1e5 + 0.1, 0.0)


def test_settle_time_too_late_in_the_run_fails():
    # tau = 1 us in a 3 us run: 1 % is reached at 4.6 us, after the run
    times = np.linspace(0, 3e-6, 3001)
    with pytest.raises(vref_study.Failed):
        vref_study.settle_time(times, 0.44 * (1 - np.exp(-times / 1e-6)), 0.0)


def test_pole_of_a_first_order_filter():
    freqs = np.logspace(3, 8, 201)
    for corner in (92e3, 133e3, 212e3):
        gain = 1 / np.abs(1 + 1j * freqs / corner)
        assert vref_study.pole(freqs, gain) == pytest.approx(corner, rel=0.01)


def test_pole_missing_from_the_sweep_fails():
    freqs = np.logspace(3, 5, 41)
    with pytest.raises(vref_study.Failed):
        vref_study.pole(freqs, 1 / np.abs(1 + 1j * freqs / 1e7))


def test_supply_move_picks_the_larger_move_with_its_sign():
    level = np.array([0.440, 0.441, 0.442])
    up = level + np.array([1e-4, 2e-4, 1e-4])
    down = level - np.array([1e-4, 3e-4, 1e-4])
    assert vref_study.supply_move(level, up, down) == pytest.approx(-3e-4)
    assert vref_study.supply_move(level, down, up) == pytest.approx(-3e-4)
    assert vref_study.supply_move(level[::-1], up[::-1], down[::-1]) == pytest.approx(-3e-4)


def test_supply_move_of_a_rising_worst_in_either_order():
    level = np.ones(4)
    up = level * (1 + np.array([2e-4, 5e-4, 1e-4, 0.0]))
    down = level * (1 - np.array([2e-4, 1e-4, 1e-4, 0.0]))
    assert vref_study.supply_move(level, up, down) == pytest.approx(5e-4)
    assert vref_study.supply_move(level, down, up) == pytest.approx(5e-4)


@pytest.mark.parametrize("level, up, down", [([], [], []), ([0.44, 0.44], [0.44], [0.44, 0.44]),
                                             ([0.44], [np.nan], [0.44])])
def test_supply_move_of_garbage_fails(level, up, down):
    with pytest.raises(vref_study.Failed):
        vref_study.supply_move(level, up, down)
