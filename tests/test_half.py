"""Tests of the half bench's measurements (benches/half.py)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import duty  # noqa: E402
import half  # noqa: E402
import outstage  # noqa: E402
from spice import Failed  # noqa: E402

VDD = 0.7
PERIOD = 200e-12


def square(t, period, high, delay=0.0, edge=10e-12):
    """0..VDD trapezoids of `period`, high for `high` (at VDD/2), rising through VDD/2 at delay + k period."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def record():
    return np.linspace(0, 4.1e-9, 41001)


def test_skew_of_known_delay_and_its_sign():
    t = record()
    clk_out = square(t, PERIOD, PERIOD / 2)
    late = square(t, 2 * PERIOD, PERIOD, delay=3e-12)
    early = square(t, 2 * PERIOD, PERIOD, delay=-3e-12)
    assert np.allclose(half.skews(t, clk_out, late, VDD / 2, start=0.5e-9), 3e-12, atol=0.05e-12)
    assert np.allclose(half.skews(t, clk_out, early, VDD / 2, start=0.5e-9), -3e-12, atol=0.05e-12)


def test_skew_is_taken_from_the_nearest_clock_edge():
    t = record()
    clk_out = square(t, PERIOD, PERIOD / 2)
    found = half.skews(t, clk_out, square(t, 2 * PERIOD, PERIOD, delay=PERIOD + 6e-12), VDD / 2, start=0.5e-9)
    assert np.allclose(found, 6e-12, atol=0.05e-12)


def test_skew_of_an_edge_on_the_falling_clock_is_half_a_period():
    t = record()
    clk_out = square(t, PERIOD, PERIOD / 2)
    found = half.skews(t, clk_out, square(t, 2 * PERIOD, PERIOD, delay=PERIOD / 2 + 1e-12), VDD / 2, start=0.5e-9)
    assert np.allclose(found, -(PERIOD / 2 - 1e-12), atol=0.05e-12)  # the clk_out edge 99 ps later is the nearer


def test_largest_keeps_the_sign_in_both_orders():
    assert half.largest([1e-12, -4e-12, 2e-12]) == -4e-12
    assert half.largest([2e-12, -4e-12, 1e-12][::-1]) == -4e-12
    assert half.largest([5e-12, -4e-12]) == 5e-12
    assert half.largest([-4e-12, 5e-12]) == 5e-12


def test_garbled_skew_inputs_fail():
    t = record()
    clk_out = square(t, PERIOD, PERIOD / 2)
    with pytest.raises(Failed):
        half.skews(t, clk_out, np.zeros_like(t), VDD / 2)  # clk_half never rises
    bad = clk_out.copy()
    bad[100] = np.nan
    with pytest.raises(Failed):
        half.skews(t, bad, clk_out, VDD / 2)
    with pytest.raises(Failed):
        half.largest([])


def enabled(t, start, stop, high=PERIOD):
    """clk_half parked low, toggling on clock edges from start to stop, parked low again."""
    v = square(t, 2 * PERIOD, high, delay=start)
    v[(t < start - 6e-12) | (t > stop)] = 0.0
    return v


def test_pulses_of_a_clean_enable_are_whole_periods():
    t = record()
    widths = half.pulses(t, enabled(t, 0.4e-9, 2.4e-9), VDD)
    assert len(widths) == 9  # five high and four low pulses between the parked levels
    assert np.allclose(widths, PERIOD, atol=0.5e-12)


def test_short_pulse_is_found_high_or_low():
    t = record()
    v = enabled(t, 0.4e-9, 2.4e-9)
    cut = v.copy()
    cut[(t > 2.1e-9) & (t < 2.4e-9)] = 0.0  # the last high pulse cut to half
    assert np.min(half.pulses(t, cut, VDD)) == pytest.approx(PERIOD / 2, abs=1e-12)
    late = enabled(t, 0.4e-9, 2.4e-9, high=PERIOD + 100e-12)  # low pulses shortened by half
    assert np.min(half.pulses(t, late, VDD)) == pytest.approx(PERIOD / 2, abs=1e-12)


def test_runt_counts_as_no_pulse():
    t = record()
    v = enabled(t, 0.4e-9, 2.4e-9)
    dip = v.copy()
    dip[(t > 1.25e-9) & (t < 1.30e-9)] = 0.6 * VDD  # a dip in a high pulse that stays above mid
    assert np.min(half.pulses(t, dip, VDD)) == 0.0
    weak = v.copy()
    weak[(t > 1.2e-9) & (t < 1.4e-9)] = np.minimum(weak[(t > 1.2e-9) & (t < 1.4e-9)], 0.7 * VDD)  # never reaches 0.8 vdd
    assert np.min(half.pulses(t, weak, VDD)) == 0.0
    assert np.min(half.pulses(t, v, VDD)) == pytest.approx(PERIOD, abs=0.5e-12)


def test_garbled_pulse_inputs_fail():
    t = record()
    with pytest.raises(Failed):
        half.pulses(t, np.zeros_like(t), VDD)
    with pytest.raises(Failed):
        half.pulses(t[::-1], enabled(t, 0.4e-9, 2.4e-9), VDD)
    v = enabled(t, 0.4e-9, 2.4e-9)
    v[5] = np.inf
    with pytest.raises(Failed):
        half.pulses(t, v, VDD)


def test_half_duty_is_read_from_clk_half_not_clk_out():
    t = record()
    clock = square(t, PERIOD, PERIOD / 2)
    slow = square(t, 2 * PERIOD, 0.48 * 2 * PERIOD)
    assert np.allclose(duty.duties(t, slow, VDD / 2, start=0.3e-9), 48.0, atol=0.05)
    assert np.allclose(duty.duties(t, clock, VDD / 2, start=0.3e-9), 50.0, atol=0.05)


def test_enable_drive_moves_at_each_edge_in_turn():
    text = outstage.half_en(edges=(1e-10, 3e-10))
    assert "pwl(0 0 1.00000e-10 0 1.20000e-10 {vdd} 3.00000e-10 {vdd} 3.20000e-10 0)" in text
    assert "pwl(0 {vdd} 1 {vdd})" in outstage.half_en(edges=(), start_high=True)


def test_supply_current_of_a_known_square_and_its_sign():
    t = record()
    clock = square(t, 2 * PERIOD, PERIOD)
    current = -100e-6 * clock / VDD  # ngspice's branch current of a source that delivers
    assert half.supply_current(t, current, clock, VDD / 2, 0.3e-9, 3.5e-9) == pytest.approx(50e-6, rel=1e-3)
    assert half.supply_current(t, -current, clock, VDD / 2, 0.3e-9, 3.5e-9) == pytest.approx(-50e-6, rel=1e-3)
    assert half.supply_current(t, 3 * current, clock, VDD / 2, 0.3e-9) == pytest.approx(150e-6, rel=1e-3)


def test_supply_current_keeps_to_whole_periods():
    t = record()
    clock = square(t, 2 * PERIOD, PERIOD)
    current = -100e-6 * clock / VDD
    start, stop = 0.3e-9, 3.38e-9  # 7 periods, a low tail of 0.1 ns before and a high one of 0.18 ns after
    window = (t >= start) & (t <= stop)
    assert -np.mean(current[window]) > 51e-6
    assert half.supply_current(t, current, clock, VDD / 2, start, stop) == pytest.approx(50e-6, rel=1e-3)


def test_garbled_supply_current_inputs_fail():
    t = record()
    clock = square(t, 2 * PERIOD, PERIOD)
    current = -100e-6 * clock / VDD
    with pytest.raises(Failed):
        half.supply_current(t, current, clock, VDD / 2, 0.3e-9, 0.6e-9)  # no whole period
    with pytest.raises(Failed):
        half.supply_current(t, current, np.zeros_like(t), VDD / 2, 0.0)  # the clock never rises
    with pytest.raises(Failed):
        half.supply_current(t, current[:-1], clock, VDD / 2, 0.0)
    bad = current.copy()
    bad[200] = np.nan
    with pytest.raises(Failed):
        half.supply_current(t, bad, clock, VDD / 2, 0.0)
    with pytest.raises(Failed):
        half.supply_current(t[::-1], current, clock, VDD / 2, 0.0)


def flop(t, move_at, clock, instant, rising, tau=7e-12, delay=17e-12):
    """A fake retiming flop: q follows a move of its input at `move_at` on the first clock rise that
    comes at least `instant` after it, later by tau * ln(1 ps / distance) within 1 ps of the instant."""
    later = clock[clock >= move_at + instant]
    edge = later[0]
    distance = max(abs(edge - move_at - instant), 1e-18)
    out = edge + delay + tau * max(0.0, np.log(1e-12 / distance))
    q = np.clip((t - out) / 5e-12 + 0.5, 0, 1) * VDD
    return q if rising else VDD - q


def test_decision_instant_of_a_fake_flop():
    t = np.linspace(0, 1.5e-9, 150001)
    clock = 37e-12 + PERIOD * np.arange(8)
    rise_lead, fall_lead = 32.7e-12, 6.1e-12

    def trial(delays):
        rise = flop(t, clock[1] + delays[0], clock, rise_lead, True)
        fall = flop(t, clock[5] + delays[1], clock, fall_lead, False)
        return half.taken(t, rise, clock, 1, True, VDD), half.taken(t, fall, clock, 5, False, VDD)

    found = half.decisions(trial, [half.SEARCH_SPAN, half.SEARCH_SPAN], 9)
    for (early, late), lead in zip(found, (rise_lead, fall_lead)):
        assert late - early == pytest.approx(96e-12 / 2 ** 9)
        assert early <= -lead <= late


def test_decision_pairs_follow_their_own_delay():
    rise_lead, fall_lead = 40e-12, 5e-12
    found = half.decisions(lambda d: (d[0] < -rise_lead, d[1] < -fall_lead), [(-64e-12, 32e-12)] * 2, 12)
    assert found[0][0] <= -rise_lead <= found[0][1] and found[1][0] <= -fall_lead <= found[1][1]
    swapped = half.decisions(lambda d: (d[0] < -fall_lead, d[1] < -rise_lead), [(-64e-12, 32e-12)] * 2, 12)
    assert swapped[0][0] <= -fall_lead <= swapped[0][1] and swapped[1][0] <= -rise_lead <= swapped[1][1]


def test_taken_reads_the_level_where_the_next_flop_samples():
    t = np.linspace(0, 1.0e-9, 10001)
    clock = 37e-12 + PERIOD * np.arange(5)
    early = flop(t, clock[1] - 50e-12, clock, 30e-12, True)
    late = flop(t, clock[1] - 10e-12, clock, 30e-12, True)
    assert half.taken(t, early, clock, 1, True, VDD)
    assert not half.taken(t, late, clock, 1, True, VDD)
    assert half.clock_to_output(t, early, clock, 1, True, VDD) == pytest.approx(17e-12, abs=0.2e-12)
    assert half.clock_to_output(t, late, clock, 1, True, VDD) == pytest.approx(17e-12, abs=0.2e-12)
    near = flop(t, clock[1] - 30.01e-12, clock, 30e-12, True)  # 10 fs inside: the flop resolves late
    assert half.clock_to_output(t, near, clock, 1, True, VDD) > 17e-12 + 4 * 7e-12
    assert half.taken(t, VDD - early, clock, 1, False, VDD)
    assert not half.taken(t, VDD - late, clock, 1, False, VDD)
    with pytest.raises(Failed):
        half.taken(t, early, clock, 1, False, VDD)  # a rise read as a fall


def test_a_span_that_misses_the_instant_fails():
    with pytest.raises(Failed):
        half.decisions(lambda d: (d[0] < -80e-12,), [(-64e-12, 32e-12)], 9)  # never taken
    with pytest.raises(Failed):
        half.decisions(lambda d: (d[0] > -20e-12,), [(-64e-12, 32e-12)], 9)  # the edges swapped


def test_garbled_decision_inputs_fail():
    with pytest.raises(Failed):
        half.decisions(lambda d: (True,), [(-64e-12, 32e-12)] * 2, 9)  # one answer for two delays
    with pytest.raises(Failed):
        half.decisions(lambda d: (0.4, 0.6), [(-64e-12, 32e-12)] * 2, 9)
    with pytest.raises(Failed):
        half.decisions(lambda d: (d[0] < 0,), [(32e-12, -64e-12)], 9)
    with pytest.raises(Failed):
        half.decisions(lambda d: (d[0] < 0,), [(-64e-12, 32e-12)], 0)
    t = np.linspace(0, 1.0e-9, 10001)
    clock = 37e-12 + PERIOD * np.arange(5)
    with pytest.raises(Failed):
        half.taken(t, np.full_like(t, VDD / 2), clock, 1, True, VDD)  # never decided
    with pytest.raises(Failed):
        half.taken(t, np.full_like(t, VDD), clock, 1, True, VDD)  # already high before the rise
    with pytest.raises(Failed):
        half.taken(t, flop(t, clock[1] - 50e-12, clock, 30e-12, True), clock[:2], 1, True, VDD)  # no next edge
    bad = flop(t, clock[1] - 50e-12, clock, 30e-12, True)
    bad[300] = np.nan
    with pytest.raises(Failed):
        half.taken(t, bad, clock, 1, True, VDD)
