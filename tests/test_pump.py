"""Tests of the pump and duty benches' measurements: the spur from vctrl's ripple (benches/pump.py) and
the duty of clk_out with its worst over seeds (benches/duty.py)."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import duty  # noqa: E402
import pump  # noqa: E402
from spice import Failed  # noqa: E402

FREF = 250e6


def ripple(v1, periods=6, drift=0.0, points=3000, seed=3):
    """vctrl with a known fundamental v1 at fref, a second harmonic, a steady drift, on uneven times."""
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, periods / FREF, points))
    t = np.concatenate([[0.0], t, [periods / FREF]])
    w = 2 * np.pi * FREF
    v = 0.31 + v1 * np.cos(w * t + 0.7) + 3 * v1 * np.cos(2 * w * t) + drift * t
    return t, v


def test_fundamental_reads_a_known_ripple_under_a_drift_and_a_harmonic():
    t, v = ripple(100e-6, drift=2e3)  # 2 mV/us: 8 uV a period, against a 100 uV ripple
    assert pump.fundamental(t, v, FREF, 1 / FREF, 4) == pytest.approx(100e-6, rel=0.01)


def test_fundamental_drift_would_bias_it_without_its_removal():
    t, v = ripple(1e-6, drift=2e3)
    assert pump.fundamental(t, v, FREF, 1 / FREF, 4) == pytest.approx(1e-6, rel=0.05)


def test_spur_of_a_known_ripple():
    # Kv 4 GHz/V, 1 mV at 250 MHz: beta = 16e-3, each sideband beta/2 = 8e-3, -41.94 dBc
    assert pump.spur_dbc(4e9, 1e-3) == pytest.approx(20 * math.log10(8e-3), abs=0.01)
    assert pump.spur_dbc(4e9, 1e-3) == pytest.approx(-41.94, abs=0.01)  # a factor of 2 is 6 dB


def test_spur_from_a_synthetic_vctrl():
    t, v = ripple(250e-6)
    v1 = pump.fundamental(t, v, FREF, 0.0, 5)
    assert pump.spur_dbc(4e9, v1) == pytest.approx(20 * math.log10(4e9 * 250e-6 / 5e8), abs=0.1)


@pytest.mark.parametrize("bad", ["short", "nan", "unsorted", "uncovered"])
def test_garbled_ripple_fails(bad):
    t, v = ripple(100e-6)
    if bad == "short":
        t, v = t[:3], v[:3]
    elif bad == "nan":
        v = v.copy()
        v[10] = np.nan
    elif bad == "unsorted":
        t = t[::-1].copy()
    with pytest.raises(Failed):
        pump.fundamental(t, v, FREF, 0.0 if bad != "uncovered" else 2 / FREF, 5)


def test_spur_refuses_nonpositive_inputs():
    for kv, v1 in ((0.0, 1e-3), (4e9, 0.0), (-4e9, 1e-3)):
        with pytest.raises(Failed):
            pump.spur_dbc(kv, v1)


def square(duty_pct, periods=8, period=200e-12, edge=10e-12, step=0.37e-12):
    """A 0..0.7 V trapezoid wave of a known duty at its mid level."""
    t = np.arange(0, periods * period, step)
    phase = ((t + 0.3e-12) % period) / period
    high = duty_pct / 100
    ramp = edge / period
    v = np.clip(np.minimum(phase / ramp, (high + ramp - phase) / ramp), 0, 1)  # mid-level at ramp/2, high + ramp/2
    return t, 0.7 * v


def test_duty_of_a_known_square_wave():
    for value in (40.0, 50.0, 57.5):
        t, v = square(value)
        found = duty.duties(t, v, 0.35)
        assert len(found) >= 6
        assert np.allclose(found, value, atol=0.05)


def test_duty_is_not_its_complement():
    t, v = square(40.0)
    assert np.allclose(duty.duties(t, 0.7 - v, 0.35), 60.0, atol=0.05)


def test_worst_duty_in_both_orders():
    a, b = np.array([49.0, 47.5, 49.2]), np.array([52.5, 51.0, 50.0])
    assert duty.extremes({1: a, 2: b}) == (47.5, 1, 52.5, 2)
    assert duty.extremes({1: b, 2: a}) == (47.5, 2, 52.5, 1)


def test_spread_is_the_sample_deviation_of_each_seeds_mean():
    # means 50, 52 and 54 whatever the periods' order: sigma (n - 1) exactly 2, not 1.63 (n) nor 4
    per_seed = {1: np.array([49.0, 51.0]), 2: np.array([52.5, 51.5]), 3: np.array([54.0, 54.0])}
    assert duty.spread(per_seed) == pytest.approx(2.0, abs=1e-12)
    assert duty.spread({3: per_seed[3], 1: per_seed[1], 2: per_seed[2]}) == pytest.approx(2.0, abs=1e-12)
    assert duty.spread({1: np.array([50.0, 50.0]), 2: np.array([50.0, 50.0])}) == 0.0


def test_spread_refuses_too_few_or_garbled_seeds():
    for per_seed in ({}, {1: np.array([50.0])}, {1: np.array([50.0]), 2: np.array([np.nan, 50.0])}):
        with pytest.raises(Failed):
            duty.spread(per_seed)


def test_garbled_duty_inputs_fail():
    t, v = square(50.0)
    with pytest.raises(Failed):
        duty.duties(t[:3], v[:3], 0.35)
    with pytest.raises(Failed):
        duty.duties(t, np.full_like(v, 0.1), 0.35)  # never crosses: no whole period
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(Failed):
        duty.duties(t, bad, 0.35)
    with pytest.raises(Failed):
        duty.extremes({})


def test_settled_finds_where_an_exponential_tends():
    k = np.arange(32)
    assert duty.settled(50.0 + 2.0 * 0.9 ** k) == pytest.approx(50.0, abs=1e-6)
    assert duty.settled(50.0 - 2.0 * 0.9 ** k) == pytest.approx(50.0, abs=1e-6)  # from below too
    assert duty.settled(50.0 + 2.0 * 0.9 ** k) != pytest.approx(50.0 + 2.0 * 0.9 ** 31, abs=1e-3)  # not its last value


def test_settled_of_a_settled_or_noisy_series_is_its_last_window():
    x = np.array([50.2, 50.1] * 16)
    assert duty.settled(x) == pytest.approx(np.mean(x[28:31]), abs=1e-9)  # windows at 8, 18, 28
    with pytest.raises(Failed):
        duty.settled(np.ones(12))


def ring_phases(periods=6, period=200e-12, step=0.37e-12):
    """outp - outn as a 0.2 V sine and a gate that follows 0.89 of it on a 0.33 V level."""
    t = np.arange(0, periods * period, step)
    difference = 0.2 * np.sin(2 * np.pi * t / period)
    return t, difference, 0.33 + 0.89 * 0.1 * np.sin(2 * np.pi * t / period)


def test_at_phase_reads_at_the_rise_through_the_level():
    t, difference, gate = ring_phases()
    # rising through -0.1 V of a 0.2 V sine: 1/12 of a period before each zero, where the gate is
    # 0.33 - 0.89 * 0.05; at the zero crossing it would read 0.33
    found = duty.at_phase(t, difference, -0.1, gate)
    assert len(found) == 6
    assert np.allclose(found, 0.33 - 0.0445, atol=2e-4)
    assert np.allclose(duty.at_phase(t, difference, 0.0, gate), 0.33, atol=2e-4)
    # a falling level is not read: the gate there would be 0.33 + 0.0445 on the other side
    assert not np.allclose(duty.at_phase(t, -difference, -0.1, gate), 0.33 - 0.0445, atol=2e-3)


def test_at_phase_refuses_garbled_records():
    t, difference, gate = ring_phases()
    bad = gate.copy()
    bad[50] = np.nan
    for args in ((t, difference, -0.1, bad), (t[::-1], difference, -0.1, gate), (t, difference, -0.1, gate[:-1]),
                 (t, difference, 0.5, gate), (t[:3], difference[:3], -0.1, gate[:3])):
        with pytest.raises(Failed):
            duty.at_phase(*args)
