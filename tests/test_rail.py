"""Tests of the ring's rail in the loop (model/loop.py's Rail, ring_gain, sampled_kv) and of
model/railkv.py, which takes the rail's parts from the runs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import loop  # noqa: E402
import railkv  # noqa: E402
from spice import Failed  # noqa: E402

WIDE = (1e3, 1e10)


def arch(**change):
    return loop.Loop(**{**dict(icp=22e-6, r=8e3, c1=22e-12, c2=0.44e-12, kv=4e9, n=20), **change})


def flat(z, gi=1e-3, push=4e9):
    return loop.Rail(freq=WIDE, z=(z, z), gi=gi, push=push)


def test_no_rail_keeps_the_loop():
    p = arch()
    assert loop.ring_gain(p, 5e6) == pytest.approx(4e9)
    assert loop.sampled_kv(p) == 4e9
    got = loop.figures(p)
    assert got["fc_hz"] == pytest.approx(5.526e6, rel=1e-3) and got["pm_deg"] == pytest.approx(69.89, abs=0.02)


def test_resistive_rail_takes_gi_push_z_of_kv():
    p = arch(rail=flat(10.0))
    # 1 mA/V through 10 Ohm is 10 mV of vreg a volt of vctrl; at 4 GHz/V that is 40 MHz/V of 4 GHz/V
    assert loop.ring_gain(p, 5e6) == pytest.approx(4e9 - 4e7)
    assert loop.kv_loss(p, 5e6) == pytest.approx(0.01)
    same = loop.figures(arch(kv=0.99 * 4e9))
    for key, value in loop.figures(p).items():
        assert value == pytest.approx(same[key], rel=1e-9), key
    assert loop.sampled_kv(p) == pytest.approx(0.99 * 4e9)
    assert loop.step_errors(p, 100e-12, 12) == pytest.approx(loop.step_errors(arch(kv=0.99 * 4e9), 100e-12, 12), rel=1e-9)


def test_twice_the_impedance_twice_the_loss():
    assert loop.kv_loss(arch(rail=flat(20.0)), 5e6) == pytest.approx(2 * loop.kv_loss(arch(rail=flat(10.0)), 5e6))


def test_inductive_rail_turns_the_ring_gain():
    p = arch(rail=flat(50j))
    gain = loop.ring_gain(p, 5e6)
    assert abs(gain) == pytest.approx(math.hypot(4e9, 2e8))
    assert math.degrees(np.angle(gain)) == pytest.approx(-math.degrees(math.atan(0.05)))
    fc = loop.crossover(p)
    numeric = math.degrees(np.angle(loop.open_loop(p, fc)))
    assert (loop.open_loop_phase_deg(p, fc) - numeric) % 360 == pytest.approx(0, abs=1e-6)
    turned = math.degrees(math.atan(0.05))  # 2.862 deg at every frequency: the same |G|, the same crossover
    assert loop.phase_margin(p)[0] == pytest.approx(loop.phase_margin(arch(kv=abs(gain)))[0] - turned, abs=1e-6)


def test_impedance_log_linear_between_points():
    rail = loop.Rail(freq=(1e6, 1e8), z=(2 + 0j, 6 + 4j), gi=1e-3, push=4e9)
    assert rail.impedance(1e7) == pytest.approx(4 + 2j)
    assert rail.impedance(1e3) == pytest.approx(2 + 0j)   # the end values beyond the points
    assert rail.impedance(1e9) == pytest.approx(6 + 4j)


@pytest.mark.parametrize("change", [dict(freq=(1e6, 1e5)), dict(z=(1.0, float("nan"))), dict(gi=-1e-3),
                                    dict(push=float("inf")), dict(freq=(1e6,), z=(1.0,)), dict(z=(1.0, 2.0, 3.0))])
def test_rail_garbled_fails(change):
    with pytest.raises(Failed):
        loop.Rail(**dict(dict(freq=(1e6, 1e8), z=(1.0, 2.0), gi=1e-3, push=4e9), **change))


def test_loop_with_a_rail_that_is_not_one_fails():
    with pytest.raises(Failed):
        arch(rail=10.0)


# ---- railkv: the parts from the runs ----------------------------------------------------------

LINE = ("point code=4 vctrl={v:.4f} f_ghz={f:.4f} vring=0.4475 vds_legs={d:.4f} left_mv=74.7 ifix_ua=425.8 "
        "ipm_ua={ipm:.1f} ipd_ua=21.1 isup_ua=49.1 power_uw=458.8")


def test_ring_points_read_rail_and_current():
    got = railkv.ring_points("pbias_v = 0.36\n" + LINE.format(v=0.3266, f=4.612, d=0.1425, ipm=159.5) + "\nrun times")
    assert got == [{"code": 4, "vctrl": 0.3266, "f": pytest.approx(4.612e9), "rail": pytest.approx(0.59),
                    "current": pytest.approx(606.4e-6)}]
    with pytest.raises(Failed):
        railkv.ring_points("no points here")


def ac_file(path, z_low, z_high):
    """A vreg_ac.txt of the vreg bench's 32 vectors, Z flat over frequency at each load."""
    freq = np.logspace(3, 10, 57)
    columns = []
    for code, v in railkv.LOADS:
        z = z_low if v < 0.3 else z_high
        for name in "tpzg":
            value = z if name == "z" else 1.0
            columns += [np.full_like(freq, np.real(value)), np.full_like(freq, np.imag(value))]
    np.savetxt(path, np.column_stack([c for column in columns for c in (freq, column)]))
    return path


def test_rail_figures_known_answer(tmp_path):
    ac = ac_file(tmp_path / "vreg_ac.txt", 4.0, 2.0)
    kv = [{"code": 4, "vctrl": v, "f": f, "rail": 0.59, "current": i}
          for v, f, i in ((0.315, 4.60e9, 600e-6), (0.335, 4.68e9, 620e-6))]   # Kv 4 GHz/V, gi 1 mA/V
    push = [{"code": 4, "vctrl": 0.325, "f": f, "rail": r} for r, f in ((0.600, 4.70e9), (0.580, 4.62e9))]  # 4 GHz/V
    got = railkv.rail_figures("tt", ac, kv, push, 22e-6)
    assert got["kv"] == pytest.approx(4e9) and got["gi"] == pytest.approx(1e-3) and got["push"] == pytest.approx(4e9)
    assert got["z5"] == pytest.approx(3.0)   # halfway between the loads' 4 and 2 Ohm
    assert got["loss5_pct"] == pytest.approx(0.3) and got["per_ohm_pct"] == pytest.approx(0.1)
    assert got["rail"]["fc_hz"] < got["bare"]["fc_hz"]
    with pytest.raises(Failed):
        railkv.rail_figures("tt", ac, [kv[0], dict(kv[1], code=5)], push, 22e-6)
    with pytest.raises(Failed):
        railkv.rail_figures("tt", ac, kv, [push[0], dict(push[1], vctrl=0.3)], 22e-6)
    (tmp_path / "short.txt").write_text("1 2\n3 4\n")
    with pytest.raises(Failed):
        railkv.rail_figures("tt", tmp_path / "short.txt", kv, push, 22e-6)


# ---- railnoise: the regulator's noise through the rail --------------------------------------------

import railnoise  # noqa: E402
import supply  # noqa: E402


def test_white_rail_noise_folds_as_the_supply_does():
    p = arch()
    f = np.logspace(4, 9, 11)
    white = np.full_like(f, 1e-3 ** 2 / (100e6 - 100e3))  # 1 mV rms over the band
    got = railnoise.rail_jitter_s(5e9, f, white, p)
    assert got == pytest.approx(supply.jitter_s(5e9, p), rel=1e-4)
    assert railnoise.rail_jitter_s(2.5e9, f, white, p) == pytest.approx(got / 2, rel=1e-9)
    assert railnoise.rail_jitter_s(5e9, f, 4 * white, p) == pytest.approx(2 * got, rel=1e-9)
    assert railnoise.band_rms(f, white) == pytest.approx(1e-3, rel=1e-4)


@pytest.mark.parametrize("f,s", [((1e6, 1e9), (1e-16, 1e-16)), ((1e4, 1e7), (1e-16, 1e-16)),
                                 ((1e4, 1e9), (1e-16, float("nan"))), ((1e9, 1e4), (1e-16, 1e-16)),
                                 ((1e4, 1e9), (1e-16, -1e-16))])
def test_rail_noise_garbled_or_short_fails(f, s):
    with pytest.raises(Failed):
        railnoise.rail_jitter_s(5e9, f, s, arch())


CELL = "Rfa vreg fb {100k*rscale} $ divider\nRfb fb vss {300k*rscale}\nCdec vreg cesr {150p*cscale}\n"


def test_what_if_edits_the_divider_only():
    quiet = railnoise.what_if(CELL, quiet=True)
    assert "Rfa vreg fb {100k*rscale} noisy=0 $" in quiet and "Rfb fb vss {300k*rscale} noisy=0" in quiet
    assert "Cdec vreg cesr {150p*cscale}\n" in quiet
    assert "Cff vreg fb {10p*cscale}" in railnoise.what_if(CELL, cff="10p")
    with pytest.raises(Failed):
        railnoise.what_if("Rx a b 1k\n", quiet=True)
    with pytest.raises(Failed):
        railnoise.what_if("Rx a b 1k\n", cff="1p")
