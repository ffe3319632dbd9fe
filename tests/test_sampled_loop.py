"""Tests of the sampled loop's transfers (model/loop.py) against the continuous loop and a run of the
sampled loop in time."""

import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import loop  # noqa: E402
from spice import Failed  # noqa: E402

# the ss loop at N = 20's lock point (datasheet, supply noise at 5 GHz): R and C at 1.2x
SS = loop.Loop(icp=21.67e-6, r=9.6e3, c1=26.4e-12, c2=0.528e-12, kv=3.927e9, n=20)
TT = loop.Loop(icp=18.55e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4.923e9, n=20)
FF = loop.Loop(icp=15.74e-6, r=6.4e3, c1=17.6e-12, c2=0.352e-12, kv=5.565e9, n=20)
LOW = np.logspace(5, 6, 11)


@pytest.mark.parametrize("p", [TT, SS, FF], ids=["tt", "ss", "ff"])
def test_far_below_the_reference_the_transfers_agree(p):
    # the ring's transfers differ there by the alias sum of Gc, a constant near -0.01, so 2 %;
    # the reference's within 0.5 %
    for sampled, continuous, tolerance in ((loop.sampled_ring_to_output, loop.ring_to_output, 0.02),
                                           (loop.sampled_fm_to_output, loop.fm_to_output, 0.02),
                                           (loop.sampled_resistor_to_output, loop.resistor_to_output, 0.02),
                                           (loop.sampled_reference_to_output, loop.reference_to_output, 0.005),
                                           (loop.sampled_pump_to_output, loop.pump_to_output, 0.005)):
        assert np.abs(sampled(p, LOW)) == pytest.approx(np.abs(continuous(p, LOW)), rel=tolerance)
    assert abs(loop.sampled_open_loop(p, 1e5)) == pytest.approx(abs(loop.open_loop(p, 1e5)), rel=1e-3)
    assert abs(loop.pump_train(p, 3e6)) == pytest.approx(abs(loop.open_loop(p, 3e6)), rel=1e-9)


def test_near_20_mhz_at_ss_the_half_period_delay_peaks_more():
    continuous = abs(loop.ring_to_output(SS, 20e6))
    sampled = abs(loop.sampled_ring_to_output(SS, 20e6))
    assert continuous == pytest.approx(1.222, abs=0.005)
    assert sampled == pytest.approx(1.139, abs=0.005)
    assert sampled < 0.95 * continuous
    assert abs(loop.sampled_fm_to_output(SS, 20e6)) == pytest.approx(sampled / 20e6, rel=1e-9)


def test_the_sampled_loop_run_in_time_meets_its_transfer():
    # a 1 Hz frequency tone on the ring at 20 MHz, the loop run edge by edge from the same matrices,
    # the divided edge's shift read 20 times a period and projected on the tone once settled
    p, tone, sub, periods = SS, 20e6, 20, 3000
    a, kick, out = loop.state_matrices(p)
    w, fout = 2 * math.pi * tone, p.n * p.fref
    big = np.zeros((5, 5))
    big[:3, :3] = a
    big[2, 3] = -1 / fout              # the ring runs 1 Hz faster: its edges come earlier
    big[3, 4], big[4, 3] = -w, w       # cos, sin of the tone
    step = expm(big / (p.fref * sub))
    x = np.array([0.0, 0.0, 0.0, 1.0, 0.0])
    times, shifts = [], []
    for k in range(periods):
        x[:3] += kick * (out @ x[:3])
        for j in range(sub):
            times.append((k + j / sub) / p.fref)
            shifts.append(x[2])
            x = step @ x
    times, shifts = np.array(times), np.array(shifts)
    settled = times >= times[-1] - periods / 2 / p.fref
    phase = 2 * np.mean(shifts[settled] * np.exp(-1j * w * times[settled])) * -2 * math.pi * fout
    assert abs(phase) == pytest.approx(abs(loop.sampled_fm_to_output(p, tone)), rel=1e-4)
    assert abs(abs(phase) / abs(loop.fm_to_output(p, tone)) - 1) > 0.05


@pytest.mark.parametrize("f", [float("nan"), -1e6, 0.0, [], [[1e6, 2e6]], 125e6, 250e6])
def test_garbled_offsets_fail(f):
    with pytest.raises(Failed):
        loop.sampled_ring_to_output(SS, f)


def test_a_garbled_loop_fails():
    with pytest.raises(Failed):
        loop.Loop(icp=21.67e-6, r=float("inf"), c1=26.4e-12, c2=0.528e-12, kv=3.927e9, n=20)
