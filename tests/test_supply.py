"""Tests of the supply-noise figure (model/supply.py) and the slow-clock divider count (benches/mmdslow.py)."""

import math
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import loop  # noqa: E402
import mmdslow  # noqa: E402
import supply  # noqa: E402
from spice import Failed  # noqa: E402

OPEN = loop.Loop(icp=1e-30, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)
CLOSED = loop.Loop(icp=18e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4.2e9, n=20)


def test_open_loop_jitter_has_its_closed_form():
    # 2.75 GHz/V, 1 mV rms over 100 kHz..100 MHz: variance K^2 sigma^2 / (f2 - f1) (1/f1 - 1/f2)
    variance = 2.75e9 ** 2 * 1e-6 / (1e8 - 1e5) * (1e-5 - 1e-8)
    expected = math.sqrt(variance) / (2 * math.pi * 5e9)
    assert expected == pytest.approx(27.7e-12, rel=2e-3)
    assert supply.jitter_s(2.75e9, OPEN) == pytest.approx(expected, rel=1e-4)
    assert supply.open_loop_jitter_s(2.75e9) == pytest.approx(expected, rel=1e-9)


def test_jitter_scales_with_noise_and_pushing_and_the_loop_takes_most():
    one = supply.jitter_s(2.75e9, CLOSED)
    assert supply.jitter_s(2.75e9, CLOSED, rms=2e-3) == pytest.approx(2 * one, rel=1e-9)
    assert supply.jitter_s(-5.5e9, CLOSED) == pytest.approx(2 * one, rel=1e-9)
    # the loop leaves about K^2 S (4/3) / f_crossover of the open loop's 27.7 ps: a few ps
    assert 3e-12 < one < 8e-12
    wide = loop.Loop(icp=36e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4.2e9, n=20)
    assert supply.jitter_s(2.75e9, wide) < one


@pytest.mark.parametrize("args", [(float("nan"), CLOSED), (2e9, CLOSED, 0.0), (2e9, CLOSED, 1e-3, (1e8, 1e5))])
def test_jitter_refuses_garbled_input(args):
    with pytest.raises(Failed):
        supply.jitter_s(*args)


def test_pushing_takes_the_supplies_in_order():
    assert supply.pushing(4.99e9, 5.01e9, 0.69, 0.71) == pytest.approx(1e9)
    assert supply.pushing(5.01e9, 4.99e9, 0.69, 0.71) == pytest.approx(-1e9)
    with pytest.raises(Failed):
        supply.pushing(4.99e9, 5.01e9, 0.71, 0.69)
    with pytest.raises(Failed):
        supply.pushing(0.0, 5.01e9, 0.69, 0.71)


def test_at_supply_moves_the_one_supply_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param rscale=1.0\n")
    runner = types.SimpleNamespace(header=header, dir=tmp_path, vdd=0.7, seconds={})
    moved = supply.at_supply(runner, 0.71, "high")
    assert ".param vdd=0.7100" in moved.header.read_text() and moved.vdd == 0.71 and runner.vdd == 0.7
    header.write_text(".temp 25\n")
    with pytest.raises(Failed):
        supply.at_supply(runner, 0.71, "high")


def test_program_bits_follow_the_divider():
    assert mmdslow.program(12) == (0, 0, 1, 0, 0)
    assert mmdslow.program(15) == (1, 1, 1, 0, 0)
    assert mmdslow.program(16) == (0, 0, 0, 0, 1)
    assert mmdslow.program(20) == (0, 0, 1, 0, 1)
    with pytest.raises(Failed):
        mmdslow.program(7)


def waves(plan, period, ratio_of=None, vdd=0.7):
    """A clock of `period` and a divided output whose edges follow the plan, N clocks apart, each
    divided edge a tenth of a period after a clock edge."""
    stop = plan[-1][3] + period
    t = np.arange(0.0, stop, period / 40)
    clk = vdd * ((t / period) % 1.0 < 0.5)
    edges, k = [], 1
    while k * period < stop:
        edges.append((k + 0.1) * period)
        now = next((r for r, _, _, high in plan if k * period < high), plan[-1][0])
        k += ratio_of(now, k) if ratio_of else now
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + 2 * period)] = vdd
    return t, clk, fb


def test_counts_pass_a_right_divider_and_catch_a_wrong_one():
    period = 0.33e-9
    plan = mmdslow.schedule(period, ratios=(12, 13, 20))
    t, clk, fb = waves(plan, period)
    found, wrong = mmdslow.counts(t, clk, fb, 0.35, plan)
    assert wrong == 0 and all(len(found[n]) >= 3 and set(found[n]) == {n} for n in (12, 13, 20))
    # a cell that drops a swallow at N = 13 divides by 12 there
    t, clk, fb = waves(plan, period, lambda n, k: 12 if n == 13 else n)
    found, wrong = mmdslow.counts(t, clk, fb, 0.35, plan)
    assert set(found[13]) == {12} and wrong == len(found[13]) and set(found[20]) == {20}


def test_counts_take_a_stopped_output_as_wrong_and_refuse_garbled_runs():
    period = 0.33e-9
    plan = mmdslow.schedule(period, ratios=(12, 20))
    t, clk, fb = waves(plan, period)
    assert mmdslow.counts(t, clk, np.zeros_like(fb), 0.35, plan)[1] == 2 * mmdslow.COUNTED
    with pytest.raises(Failed):
        mmdslow.counts(t[: len(t) // 2], clk[: len(t) // 2], fb[: len(t) // 2], 0.35, plan)
    bad = clk.copy()
    bad[10] = np.nan
    with pytest.raises(Failed):
        mmdslow.counts(t, bad, fb, 0.35, plan)
    with pytest.raises(Failed):
        mmdslow.counts(t, np.zeros_like(clk), fb, 0.35, plan)
