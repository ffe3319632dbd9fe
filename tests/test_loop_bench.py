"""Tests of the loop bench's start in lock and of its windows at another division ratio."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import corners  # noqa: E402
import loopruns  # noqa: E402
import ring  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def test_windows_follow_the_ring_period():
    assert loopruns.ring_period(20) == pytest.approx(200e-12)
    assert loopruns.ring_period(12) == pytest.approx(1 / 3e9)
    assert loopruns.first_pass_ns(20) == pytest.approx(1.0 + 11 * 0.2)
    assert loopruns.first_pass_ns(12) == pytest.approx(1.0 + 11 / 3.0)
    assert loopruns.free_ns(20) == pytest.approx(6.0)
    assert loopruns.free_ns(12) == pytest.approx(4 + 10 / 3.0)
    assert loopruns.bank_probe_ns(20) == pytest.approx(3.0)
    assert loopruns.bank_probe_ns(12) == pytest.approx(5.0)
    # run A: the step a quarter period after edge 14, then 409 ns
    assert loopruns.settle_ns() == pytest.approx(1 + 13 * 4 + 3 + 409)
    assert loopruns.settle_ns(30) == pytest.approx(1 + 29 * 4 + 3 + 409)


@pytest.mark.parametrize("bad", [11, 21, 0, 12.5, "12", None, True])
def test_a_garbled_division_ratio_fails(bad):
    with pytest.raises(loopruns.Failed):
        loopruns.ring_period(bad)


def test_measure_takes_n_for_the_loop_benches_only(capsys):
    assert measure.parse(["loop", "--n", "12"]).n == 12
    assert measure.parse(["loop"]).n is None
    for argv in (["loop", "--n", "twelve"], ["loop", "--n", "21"], ["loop", "--n", "11"], ["loop", "--n", ""],
                 ["vco", "--n", "12"]):
        with pytest.raises(SystemExit):
            measure.parse(argv)
    capsys.readouterr()


def test_controls_program_n_12_and_20():
    twelve = loopruns.controls(None, 0, 20, n=12)
    assert "vext ext 0 {0*vdd}" in twelve and "vp2 p2 0 {1*vdd}" in twelve and "vp0 p0 0 {0*vdd}" in twelve
    twenty = loopruns.controls(None, 0, 20, n=20)
    assert "vext ext 0 {1*vdd}" in twenty and "vp2 p2 0 {1*vdd}" in twenty and "vp1 p1 0 {0*vdd}" in twenty


def fake_core_at(monkeypatch, tmp_path, ratio, slow=0.99):
    """A made-up core whose ring runs `slow` times the fit at N = ratio, through loopruns.core_run."""
    stops = []

    def core(v):
        return slow * ratio * spice.FREF + 1.2 * 3e9 * (v - spice.V_MID)

    def fake_core_run(runner, name, code, icode, v, reference_text, stop, cp_en=1, state=None, extra="", steps=(),
                      offsets=None, n=20, front=None):
        assert n == ratio
        stops.append(stop)
        t = np.linspace(0, stop, 400001)
        clk = 0.35 + 0.35 * np.sin(2 * np.pi * core(v) * t)
        shift = loopruns.first_pass_ns(n) * 1e-9 if state is not None else 0.0  # the second pass goes on from the first
        fb = 0.35 + 0.35 * np.sin(2 * np.pi * (t + shift - 1.3e-9) * core(v) / n)
        np.savetxt(runner.dir / f"{name}_state0.txt", np.column_stack([t, t]))
        return name, t, [fb, fb, fb, fb, clk, fb]

    monkeypatch.setattr(loopruns, "core_run", fake_core_run)
    monkeypatch.setattr(loopruns, "state_nodes", lambda runner: ["xcore.xvco.a"])
    monkeypatch.setattr(loopruns, "core_front_nodes", lambda runner: [])

    class Runner:
        vdd = 0.7
        dir = tmp_path
    return Runner, core, stops


def test_free_passes_at_n_12_see_enough_ring_and_land_on_3_ghz(monkeypatch, tmp_path):
    # At 3 GHz a 3.5 ns first pass gave 7 rises after its first nanosecond, fewer than the 10 it needs;
    # scaled by the period it gives 11 and the passes land where the core runs at 12 fref. The first
    # pass's edge at 1.3 ns puts the next 0.67 ns into the second, too soon, so it runs to the one after.
    runner, core, stops = fake_core_at(monkeypatch, tmp_path, 12)
    fit = np.array([3e9, 3e9, 0, 0])
    v, edge, f_free, state = loopruns.free_run(runner, 5, 30, spice.V_MID, fit, n=12)
    period = 12 / (0.99 * 3e9)
    assert stops == [pytest.approx((1 + 11 / 3) * 1e-9), pytest.approx((1.3e-9 + 2 * period - (1 + 11 / 3) * 1e-9) + 0.2e-9)]
    assert f_free == pytest.approx(0.99 * 3e9, rel=1e-4)
    assert core(v) == pytest.approx(3e9, rel=2e-4)

    runner, core, stops = fake_core_at(monkeypatch, tmp_path, 20)
    v, edge, f_free, state = loopruns.free_run(runner, 5, 18, spice.V_MID, np.array([5e9, 3e9, 0, 0]), n=20)
    assert stops[0] == pytest.approx(3.2e-9)
    assert core(v) == pytest.approx(5e9, rel=2e-4)


def test_a_free_pass_with_too_few_ring_rises_fails(monkeypatch, tmp_path):
    runner, core, stops = fake_core_at(monkeypatch, tmp_path, 12)
    with pytest.raises(loopruns.Failed, match="fewer than 10"):
        loopruns.free_pass(runner, 5, 30, 0.3, "free", stop_ns=3.5, state=False, n=12)


def test_front_lock_finds_where_the_pump_gives_no_charge(monkeypatch):
    # A pump that gives 20 uA for each unit of error about a static error of 2.8 ps, read 0.04 ps late:
    # the line through the two pre-runs predicts the 2.8 ps, and the second pre-run starts from the
    # first's state.
    calls = []

    def pump(slope, zero):
        def fake_pass(runner, v, icode, n, error, name, cp_en=1, start=None):
            calls.append((name, error, start))
            measured = error + 0.04e-12
            return measured, slope * (measured - zero), {"xfront.x": 0.25 + len(calls)}
        return fake_pass

    monkeypatch.setattr(loopruns, "front_pass", pump(20e-6, 2.8e-12))
    state, expected, offset = loopruns.front_lock(None, 0.26, 23, 20)
    assert expected == pytest.approx(2.8e-12, abs=1e-16)
    assert offset == pytest.approx(0.04e-12)
    assert calls[0][1] == 0.0 and calls[1][1] == pytest.approx(5e-12) and calls[1][2] == {"xfront.x": 1.25}
    assert state == {"xfront.x": 2.25}

    calls.clear()
    monkeypatch.setattr(loopruns, "front_pass", pump(12e-6, -3.0e-12))  # fb early in lock: the same line
    assert loopruns.front_lock(None, 0.26, 23, 20)[1] == pytest.approx(-3.0e-12, abs=1e-16)

    calls.clear()
    monkeypatch.setattr(loopruns, "front_pass", pump(-20e-6, 2.8e-12))  # charge falling with the error: no line
    assert loopruns.front_lock(None, 0.26, 23, 20)[1] == 0.0

    calls.clear()
    monkeypatch.setattr(loopruns, "front_pass", pump(0.0, 0.0))  # a dead pump: no error predicted
    assert loopruns.front_lock(None, 0.26, 23, 20, cp_en=0)[1] == 0.0

    calls.clear()
    monkeypatch.setattr(loopruns, "front_pass", pump(20e-6, 2.8e-12))  # run B: both at run A's error
    state, expected, offset = loopruns.front_lock(None, 0.33, 23, 20, error=3.1e-12)
    assert [call[1] for call in calls] == [3.1e-12, 3.1e-12] and expected == 3.1e-12

    calls.clear()  # run B from run A's locked front: one pre-run from it
    state, expected, offset = loopruns.front_lock(None, 0.33, 23, 20, error=3.1e-12, start={"xfront.x": 0.5})
    assert calls == [("front_lock1", 3.1e-12, {"xfront.x": 0.5})] and expected == 3.1e-12
    assert offset == pytest.approx(0.04e-12) and state == {"xfront.x": 1.25}


def test_behavioural_ring_follows_its_cubic_below_vm(tmp_path):
    # ngspice's ^ takes the magnitude of a negative base, so (v - vm)^3 lost its sign below vm and the
    # ring ran 0.07 % slow here; the divided clock must keep the cubic's frequency to 2e-5.
    folder = corners.write("tt", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("* behavioural ring below vm\n.include header.spice\n"
                    + "".join(f'.include "{ROOT / part}"\n' for part in ("benches/behav/vcodiv_b.sp",
                                                                         "tests/cases/vcodiv_below_mid.sp")) + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and not spice.ERRORS.search(done.stdout), done.stdout[-2000:]
    t, (fb,) = spice.wrdata(folder / "vcodiv_below_mid.txt", 1)
    edges = spice.rises(t, fb, 0.35)
    x = 0.26 - 0.325
    f = 5.3e9 + 4.6e9 * x - 0.9e9 * x ** 2 - 6.5e9 * x ** 3
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    assert len(edges) >= 20
    assert 20 / period == pytest.approx(f, rel=2e-5)
    assert abs(20 / period - 5.3e9 - 4.6e9 * x + 0.9e9 * x ** 2 - 6.5e9 * x ** 3) > 3e6  # the old formula's answer is told apart



def fake_core(monkeypatch, ladder):
    """core_run with `ladder` in place of ngspice and every other deck part stubbed."""
    monkeypatch.setattr(loopruns, "ladder", ladder)
    monkeypatch.setattr(loopruns, "wrdata", lambda path, count: (np.zeros(3), [np.zeros(3)] * count))
    monkeypatch.setattr(loopruns, "bias_levels", lambda *a: ".ic v(xcore.xfront.xbias.ng)=0.3000")
    monkeypatch.setattr(loopruns, "divider_start", lambda runner: ".ic v(xcore.xmmd.a)=0")
    monkeypatch.setattr(loopruns, "controls", lambda *a, **k: "")
    monkeypatch.setattr(loopruns.outstage, "half_en", lambda **k: "")
    monkeypatch.setattr(loopruns.outstage, "guess", lambda *a, **k: "")


def test_run_b_holds_the_front_at_its_locked_state(monkeypatch, tmp_path):
    # Run B's front starts from front_lock's state, to the microvolt, under the core's prefix, with
    # vctrl, the bias and the PFD's cleared flip-flops over it; the operating point is kept (no uic).
    decks = []

    def fake_ladder(runner, name, body, includes, steps):
        decks.append(body)
        return name

    fake_core(monkeypatch, fake_ladder)

    class Runner:
        vdd = 0.7
        dir = tmp_path
    front = {"xfront.xcp.xc": 0.256789, "nbias": 0.311, "vref": 0.44, "xfront.xpfd.rq": 0.7}
    loopruns.core_run(Runner, "transistor", 4, 18, 0.3366, "", 4e-8, state={"xcore.xvco.r1p": 0.1}, front=front)
    body = decks[0]
    assert "v(xcore.xfront.xcp.xc)=0.256789" in body and "v(xcore.nbias)=0.311000" in body
    assert " uic" not in body and ".tran STEP 4.0000e-08 0 STEP\n" in body
    assert body.index("v(xcore.xfront.xpfd.rq)=0.700000") < body.index("v(xcore.xfront.xpfd.rq)={0*vdd}")  # cleared after
    assert "v(vctrl)=0.336600" in body and "v(xcore.xvco.r1p)=0.1000" in body


def test_running_vring_comes_from_the_fit_runs_at_the_preset():
    # The fit's settled runs at 0.25 and 0.35 V ended with vring at 0.470 and 0.490 V: the ring's starts
    # take 0.480 V at 0.30 V; with no settled run, or none of that bias, they keep 0.7 vdd (None).
    class Runner:
        vdd, bias = 0.7, ring.Bias(0.31, 0.44)
    Runner.ring_levels = {loopruns.level_key(Runner, None, ring.Bias(0.31, 0.44), 0): [(0.25, 0.470), (0.35, 0.490)]}
    assert loopruns.set_running_vring(Runner, 0.30) == pytest.approx(0.480)
    assert loopruns.running_vring(Runner) == pytest.approx(0.480)
    assert set(loopruns.start_levels(3, 0.7, "xcore.", vring=0.48)) >= {"xcore.xvco.vring"}

    class Bare:
        vdd, bias = 0.7, ring.Bias(0.31, 0.44)
    assert loopruns.set_running_vring(Bare, 0.30) is None and loopruns.running_vring(Bare) is None


def test_a_free_pass_tries_the_held_start_again_without_vring(monkeypatch, tmp_path):
    # At ff the core's operating point failed on the bias from the held start with vring at its running
    # level: the next start is the same without vring's hold, before the core's own operating point.
    tried = []

    def fake_ladder(runner, name, body, includes, steps):
        tried.append((name, "v(xcore.xvco.vring)=" in body))
        if name.endswith("_held"):
            raise loopruns.Failed("ngspice run free2_held failed (exit 1): Error: Transient op failed, timestep too small")
        return name

    fake_core(monkeypatch, fake_ladder)

    class Runner:
        vdd = 0.7
        dir = tmp_path
        loop_vring = 0.46
    done, t, columns = loopruns.core_run(Runner, "free2", 8, 12, 0.31, "vrq ref_in 0 0", 6e-9)
    assert tried == [("free2_held", True), ("free2_held_op", False)] and done == "free2_held_op"
    assert Runner.core_start == 1


def test_passes_close_in_vctrl_take_the_fits_slope(monkeypatch, tmp_path):
    # A core ring 0.06 % fast of the fit: the second pass lands 0.6 mV from the first, where a reading
    # scatter of 0.5 MHz would bend the measured slope by half; the last move takes the fit's slope.
    runner, core, stops = fake_core_at(monkeypatch, tmp_path, 20, slow=1.0006)
    fit = np.array([5e9, 5e9, 0, 0])
    v, edge, f_free, state = loopruns.free_run(runner, 8, 12, spice.V_MID, fit, n=20)
    v2 = spice.V_MID - 0.0006 * 5e9 / 5e9
    assert abs(v2 - spice.V_MID) < loopruns.SLOPE_SPAN_V
    assert v == pytest.approx(v2 + (5e9 - core(v2)) / 5e9, abs=1e-7)  # the fit's 5 GHz/V, not the core's 6
