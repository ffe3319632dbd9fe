"""Tests of the jitter budget's measurements (model/noise.py): the ISF from kicked crossings, the
upconversion, the 1/f^3 corner, the jitter integral, the tuning-port relation, and garbled inputs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches", "doc/tools")]

import loop  # noqa: E402
import noise  # noqa: E402
import plots  # noqa: E402
from spice import Failed  # noqa: E402

T = 200e-12  # a 5 GHz period


def kicked_wave(gamma, kicks, signs, drift=0.0, points_per_period=100):
    """sin of a phase that runs at 2 pi / T, drifts slowly (a quadratic phase), and steps at each kick
    by sign * gamma(x), x the phase the kick meets (rad, 0 where sin rises through zero).
    Returns (t, v, x at each kick, each step)."""
    stop = kicks[-1] + 4 * T
    t = np.arange(0, stop, T / points_per_period)
    free = lambda u: 2 * math.pi * u / T + drift * (u / 1e-9) ** 2  # noqa: E731
    phase = free(t)
    xs, steps, total = [], [], 0.0
    for tk, sign in zip(kicks, signs):
        x = (free(tk) + total) % (2 * math.pi)
        step = sign * gamma(x)
        phase[t > tk] += step
        total += step
        xs.append(x)
        steps.append(step)
    return t, np.sin(phase), np.array(xs), np.array(steps)


def test_crossings_of_a_sine_are_exact():
    t = np.arange(0, 2e-9, T / 60)
    rise, fall = noise.crossings(t, np.sin(2 * math.pi * t / T + 0.3))
    want = (np.arange(1, 11) - 0.3 / (2 * math.pi)) * T
    assert np.allclose(rise, want[: len(rise)], atol=5e-17) and len(rise) >= 9
    fall = fall[fall > rise[0]]
    assert np.allclose(fall - rise[: len(fall)], T / 2, atol=5e-17)


def test_isf_steps_recover_known_phase_steps_under_drift():
    k = 24
    kicks = 2e-9 + np.arange(k) * (3 + 1 / k) * T
    signs = np.array([(-1) ** j for j in range(k)], float)
    gamma = lambda x: 0.004 + 0.01 * np.cos(x) - 0.003 * np.sin(2 * x)  # noqa: E731  rad a kick
    for drift in (0.003, -0.0008):  # a slower ring opens the kicks' phases: more would leave a gap
        t, v, x, _ = kicked_wave(gamma, kicks, signs, drift=drift)
        got_x, steps, resid, c = noise.isf_steps(t, v, kicks, signs, T)
        assert np.allclose(got_x, x, atol=0.03)  # its local period against the mean one: 0.5 % of a cycle
        # a phase advance comes as an earlier crossing: step = -dphi T / (2 pi)
        want = -gamma(x) * T / (2 * math.pi)
        assert np.allclose(steps, want, rtol=0, atol=0.01 * np.abs(want).max())
        assert c[0] == pytest.approx(-0.004 * T / (2 * math.pi), rel=0.01)  # the mean: Gamma's dc
        assert resid < 5e-15


def test_isf_kicks_spaced_for_another_period_leave_a_gap():
    # 24 kicks (3 + 1/24) periods apart step once round the cycle only if spaced by the ring's own
    # period: 1.3 % off (spaced for 5 GHz) or 0.3 % off (a period timed while the ring still slows)
    # they bunch, and the fit must refuse them before it interpolates across the gap
    k = 24
    signs = np.array([(-1) ** j for j in range(k)], float)
    gamma = lambda x: 0.004 + 0.01 * np.cos(x) - 0.003 * np.sin(2 * x)  # noqa: E731  rad a kick
    for spacing in (T / 1.0128, T * 0.997):
        kicks = 2e-9 + np.arange(k) * (3 + 1 / k) * spacing
        t, v, x, _ = kicked_wave(gamma, kicks, signs)
        assert noise.kick_coverage(x)[0] > 2 * math.pi / 12
        with pytest.raises(Failed, match="gap"):
            noise.isf_steps(t, v, kicks, signs, T)
    own = 2e-9 + np.arange(k) * (3 + 1 / k) * T
    t, v, x, _ = kicked_wave(gamma, own, signs)
    _, steps, _, _ = noise.isf_steps(t, v, own, signs, T)
    want = -gamma(x) * T / (2 * math.pi)
    assert np.allclose(steps, want, rtol=0, atol=0.01 * np.abs(want).max())


def test_kick_coverage_of_known_sets():
    even = np.arange(24) * 2 * math.pi / 24 + 0.1
    gap, span = noise.kick_coverage(even[::-1])
    assert gap == pytest.approx(2 * math.pi / 24, rel=1e-9)
    assert span == pytest.approx(2 * math.pi * 23 / 24, rel=1e-9)
    # the widest gap inside the list, then across 2 pi
    inside = np.array([0.2, 1.0, 1.5, 4.0, 5.0, 6.0])
    assert noise.kick_coverage(inside) == pytest.approx((2.5, 2 * math.pi - 2.5), rel=1e-9)
    across = np.array([1.0, 1.5, 2.0, 3.0])
    assert noise.kick_coverage(across) == pytest.approx((2 * math.pi - 2.0, 2.0), rel=1e-9)


def test_kick_coverage_refuses_garbled_phases():
    for bad in ([], [1.0], [0.5, np.nan], [-0.1, 1.0], [1.0, 7.0], [[0.1, 0.2], [0.3, 0.4]]):
        with pytest.raises(Failed):
            noise.kick_coverage(bad)


def test_settled_period_is_the_one_after_the_start():
    # a ring 5 % fast at its start that settles to T (tau 150 ps)
    t = np.arange(0, 2e-9, T / 100)
    tau = 150e-12
    phase = 2 * math.pi * (t + 0.05 * tau * (1 - np.exp(-t / tau))) / T
    got = noise.settled_period(t, np.sin(phase), 2e-9)
    assert got == pytest.approx(T, rel=1e-4)
    rise, _ = noise.crossings(t, np.sin(phase))
    assert rise[1] - rise[0] < 0.995 * T


def test_settled_period_refuses_a_ring_still_settling_or_garbled():
    t = np.arange(0, 2e-9, T / 100)
    tau = 1e-9
    slowing = np.sin(2 * math.pi * (t + 0.05 * tau * (1 - np.exp(-t / tau))) / T)
    with pytest.raises(Failed, match="settling"):
        noise.settled_period(t, slowing, 2e-9)
    with pytest.raises(Failed):
        noise.settled_period(t, np.zeros_like(t), 2e-9)
    with pytest.raises(Failed):
        noise.settled_period(t, np.sin(2 * math.pi * t / T), 0.5e-9)  # two periods before the end
    with pytest.raises(Failed):
        noise.settled_period(t, np.full_like(t, np.nan), 2e-9)
    with pytest.raises(Failed):
        noise.settled_period(t[:-1], np.sin(2 * math.pi * t / T), 2e-9)


def test_isf_mean_survives_a_drift_that_mimics_it():
    # all steps equal: their sum grows like a frequency offset; the alternating signs keep it apart
    k = 20
    kicks = 2e-9 + np.arange(k) * (3 + 1 / k) * T
    signs = np.array([(-1) ** j for j in range(k)], float)
    for drift in (-0.0008, 0.002):
        t, v, _, _ = kicked_wave(lambda x: 0.01, kicks, signs, drift=drift)
        _, steps, _, _ = noise.isf_steps(t, v, kicks, signs, T)
        assert np.mean(steps) == pytest.approx(-0.01 * T / (2 * math.pi), rel=2e-3)


def test_isf_steps_refuse_a_flat_or_short_waveform():
    t = np.linspace(0, 10e-9, 5000)
    kicks = np.array([3e-9, 4e-9, 5e-9])
    with pytest.raises(Failed):
        noise.isf_steps(t, np.zeros_like(t), kicks, [1, -1, 1], T)
    with pytest.raises(Failed):
        noise.isf_steps(t, np.sin(2 * math.pi * t / T), kicks, [1, -1], T)  # signs missing


def test_phase_psd_white_and_upconverted_parts():
    x = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    px = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    s_w = np.full(8, 1e-22)
    # Gamma = A cos x on white noise: mean(g^2) S = A^2 S / 2, and nothing upconverted
    a = 3e13
    flat = noise.phase_psd(x, a * np.cos(x), px, np.tile(s_w[:, None], (1, 3)), s_w)
    assert np.allclose(flat, a ** 2 * 1e-22 / 2, rtol=1e-2)
    # a constant Gamma on 1/f noise: g^2 S(f)
    f = np.array([1e3, 1e5, 1e7])
    s = 1e-22 * (1 + 1e6 / f)
    got = noise.phase_psd(x, np.full_like(x, a), px, np.tile(s, (8, 1)), s_w)
    assert np.allclose(got, a ** 2 * s, rtol=1e-9)


def test_corner_of_a_known_flicker_profile():
    f = np.logspace(3, 10, 71)
    for fc in (0.35e6, 2e6):
        assert noise.corner_1f3(f, 1e5 * (1 + fc / f), 1e5) == pytest.approx(fc, rel=2e-2)
    with pytest.raises(Failed):
        noise.corner_1f3(f, 1e5 * (1 + 1e20 / f), 1e5)  # never down to its floor


def test_jitter_of_a_flat_profile_has_its_closed_form():
    f = np.logspace(5, 8, 301)
    l = np.full_like(f, 1e-10)  # -100 dBc/Hz
    want = math.sqrt(2 * 1e-10 * (100e6 - 100e3)) / (2 * math.pi * 5e9)
    assert want == pytest.approx(4.4988e-12, rel=1e-4)
    assert noise.jitter_s(f, l) == pytest.approx(want, rel=1e-4)


def test_jitter_of_a_1_over_f2_profile_has_its_closed_form():
    f = np.logspace(4, 9, 2001)
    l = 1e-9 * (1e6 / f) ** 2
    want = math.sqrt(2 * 1e-9 * 1e12 * (1 / 100e3 - 1 / 100e6)) / (2 * math.pi * 5e9)
    assert noise.jitter_s(f, l) == pytest.approx(want, rel=1e-3)


def test_jitter_refuses_garbled_spectra():
    f = np.logspace(5, 8, 11)
    for bad in (np.full(11, np.nan), np.full(11, -1e-10), np.full(10, 1e-10)):
        with pytest.raises(Failed):
            noise.jitter_s(f, bad)
    with pytest.raises(Failed):
        noise.jitter_s(np.logspace(6, 8, 11), np.full(11, 1e-10))  # does not reach 100 kHz
    with pytest.raises(Failed):
        noise.jitter_s(f[::-1], np.full(11, 1e-10))


def test_tune_port_relation_against_a_hand_value():
    # 2 k T R (Kv/f)^2: 2 * 1.380649e-23 * 300.15 K * 8 kOhm * (4 GHz/V / 1 MHz)^2 = 1.0609e-9 (-89.74 dBc/Hz)
    got = noise.tune_port_l(8e3, 27.0, 4e9, 1e6)
    assert got == pytest.approx(1.06087e-9, rel=1e-4)
    assert 10 * math.log10(got) == pytest.approx(-89.74, abs=0.01)
    with pytest.raises(Failed):
        noise.tune_port_l(-8e3, 27.0, 4e9, 1e6)


def test_loop_resistor_transfer_meets_the_relation_above_crossover():
    # the budget takes the resistor through loop.py; well above the crossover and below R Cs's pole the
    # loop's 2kTR |H|^2 must fall onto 2kTR (Kv/f)^2 times (C1/(C1+C2))^2
    p = loop.Loop(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20)
    f = 60e6
    shaped = 2 * noise.K_BOLTZMANN * 300.15 * p.r * abs(loop.resistor_to_output(p, f)) ** 2
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    pole = 1 + (2 * math.pi * f * p.r * cs) ** 2
    free = noise.tune_port_l(p.r, 27.0, p.kv, f) * (p.c1 / (p.c1 + p.c2)) ** 2 / pole
    assert shaped == pytest.approx(free, rel=0.05)


def test_read_spectrum_and_plot_refuse_garbled_files(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 nan\n1e4 2e-12\n")
    with pytest.raises(Failed):
        noise.read_spectrum(bad)
    csv = tmp_path / "bad.csv"
    csv.write_text("freq,ring_dbc\n1e5,-90\n1e6,-100\n")
    with pytest.raises(Failed):
        plots.phase_noise(csv, tmp_path / "x.png", "tt", "a made-up budget")


def test_budget_refuses_a_loop_not_at_5_ghz():
    with pytest.raises(Failed):
        noise.unpack({"loop": loop.Loop(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=16)})
    with pytest.raises(Failed):
        noise.unpack({"band": 6})


def test_a_noise_run_on_klu_is_refused():
    assert noise.sparse_only("Using SPARSE 1.3 as Direct Linear Solver", "x")
    with pytest.raises(Failed):
        noise.sparse_only("Using KLU as Direct Linear Solver", "x")
