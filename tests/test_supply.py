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


# ---- the supply bench's readings and the fold (benches/supplybench.py, model/supply.py) ----------

import supplybench  # noqa: E402

F0, DF, T_STEP, VDD = 5e9, 25e6, 30 / 5e9, 0.7


def ring_phase(t, f0=F0, df=DF, t_step=T_STEP):
    """Cycles of a ring at f0 that runs df faster from t_step on, phase-continuous."""
    return f0 * t + df * np.clip(t - t_step, 0.0, None)


def stepped_record(df=DF, delay_step=-2e-12, drift=0.0):
    """A ring, clk_local, dly_local and clk_out 20 ps apart each, clk_out's own stage `delay_step` faster
    after the step, vdd 10 mV up over 10 ps; drift: a ramp of the ring's frequency before the step."""
    t = np.arange(0.0, 70 / F0, 0.5e-12)
    vdd = VDD + 0.01 * np.clip((t - T_STEP) / 10e-12, 0.0, 1.0)
    phase = ring_phase(t, df=df) + 0.5 * drift * F0 * (t - T_STEP) ** 2 * (t < T_STEP)
    difference = 0.3 * np.sin(2 * np.pi * phase)

    def node(delay):
        return vdd / 2 * (1 + np.sin(2 * np.pi * np.interp(t - delay, t, phase)))

    last = 20e-12 + delay_step * (t > T_STEP)
    clk = vdd / 2 * (1 + np.sin(2 * np.pi * np.interp(t - 40e-12 - last, t, phase)))
    return t, vdd, difference, node(20e-12), node(40e-12), clk


def test_periods_read_a_known_frequency_step():
    t = np.arange(0.0, 60 / F0, 0.5e-12)
    middles, freqs = supplybench.periods(t, np.sin(2 * np.pi * ring_phase(t)))
    assert np.allclose(freqs[middles < T_STEP - 1 / F0], F0, rtol=1e-6)
    assert np.allclose(freqs[middles > T_STEP + 1 / F0], F0 + DF, rtol=1e-6)


def test_step_response_gives_the_frequency_and_delay_per_volt():
    found = supplybench.step_response(*stepped_record(), T_STEP)
    assert found["f"]["settled"] == pytest.approx(DF / 0.01, rel=1e-3)
    assert found["f"]["pre"] == pytest.approx(F0, rel=1e-6)
    assert found["d"]["pre"] == pytest.approx(60e-12, abs=5e-15)
    assert found["d"]["settled"] == pytest.approx(-2e-12 / 0.01, rel=1e-2)
    # the other sign of both
    found = supplybench.step_response(*stepped_record(df=-DF, delay_step=2e-12), T_STEP)
    assert found["f"]["settled"] == pytest.approx(-DF / 0.01, rel=1e-3)
    assert found["d"]["settled"] == pytest.approx(2e-12 / 0.01, rel=1e-2)


def test_step_response_refuses_a_drifting_start_and_a_garbled_record():
    with pytest.raises(Failed, match="pre-step frequency"):
        supplybench.step_response(*stepped_record(drift=2.5e5), T_STEP)
    t, vdd, difference, local, dly, clk = stepped_record()
    difference[100] = np.nan
    with pytest.raises(Failed):
        supplybench.step_response(t, vdd, difference, local, dly, clk, T_STEP)
    with pytest.raises(Failed):
        supplybench.step_response(t[:4000], vdd[:4000], difference[:4000], local[:4000], dly[:4000], clk[:4000], T_STEP)


def test_chain_delays_walk_back_through_each_stage():
    period = 200e-12
    ring_edges = np.arange(10) * period / 2
    local, dly = ring_edges + 15e-12, ring_edges + 35e-12
    out = ring_edges[::2] + 60e-12
    edges, delays = supplybench.chain_delays(out, [dly, local, ring_edges], period)
    assert np.allclose(delays, 60e-12) and np.allclose(edges, out)
    # a stage slower than 0.45 of a period cannot be told from the one before it
    with pytest.raises(Failed):
        supplybench.chain_delays(ring_edges[::2] + 95e-12, [ring_edges], period)


def test_pole_of_a_single_pole_and_the_highest_of_two():
    f = np.logspace(3, 9, 241)
    assert supplybench.pole_of(f, 1 / np.abs(1 + 1j * f / 35e3)) == pytest.approx(35e3, rel=1e-2)
    assert supplybench.pole_of(f, 3 / np.abs(1 + 1j * f / 133e3)) == pytest.approx(133e3, rel=1e-2)
    with pytest.raises(Failed):
        supplybench.pole_of(f, np.ones_like(f))
    with pytest.raises(Failed):
        supplybench.pole_of(f, np.full_like(f, np.nan))


def test_step_to_response_of_a_first_order_step():
    tau = 2e-9
    t = np.linspace(0.05e-9, 40e-9, 2000)
    h = supply.step_to_response(t, 2e9 * (1 - np.exp(-t / tau)), np.array([1e3, 1 / (2 * np.pi * tau), 1e9]))
    assert h[0] == pytest.approx(2e9, rel=1e-3)
    assert abs(h[1]) == pytest.approx(2e9 / math.sqrt(2), rel=1e-2)
    flat = supply.step_to_response(t, np.full_like(t, 1.5e9), np.array([1e5, 1e8]))
    assert np.allclose(flat, 1.5e9)
    with pytest.raises(Failed):
        supply.step_to_response(t[::-1], np.ones_like(t), np.array([1e6]))


def test_joined_pushing_is_static_at_dc_and_the_step_above_the_pole():
    f = np.array([1e-3, 1e8])
    joined = supply.joined_pushing(f, np.array([1.8e9, 1.8e9]), 1.8e9, 2.65e9, 35e3)
    assert joined[0] == pytest.approx(2.65e9, rel=1e-6)
    assert abs(joined[1]) == pytest.approx(1.8e9, rel=1e-3)


def test_fold_of_a_flat_pushing_is_the_model_jitter():
    flat = supply.folded_jitter_s(CLOSED, lambda f: np.full(np.shape(f), 2.75e9, complex),
                                  lambda f: np.zeros(np.shape(f), complex))
    assert flat == pytest.approx(supply.jitter_s(2.75e9, CLOSED), rel=1e-9)


def test_fold_takes_the_delay_through_the_ring_high_pass():
    delay = -100e-12
    f = np.logspace(5, 8, 4001)
    density = 1e-6 / (1e8 - 1e5)
    phase = (2 * np.pi * 5e9 * delay) ** 2 * density * np.abs(loop.sampled_ring_to_output(CLOSED, f)) ** 2
    expected = math.sqrt(np.trapezoid(phase * f, np.log(f))) / (2 * math.pi * 5e9)
    got = supply.folded_jitter_s(CLOSED, lambda f: np.zeros(np.shape(f), complex),
                                 lambda f: np.full(np.shape(f), delay, complex))
    assert got == pytest.approx(expected, rel=1e-9)
    # 100 ps/V is about 0.1 ps per mV rms, nearly all of it above the loop's bandwidth
    assert 0.08e-12 < got < 0.12e-12
    with pytest.raises(Failed):
        supply.folded_jitter_s(CLOSED, lambda f: np.full(np.shape(f), np.nan), lambda f: np.zeros(np.shape(f)))
