"""Tests of ocaclk7's own measuring code (benches/) and of the behavioural loop it is checked against."""

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import corners  # noqa: E402
import loopruns  # noqa: E402
import mismatch  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


def test_rises_finds_each_rising_crossing():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    edges = spice.rises(t, v, 0.35)
    assert len(edges) == 9  # t = 1..9 ns; t = 0 starts at the level and is not a crossing
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-14)


def test_cubic_fit_and_solve_recover_a_known_curve():
    true = np.array([5e9, 4e9, 1e9, -2e9])
    points = np.linspace(0.20, 0.45, 4)
    fit = ring.cubic_through(points, [ring.cubic(true, v) for v in points])
    assert np.allclose(fit, true, rtol=1e-6)
    v = ring.solve(fit, 5.2e9)
    assert ring.cubic(fit, v) == pytest.approx(5.2e9, rel=1e-9)


def test_solve_refuses_a_target_outside_the_window():
    with pytest.raises(spice.Failed):
        ring.solve(np.array([5e9, 4e9, 0, 0]), 9e9)


def test_band_search_keeps_the_nearer_bracketing_band(monkeypatch):
    # Equal 8 % steps in log f, code 0 fastest: 8.5 GHz at code 0.
    table = {code: 8.5e9 / 1.08 ** code for code in range(16)}
    monkeypatch.setattr(ring, "ring_sweep", lambda runner, code, points, tag, **k: np.array([table[code]]))
    for target in (5.0e9, 4.2e9, 6.9e9, 3.0e9):
        chosen, _ = ring.find_band(None, target, v_search=0.325)
        best = min(table, key=lambda code: abs(table[code] - target))
        assert chosen == best, target


def test_band_search_counts_at_holds_level(monkeypatch):
    # DR-19: the search counts at hold's real level, not at the window's middle.
    seen = []

    def sweep(runner, code, points, tag, **k):
        seen.extend(points)
        return np.array([5e9 / 1.08 ** (code - 6)])

    monkeypatch.setattr(ring, "ring_sweep", sweep)
    monkeypatch.setattr(ring, "hold_level", lambda runner: 0.3091)
    ring.find_band(None, 5e9)
    assert seen and all(v == 0.3091 for v in seen)


def test_band_search_fails_without_the_pumps_hold_level(monkeypatch):
    monkeypatch.setitem(sys.modules, "pump", None)  # import pump raises ImportError
    with pytest.raises(spice.Failed):
        ring.hold_level(None)


def test_ring_start_presets_only_the_banks_off_units():
    levels = ring.start_levels(13, 0.7, "xcore.")
    units = sorted({int(node.rsplit(".x", 1)[1]) for node in levels if ".xk" in node})
    assert units == [14, 15]  # code 13 switches units 1..13 on
    assert levels["xcore.xvco.xk1a.x14"] == levels["xcore.xvco.r1p"] > 0.3
    assert levels["xcore.xvco.xk1b.x15"] == levels["xcore.xvco.r1n"] == 0.0
    assert levels["xcore.outp"] < levels["xcore.outn"]  # just before outp - outn rises through zero
    assert not [node for node in ring.start_levels(15, 0.7) if ".xk" in node]


RUNNING_VRING = 0.44


def ring_answer(k, f, start, settle=0.3e-9, pull=1.0):
    """What a ring deck prints for its pair k: a ring at f whose vring starts at `start` (volts, None for
    the operating point's 30 mV above RUNNING_VRING) and settles with tau `settle`; each 10 mV still off
    makes it 1 % fast."""
    off0 = 0.030 if start is None else start - RUNNING_VRING
    rises, t = [], 0.0
    for _ in range(1 + ring.SKIP + ring.CYCLES):
        period = 1 / f / (1 + pull * off0 * np.exp(-t / settle))
        t += period
        rises.append(t)
    timed = rises[ring.SKIP:]
    lines = [f"f{k} = {ring.CYCLES / (timed[-1] - timed[0]):.10e}"]
    lines += [f"t{k}_{j} = {x:.10e}" for j, x in enumerate(timed)]
    lines += [f"vr{k}_{j} = {RUNNING_VRING + off0 * np.exp(-0.5 * (a + b) / settle):.7e}"
              for j, (a, b) in enumerate(zip(timed[:-1], timed[1:]))]
    return lines


class FakeRingRunner:
    """Answers ring decks with each pair's frequency (from a settled start, or from a vring start that
    settles where `settle` is given); the first `fail` runs stop short, or with `why` fail in another way."""
    vdd, bias = 0.7, ring.Bias(0.31, 0.44)

    def __init__(self, table, fail=0, why="doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", settle=None):
        self.table, self.fail, self.why, self.runs, self.settle = table, fail, why, [], settle

    def run(self, name, deck, cells=None):
        self.runs.append((name, deck))
        if len(self.runs) <= self.fail:
            raise spice.Failed(self.why)
        code = int(re.search(r"vb0 b0 0 \{(\d)", deck).group(1)) + 2 * int(re.search(r"vb1 b1 0 \{(\d)", deck).group(1))
        volts = [float(v) for v in re.findall(r"alter vvc dc=([0-9.]+)", deck)]
        first = re.search(r"\.param vring_start=([0-9.]+)", deck)
        starts = [float(first.group(1))] if first else [None]
        starts += [float(x) for x in re.findall(r"alterparam vring_start=([0-9.]+)", deck)]
        starts += [starts[-1]] * (len(volts) - len(starts))
        lines = []
        for k, (v, start) in enumerate(zip(volts, starts)):
            if self.settle is None:
                start = RUNNING_VRING
            lines += ring_answer(k, self.table[(code, v)], start, settle=self.settle or 0.3e-9)
        return "\n".join(lines)

    values = spice.Runner.values


def test_ring_pairs_runs_one_band_a_run_in_order():
    table = {(0, 0.45): 8e9, (0, 0.2): 6e9, (3, 0.2): 4e9}
    fake = FakeRingRunner(table)
    got = ring.ring_pairs(fake, [(0, 0.45), (0, 0.2), (3, 0.2)], "t", guess=3e9)
    assert list(got) == [8e9, 6e9, 4e9]
    assert len(fake.runs) == 2
    assert "tran 4.000e-12" in fake.runs[0][1]  # the largest step where the run holds


def stops(fake):
    return [float(re.search(r"tran \S+ (\S+)", deck).group(1)) for _, deck in fake.runs]


def test_ring_pairs_goes_down_the_step_ladder():
    fake = FakeRingRunner({(0, 0.45): 8e9}, fail=1)
    assert ring.ring_pairs(fake, [(0, 0.45)], "t", guess=4e9)[0] == 8e9
    first, second = fake.runs[0][1], fake.runs[1][1]
    assert "tran 4.000e-12" in first and "tran 2.000e-12" in second
    assert stops(fake)[1] == pytest.approx(stops(fake)[0], rel=1e-3)
    with pytest.raises(spice.Failed):
        ring.ring_pairs(FakeRingRunner({(0, 0.45): 8e9}, fail=3), [(0, 0.45)], "t")


def test_ring_pairs_runs_longer_when_too_short():
    fake = FakeRingRunner({(0, 0.45): 8e9}, fail=2, why="Error: measure  tb  when(WHEN) : out of interval")
    assert ring.ring_pairs(fake, [(0, 0.45)], "t", guess=4e9)[0] == 8e9
    assert [deck.count("tran 1.000e-12") for _, deck in fake.runs] == [0, 0, 1]
    assert stops(fake)[1] == pytest.approx(2 * stops(fake)[0], rel=1e-3)
    assert stops(fake)[2] == pytest.approx(4 * stops(fake)[0], rel=1e-3)


def test_ring_deck_times_four_cycles_after_one():
    deck = ring.ring_deck([(2, 0.3)], [5e9], 0.7, ring.Bias(0.31, 0.44))
    assert "rise=2" in deck and "rise=6" in deck and "4/(t0_4-t0_0)" in deck
    assert "ikp" not in deck and ".ic v(outp)=" in deck and "vring_start" not in deck
    with pytest.raises(spice.Failed):
        ring.ring_deck([(2, 0.3), (3, 0.3)], [5e9, 5e9], 0.7, ring.Bias(0.31, 0.44))


def test_ring_deck_starts_vring_where_given():
    deck = ring.ring_deck([(13, 0.2), (13, 0.45)], [5e9, 6e9], 0.7, ring.Bias(0.31, 0.44), starts=[0.44, 0.47])
    assert ".param vring_start=0.44000" in deck and "v(xvco.vring)={1.0000*vring_start}" in deck
    assert "v(xvco.r1p)={1.0000*vring_start}" in deck and "v(xvco.xk1a.x14)={1.0000*vring_start}" in deck
    assert deck.index("alterparam vring_start=0.47000") < deck.index("reset") < deck.index("alter vvc dc=0.45")
    late = ring.ring_deck([(13, 0.2)], [5e9], 0.7, ring.Bias(0.31, 0.44), starts=[0.44], late=2.5e-9)
    assert "rise=1 td=2.5000e-09" in late and "rise=5 td=2.5000e-09" in late
    assert float(re.search(r"tran \S+ (\S+)", late).group(1)) == pytest.approx(2.5e-9 + 6.5 / 5e9)
    assert "avg v(xvco.vring) from=$&t1_3 to=$&t1_4" in deck and "quit" in deck
    with pytest.raises(spice.Failed):
        ring.ring_deck([(2, 0.3), (2, 0.4)], [5e9, 5e9], 0.7, ring.Bias(0.31, 0.44), starts=[0.44, None])


# periods (ps) and vring's means (mV) over the four timed periods, tt, band 0, 0.20 V (by hand, 2026-12-23):
# started from the operating point (vring 475.5 mV), then at the running level the first run measured
FROM_OP = ([152.904, 160.544, 163.752, 164.996], [449.84, 443.95, 441.62, 440.73])
FROM_LEVEL = ([165.755, 165.772, 165.769, 165.772], [440.19, 440.18, 440.18, 440.17])


def test_settled_spread_refuses_a_ring_started_off_its_level():
    assert ring.settled_spread(FROM_OP[0]) > 50 * ring.SETTLED
    assert ring.settled_spread(FROM_LEVEL[0]) < 0.2 * ring.SETTLED
    assert ring.settled_spread(FROM_OP[0][::-1]) == pytest.approx(ring.settled_spread(FROM_OP[0]))
    assert 0 < ring.SETTLED <= 1e-3  # well under the 0.2 % that the tables must agree to
    for bad in ([165.7], [165.7, float("nan")], [[165.7, 165.8]], [-1.0, 165.7]):
        with pytest.raises(spice.Failed):
            ring.settled_spread(bad)


def test_next_start_carries_a_settling_vring_to_its_running_level():
    assert 1e3 * ring.next_start(np.array(FROM_OP[1]) / 1e3) == pytest.approx(440.18, abs=0.5)
    assert ring.next_start([0.44, 0.44, 0.44]) == pytest.approx(0.44)
    assert 1e3 * ring.next_start(np.array(FROM_LEVEL[1]) / 1e3) == pytest.approx(440.17, abs=0.05)


def test_ring_pairs_times_again_a_ring_started_off_its_level():
    fake = FakeRingRunner({(0, 0.2): 6e9, (0, 0.45): 7.7e9, (1, 0.2): 5.5e9}, settle=0.3e-9)
    got = ring.ring_pairs(fake, [(0, 0.2), (0, 0.45)], "t", guess=4e9)
    assert got == pytest.approx([6e9, 7.7e9], rel=2e-4)
    assert len(fake.runs) >= 2 and "vring_start" not in fake.runs[0][1] and "vring_start" in fake.runs[1][1]
    runs = len(fake.runs)
    assert ring.ring_pairs(fake, [(1, 0.2)], "u", guess=4e9)[0] == pytest.approx(5.5e9, rel=2e-4)
    assert len(fake.runs) == runs + 1 and ".param vring_start=0.440" in fake.runs[-1][1]  # the level kept


class DriftingRunner(FakeRingRunner):
    """A ring whose period grows by `drift` a period whatever its start (a state that vring's start does not reach)."""
    drift = 2e-3

    def run(self, name, deck, cells=None):
        self.runs.append((name, deck))
        rises = np.cumsum([1 / 6e9 * (1 + self.drift * j) for j in range(1 + ring.CYCLES)])
        return "\n".join([f"f0 = {ring.CYCLES / (rises[-1] - rises[0]):.10e}"] + [f"t0_{j} = {x:.10e}" for j, x in enumerate(rises)]
                         + [f"vr0_{j} = 0.44" for j in range(ring.CYCLES)])


class LateRunner(DriftingRunner):
    """A ring that drifts whatever its start, and has settled after ring.LATE."""

    def run(self, name, deck, cells=None):
        self.drift = 0.0 if "td=" in deck else 2e-3
        return super().run(name, deck, cells)


def test_ring_pairs_refuses_a_ring_that_does_not_settle():
    fake = DriftingRunner({})
    with pytest.raises(spice.Failed, match="spread"):
        ring.ring_pairs(fake, [(0, 0.2)], "t", guess=4e9)
    assert len(fake.runs) == ring.STARTS
    assert "td=" in fake.runs[-1][1] and not any("td=" in deck for _, deck in fake.runs[:-1])
    late = LateRunner({})
    assert ring.ring_pairs(late, [(0, 0.2)], "t", guess=4e9)[0] == pytest.approx(6e9, rel=1e-9)
    assert len(late.runs) == ring.STARTS
    fake = DriftingRunner({})
    fake.drift = 0.1 * ring.SETTLED / ring.CYCLES
    assert ring.ring_pairs(fake, [(0, 0.2)], "t", guess=4e9)[0] == pytest.approx(6e9, rel=1e-3)


def test_divider_limit_bisects_to_within_three_percent(monkeypatch):
    for limit in (7.3e9, 11.0e9, 4.1e9):  # above, well above, and below the ring's top (5 GHz)
        monkeypatch.setattr(ring, "divides", lambda runner, f, ratio: f <= limit)
        got = ring.divider_limit(None, 5e9)
        assert got <= limit and got >= limit / 1.03, limit
    monkeypatch.setattr(ring, "divides", lambda runner, f, ratio: True)
    assert ring.divider_limit(None, 5e9) == pytest.approx(12.5e9)  # still dividing at the ceiling
    monkeypatch.setattr(ring, "divides", lambda runner, f, ratio: f < 2e9)
    with pytest.raises(spice.Failed):
        ring.divider_limit(None, 5e9)


def test_controls_program_the_divider_for_each_n():
    for n, ext, program in ((12, 0, 4), (15, 0, 7), (16, 1, 0), (20, 1, 4)):
        text = loopruns.controls(None, 3, 37, n=n)
        assert f"vext ext 0 {{{ext}*vdd}}" in text
        for bit in range(4):
            assert f"vp{bit} p{bit} 0 {{{(program >> bit) & 1}*vdd}}" in text
        for bit in range(6):
            assert f"vi{bit} i{bit} 0 {{{(37 >> bit) & 1}*vdd}}" in text


def made_up_table(path, entries):
    """The logic's table as rtl/ocaclk7_tables.svh has it, with some entries changed: {(n, band): code}."""
    text = (ROOT / "rtl" / "ocaclk7_tables.svh").read_text()
    for (n, band), code in entries.items():
        text, count = re.subn(rf"\{{5'd{n}, 4'd{band}\}}: code = 6'd\d+;", f"{{5'd{n}, 4'd{band}}}: code = 6'd{code};", text)
        assert count == 1
    path.write_text(text)
    return path


def test_pump_code_is_the_tables_entry_for_n_20_and_the_band(tmp_path):
    table = made_up_table(tmp_path / "tables.svh", {(20, 6): 41, (20, 7): 9, (19, 6): 55})
    assert loopruns.pump_code(6, path=table) == 41
    assert loopruns.pump_code(7, path=table) == 9
    assert loopruns.pump_code(6, n=19, path=table) == 55
    garbled = tmp_path / "garbled.svh"
    garbled.write_text(table.read_text().replace("{5'd20, 4'd6}: code = 6'd41;", "{5'd20, 4'd6}: code = 41;"))
    for path in (garbled, tmp_path / "missing.svh"):
        with pytest.raises(spice.Failed):
            loopruns.pump_code(6, path=path)


def test_mismatch_offsets_every_transistor_and_only_them():
    text = ("Nm1 d g s vss nmos_lvt nfin=2 l=40n\n"
            "Nm2 d g s vdd pmos_slvt nfin=4 l=20n m=2\n"
            "R1 a b {8k*rscale}\nC1 a vss {1p*cscale}\nxsub a b vdd vss inv\n")
    once, count = mismatch.apply(text, seed=3)
    again, _ = mismatch.apply(text, seed=3)
    other, _ = mismatch.apply(text, seed=4)
    assert count == 2 and once == again and once != other
    assert once.count("delvtrand=") == 2
    assert "R1 a b {8k*rscale}\n" in once and "xsub a b vdd vss inv" in once


def test_mismatch_offset_goes_before_a_trailing_comment():
    # ngspice reads nothing after `$`, so an offset written after the comment would be lost.
    text = "Nm1 d g s vss nmos_lvt nfin=2 l=40n $ mirror: l=40n for matching\nNm2 d g s vss nmos_lvt nfin=2 l=40n\n"
    out, count = mismatch.apply(text, seed=1)
    first, second = out.split("\n")[:2]
    assert count == 2
    assert first.index("delvtrand=") < first.index("$") and first.endswith("$ mirror: l=40n for matching")
    assert "delvtrand=" in second


def test_behavioural_loop_locks_after_a_phase_step(tmp_path):
    folder = corners.write("tt", tmp_path)
    deck = tmp_path / "deck.sp"
    parts = ["benches/behav/pfd_b.sp", "benches/behav/cp_b.sp", "benches/behav/vcodiv_b.sp", "cells/lpf.sp",
             "tests/cases/loop_behavioural.sp"]
    deck.write_text("* behavioural loop test\n.include header.spice\n"
                    + "".join(f'.include "{ROOT / part}"\n' for part in parts) + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and not spice.ERRORS.search(done.stdout), done.stdout[-2000:]
    t, (ref, fb, vctrl) = spice.wrdata(folder / "loop_behavioural.txt", 3)

    class Corner:
        vdd = 0.7

    locked, mean, spread, move, t_ref, errors = loopruns.lock_figures(Corner, t, ref, fb, vctrl)
    assert locked and abs(mean) < 5e-12
    step = loopruns.phase_errors(t_ref, spice.rises(t, fb, 0.35))
    assert step.min() < -90e-12  # the step was seen: fb led the delayed reference by about 100 ps


def runner_in(folder):
    """A stand-in for spice.Runner: the supply and the run folder are all the loop's runs read of it."""
    class Runner:
        vdd = 0.7
        dir = folder
    return Runner


def fake_core(monkeypatch, tmp_path, nodes, wave, front=()):
    """Put a made-up core in place of loopruns.core_run: wave(name, v, stop, extra, begun) gives (t, fb,
    clk, the state file's columns) for each run, begun being whether it starts from a pass's state.
    nodes are the ring's, buffer's and divider's state nodes and front the front's. Returns the runner
    to hand to the loop's runs."""
    def fake_core_run(runner, name, code, icode, v, reference_text, stop, cp_en=1, state=None, extra="", steps=(),
                      offsets=None, n=20, front=None):
        assert offsets == {14: -0.05, 15: -0.06}
        t, fb, clk, state_columns = wave(name, v, stop, extra, state is not None)
        np.savetxt(runner.dir / f"{name}_state0.txt", state_columns)
        return name, t, [fb, fb, fb, fb, clk, fb]

    monkeypatch.setattr(loopruns, "core_run", fake_core_run)
    monkeypatch.setattr(loopruns, "state_nodes", lambda runner: list(nodes))
    monkeypatch.setattr(loopruns, "core_front_nodes", lambda runner: list(front))
    return runner_in(tmp_path)


def test_free_run_moves_vctrl_towards_the_reference_frequency(monkeypatch, tmp_path):
    # A core ring 0.65 % slow at the fitted vctrl, and with a slope 20 % above the fit's: the first pass
    # moves vctrl up by the fit's slope, the second finds the core's own slope, and vctrl lands where the
    # core gives N fref. The second pass starts from the first's state at its end (3.2 ns, the divider's
    # edge there at 1.3 ns), so its next divided edge comes 2.1 ns in and it lasts the first's 3.2 ns;
    # the state handed on is the second pass's ring, a nanosecond before that edge, without the front.
    fit = np.array([5e9, 4.8e9, 0, 0])
    nodes = ["xcore.xvco.a", "fb", "clk_out"]
    front = ["xcore.xfront.xcp.dump", "xcore.nbias", "xcore.vref"]

    def core(v):
        return 0.9935 * 5e9 + 1.2 * 4.8e9 * (v - spice.V_MID)

    def wave(name, v, stop, extra, begun):
        f_ring = core(v)
        t = np.linspace(0, stop, 400001)
        clk = 0.35 + 0.35 * np.sin(2 * np.pi * f_ring * t)
        shift = 3.2e-9 if begun else 0.0
        fb = 0.35 + 0.35 * np.sin(2 * np.pi * (t + shift - 1.3e-9) * f_ring / spice.N_LOOP)
        assert f"wrdata {name}_state0.txt v(xcore.xvco.a) v(fb) v(clk_out) v(xcore.xfront.xcp.dump) v(xcore.nbias) v(xcore.vref)" in extra
        assert begun == (name == "free2")
        stops.append(stop)
        marker = 1e9 * t if name == "free2" else 0 * t
        return t, fb, clk, np.column_stack([t, marker, t, fb, t, clk, t, 0.33 + 0 * t, t, 0.31 + 0 * t, t, 0.44 + 0 * t])

    stops = []
    runner = fake_core(monkeypatch, tmp_path, nodes, wave, front)
    v, edge, f_free, state = loopruns.free_run(runner, 5, 18, spice.V_MID, fit, offsets={14: -0.05, 15: -0.06})
    assert stops == [pytest.approx(3.2e-9), pytest.approx(3.2e-9)]
    assert v > spice.V_MID
    assert f_free == pytest.approx(0.9935 * 5e9, rel=1e-4)
    assert core(v) == pytest.approx(spice.F_TARGET, rel=2e-4)
    v2 = spice.V_MID + (spice.F_TARGET - 0.9935 * 5e9) / 4.8e9  # where the second pass ran
    period = spice.N_LOOP / core(v2)  # its divided period
    assert state["xcore.xvco.a"] == pytest.approx((period - 1.9e-9 - 1e-9) * 1e9, rel=1e-4)  # the second pass's state
    assert edge == pytest.approx(1e-9 * core(v2) / spice.F_TARGET, rel=1e-3)
    assert set(state) == set(nodes)


def test_the_second_pass_reaches_the_edge_after_its_settling():
    # first pass: 3.2 ns, divided edge at 1.3 ns, divided period 4 ns; the next edge 2.1 ns into the
    # second pass is past its 2 ns of settling, so 2.3 ns would do and the first pass's 3.2 ns stands;
    # an edge 0.5 ns later would come 1.6 ns in, too soon, and the pass runs to the one after (5.6 ns)
    assert loopruns.second_pass_ns(np.array([1.3e-9]), 5e9, 3.2e-9, 20) == pytest.approx(3.2)
    assert loopruns.second_pass_ns(np.array([0.8e-9]), 5e9, 3.2e-9, 20) == pytest.approx(5.6 + 0.2)
    assert loopruns.second_pass_ns(np.array([0.7e-9, 2.9e-9]), 5e9, 3.2e-9, 20) == pytest.approx(3.7 + 0.2)  # the last edge
    assert loopruns.second_pass_ns(np.array([]), 5e9, 3.2e-9, 20) == pytest.approx(loopruns.free_ns(20))
    with pytest.raises(loopruns.Failed):
        loopruns.second_pass_ns(np.array([1.3e-9]), 5e9, 3.2e-9, 25)


def test_a_pass_state_splits_into_ring_and_front():
    ring, front = loopruns.split_state({"xcore.xvco.r1p": 0.1, "fb": 0.7, "xcore.xfront.xcp.dump": 0.33, "xcore.nbias": 0.31,
                                          "xcore.vref": 0.44})
    assert ring == {"xcore.xvco.r1p": 0.1, "fb": 0.7}
    assert front == {"xfront.xcp.dump": 0.33, "nbias": 0.31, "vref": 0.44}
    assert loopruns.split_state({}) == (None, None)


def test_free_pass_runs_again_longer_when_the_divider_started_late(monkeypatch, tmp_path):
    # A divider that starts late in its count gives its first edge at 4.7 ns: one edge in the 6 ns pass,
    # so the pass runs again 10 ns long and hands on the second edge's period; a pass with no ring at
    # all still fails.
    stops = []

    def late(name, v, stop, extra, begun):
        stops.append(stop)
        t = np.linspace(0, stop, 200001)
        clk = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * t)
        fb = np.where(t > 4.7e-9, 0.35 - 0.35 * np.cos(2 * np.pi * (t - 4.7e-9) * 5e9 / 20), 0.0)
        return t, fb, clk, np.column_stack([t, t])

    runner = fake_core(monkeypatch, tmp_path, ["xcore.xvco.a"], late)
    f, edges, at, state, done = loopruns.free_pass(runner, 5, 18, 0.3, "free", offsets={14: -0.05, 15: -0.06})
    assert stops == [pytest.approx(6e-9), pytest.approx(10e-9)]
    assert len(edges) >= 2 and edges[1] - edges[0] == pytest.approx(4e-9, rel=1e-3)
    assert f == pytest.approx(5e9, rel=1e-3)

    def dead(name, v, stop, extra, begun):
        t = np.linspace(0, stop, 1001)
        return t, 0 * t, 0 * t, np.column_stack([t, 0 * t])

    runner = fake_core(monkeypatch, tmp_path, ["xcore.xvco.a"], dead)
    with pytest.raises(loopruns.Failed):
        loopruns.free_pass(runner, 5, 18, 0.3, "free", offsets={14: -0.05, 15: -0.06})


def test_settled_offsets_cross_zero_between_the_runs():
    # a unit drifting down 4 mV/ns at no offset and up 2 mV/ns at -80 mV stops at -53.3 mV; one with
    # the two drifts swapped, barely moving either way, or unreadable keeps no offset; a root far out is
    # held at -120 mV
    got = loopruns.settled_offsets([(None, {3: -4e6, 4: 2e6, 5: 0.0, 6: float("nan"), 7: -4e6}),
                                    ({u: -0.08 for u in range(3, 8)}, {3: 2e6, 4: -4e6, 5: 0.0, 6: 1e6, 7: -3.9e6})])
    assert got[3] == pytest.approx(-0.08 * 4 / 6)
    assert got[4] == got[5] == got[6] == 0.0
    assert got[7] == pytest.approx(-0.12)


def test_settled_offsets_refine_a_bent_drift_with_a_third_run():
    # a drift that bends with the offset as the runs' do (-2.6 mV/ns at no offset, +1 mV/ns at -80 mV,
    # root -65 mV): the first crossing misses it by 6.6 mV, the third run's sample brings it within half
    # a millivolt, and the order of the samples does not matter
    def drift(x):
        return -6e7 * (x + 0.065) + 3e8 * (x + 0.065) ** 2

    samples = [(None, {2: drift(0.0)}), ({2: -0.08}, {2: drift(-0.08)})]
    first = loopruns.settled_offsets(samples)[2]
    assert first == pytest.approx(-0.0584, abs=2e-4)
    samples.append(({2: first}, {2: drift(first)}))
    assert loopruns.settled_offsets(samples)[2] == pytest.approx(-0.065, abs=5e-4)
    assert loopruns.settled_offsets(samples[::-1])[2] == pytest.approx(-0.065, abs=5e-4)


def test_bank_drift_reads_each_units_drift_against_its_ring_node(monkeypatch, tmp_path):
    # a made-up ring at 5 GHz whose off units 14 and 15 drift at -3 and +1.5 mV/ns against r1p; a run
    # stopped short is made again at 2 ps; too few periods fail
    runs = []

    def fake_run(name, body, includes=(), cells=None):
        runs.append(body)
        if name == "probe_short":
            raise spice.Failed("ngspice run probe_short failed (exit 1): Timestep too small; time = 2.5e-09")
        stop = 3e-9 if "fail" not in name else 0.5e-9
        t = np.linspace(0, stop, 30001)
        ring = 0.2 + 0.2 * np.sin(2 * np.pi * 5e9 * t)
        columns = [ring, 0.4 - ring, ring, ring - 0.02 - 3e6 * t, ring + 0.01 + 1.5e6 * t]
        np.savetxt(runner.dir / f"{name}.txt", np.column_stack([c for column in columns for c in (t, column)]))
        return ""

    runner = runner_in(tmp_path)
    runner.bias = ring.Bias(0.31, 0.44)
    runner.run = fake_run
    drift = loopruns.bank_drift(runner, 13, 0.33, {14: -0.02, 15: 0.01}, "probe")
    assert set(drift) == {14, 15}
    assert drift[14] == pytest.approx(-3e6, rel=1e-3) and drift[15] == pytest.approx(1.5e6, rel=1e-3)
    assert "v(xvco.xk1a.x14)=" in runs[0] and "wrdata probe.txt v(outp) v(outn) v(xvco.r1p) v(xvco.xk1a.x14) v(xvco.xk1a.x15)" in runs[0]
    assert ".tran 4p 3.0000n 0 4p" in runs[0]
    again = loopruns.bank_drift(runner, 13, 0.33, None, "probe_short")   # a run stopped short goes down to 2 ps
    assert again[14] == pytest.approx(-3e6, rel=1e-3) and ".tran 2p 3.0000n 0 2p" in runs[-1]
    with pytest.raises(spice.Failed):
        loopruns.bank_drift(runner, 13, 0.33, None, "probe_fail")


def test_settling_run_takes_a_shunt_when_its_operating_point_fails(monkeypatch, tmp_path):
    # Run A whose operating point does not converge runs again with rshunt on every node; a run that
    # fails otherwise is not retried that way.
    seen = []

    def fake_ladder(runner, name, body, includes, steps):
        seen.append((name, "rshunt=1e12" in body, f"wrdata {name}.txt" in body))
        if name == "settle":
            raise loopruns.Failed("ngspice run settle failed (exit 1): Error: Transient op failed, timestep too small")
        t = np.linspace(0, 1e-9, 11)
        np.savetxt(runner.dir / f"{name}.txt", np.column_stack([t, t, t, t, t, t, t, t]))
        return name

    Runner = runner_in(tmp_path)
    monkeypatch.setattr(loopruns, "ladder", fake_ladder)
    monkeypatch.setattr(loopruns, "controls", lambda runner, code, icode, n=20, cp_en=1: "")
    t, ref, fb, vctrl, vz = loopruns.settling_run(Runner, [5e9, 4.8e9, 0, 0], 0.3, 18)
    assert seen == [("settle", False, True), ("settle_shunt", True, True)] and len(t) == 11

    def aborting_ladder(runner, name, body, includes, steps):
        raise loopruns.Failed("ngspice run settle failed (exit 1): Error: timestep too small at 3 ns")

    monkeypatch.setattr(loopruns, "ladder", aborting_ladder)
    with pytest.raises(loopruns.Failed):
        loopruns.settling_run(Runner, [5e9, 4.8e9, 0, 0], 0.3, 18)


# ---- The lock test over runs A and B (DR-14, DR-17) ---------------------------------------------------

def fake_run(errors_ps, vz_mv, step_edge):
    """step_figures of a run, made by hand: each edge's fb minus ref (ps) and the integrating
    capacitor before and after each edge (mV): vz_mv[k] before edge k, vz_mv[k + 1] after it."""
    errors = np.array(errors_ps) * 1e-12
    vz = np.array(vz_mv) * 1e-3
    return {"t_ref": np.arange(len(errors)) * 4e-9, "errors": errors, "vz_before": vz[:-1], "vz_after": vz[1:],
            "k0": step_edge}


def working_a(pump=1.0):
    # Run A: 10 edges in lock at 3 ps, then a 100 ps step taken back as exp(-k/6), C1 going down with it.
    k = np.arange(100)
    errors = [3.0] * 10 + list(3.0 - 100 * np.exp(-pump * k / 6) if pump else [3.0 - 100] * 100)
    vz = [300.0] * 11 + list(300.0 - (2.0 * (1 - np.exp(-k / 6)) if pump else np.zeros(100)))
    return fake_run(errors, vz, 10)


def working_b(pump=1.0, start_ps=3.0, vz_sign=1.0):
    k = np.arange(7)
    errors = [start_ps, 3.0, 4.0, 3.5] + list(3.0 - 100 * np.exp(-pump * k / 6))
    vz = [300.0] * 5 + list(300.0 - vz_sign * pump * 2.0 * (1 - np.exp(-k / 6)))
    return fake_run(errors, vz, 4)


def test_lock_test_passes_a_working_loop():
    got = loopruns.lock_test(working_a(), working_b(), True, [20] * 9, 3e-12)
    assert got["locked"] and got["settle_locked"] and got["corr_ok"] and got["dvz_ok"]
    assert got["corr_a"] == pytest.approx(100e-12, rel=1e-3)
    assert got["edges_b"] == 7 and got["corr_b"] == pytest.approx(got["corr_a_same"], rel=1e-9)


def test_lock_test_fails_a_dead_pump():
    # DR-17: with the pump dead, run A stays 100 ps off after the step yet its spread and vctrl are
    # quiet (a_locked True); the correction test must still read locked = 0.
    got = loopruns.lock_test(working_a(pump=0), working_b(pump=0), True, [20] * 9, 3e-12)
    assert not got["locked"] and not got["settle_locked"]
    assert got["corr_a"] == pytest.approx(0.0, abs=1e-15)


def test_lock_test_fails_a_run_b_that_corrects_too_little_or_the_wrong_way():
    a = working_a()
    slow = loopruns.lock_test(a, working_b(pump=0.3), True, [20] * 9, 3e-12)  # a third of run A's rate
    assert not slow["corr_ok"] and not slow["locked"]
    wrong = loopruns.lock_test(a, working_b(vz_sign=-1.0), True, [20] * 9, 3e-12)  # C1 goes up
    assert wrong["corr_ok"] and not wrong["dvz_ok"] and not wrong["locked"]
    late = loopruns.lock_test(a, working_b(start_ps=30.0), True, [20] * 9, 3e-12)  # 27 ps off lock at the start
    assert not late["started_ok"] and not late["locked"]
    miscount = loopruns.lock_test(a, working_b(), True, [20] * 8 + [21], 3e-12)
    assert not miscount["count_ok"] and not miscount["locked"]
    spread = loopruns.lock_test(a, working_b(), False, [20] * 9, 3e-12)  # run A's own spread or vctrl test failed
    assert not spread["locked"]


def test_static_error_is_read_where_the_error_before_the_step_has_settled():
    # 12 edges of 4 ps before the step, after a ramp: the mean is 4 ps whatever the ramp did; an error still
    # rising 0.1 ps an edge over them, or a run with too few edges before its step, gives no figure.
    settled = fake_run([0.0, 1.0, 2.0, 3.0] + [4.0] * 12 + [-96.0] * 5, [300.0] * 22, 16)
    mean, drift = loopruns.static_error(settled)
    assert mean == pytest.approx(4e-12) and drift == pytest.approx(0.0, abs=1e-16)
    negative = fake_run([-7.0] * 12 + [-107.0] * 3, [300.0] * 16, 12)
    assert loopruns.static_error(negative)[0] == pytest.approx(-7e-12)
    rising = fake_run(list(4.0 + 0.1 * np.arange(16)) + [-96.0] * 5, [300.0] * 22, 16)
    with pytest.raises(spice.Failed):
        loopruns.static_error(rising)
    assert loopruns.static_error(rising, settled_s=1.2e-12)[1] == pytest.approx(1.1e-12)
    with pytest.raises(spice.Failed):
        loopruns.static_error(fake_run([4.0] * 10 + [-96.0] * 5, [300.0] * 16, 10))


def test_lock_test_holds_run_b_to_run_as_static_error():
    # run B starts 3 ps late; against a static error of 3 ps it starts in lock, against 25 ps 22 ps off
    assert loopruns.lock_test(working_a(), working_b(), True, [20] * 9, 3e-12)["started_ok"]
    off = loopruns.lock_test(working_a(), working_b(), True, [20] * 9, 25e-12)
    assert not off["started_ok"] and not off["locked"] and off["start_err"] == pytest.approx(22e-12, abs=1e-13)


def test_lock_test_needs_the_edges_it_compares():
    short = fake_run([3.0] * 10 + [-97.0, -80.0], [300.0] * 13, 10)
    with pytest.raises(spice.Failed):
        loopruns.lock_test(short, working_b(), True, [20] * 9, 3e-12)


def test_step_figures_reads_edges_and_capacitor_from_waveforms():
    # ref edges every 4 ns from 1 ns; fb 3 ps late, then 97 ps early from edge 10 on; vz a ramp.
    t = np.arange(0, 80e-9, 1e-12)
    ref = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 1e-9) / 4e-9)
    shift = np.where(t > 38e-9, -100e-12, 0.0) + 3e-12
    fb = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 1e-9 - shift) / 4e-9)
    vz = 0.3 - 1e6 * np.maximum(t - 40e-9, 0)  # 1 mV a ns after 40 ns
    got = loopruns.step_figures(t, ref, fb, vz, 0.7, 10)
    assert np.allclose(got["errors"][:9] * 1e12, 3.0, atol=0.05)
    assert np.allclose(got["errors"][10:] * 1e12, -97.0, atol=0.05)
    assert got["vz_after"][10] - got["vz_before"][10] == pytest.approx(-4e-3, rel=1e-3)
    with pytest.raises(spice.Failed):
        loopruns.step_figures(t[:20000], ref[:20000], fb[:20000], vz[:20000], 0.7, 10)


# ---- The step against model/loop.py: the filter's values at the corner ------------------------------

def test_filter_values_follow_the_corners_scales(tmp_path):
    class Runner:
        header = tmp_path / "header.spice"
        cells = tmp_path / "cells.spice"

    Runner.header.write_text(".temp 25\n.param vdd=0.7\n.param rscale=0.8\n.param cscale=1.2\n")
    Runner.cells.write_text((ROOT / "cells" / "lpf.sp").read_text())
    r, c1, c2 = loopruns.filter_values(Runner)
    assert r == pytest.approx(8e3 * 0.8) and c1 == pytest.approx(22e-12 * 1.2) and c2 == pytest.approx(0.44e-12 * 1.2)
    Runner.header.write_text(".param vdd=0.7\n.param cscale=1.2\n")
    with pytest.raises(spice.Failed):
        loopruns.filter_values(Runner)


def test_spice_values_and_garbled_ones():
    params = {"rscale": 1.25}
    assert loopruns.spice_value("{8k*rscale}", params) == pytest.approx(1e4)
    assert loopruns.spice_value("1.5meg", params) == pytest.approx(1.5e6)
    assert loopruns.spice_value("0.44p", params) == pytest.approx(0.44e-12)
    for bad in ("{8k*wscale}", "{8q}", "{}"):
        with pytest.raises(spice.Failed):
            loopruns.spice_value(bad, params)


def test_loop_bench_prints_lock_and_step_agreement(monkeypatch, tmp_path):
    # The loop bench end to end on made-up runs: a run A whose waveforms step and settle, a run B of
    # hand-made figures; `locked` and `step_err_pct` come out, and a dead pump reads locked = 0. The
    # pump code printed and given to both runs and to the model is the made-up table's for band 5.
    import icp_table
    import loop as loopmodel
    import pump

    monkeypatch.setattr(icp_table, "OUT", made_up_table(tmp_path / "tables.svh", {(20, 5): 37, (20, 4): 11, (19, 5): 12}))

    t = np.arange(0, loopruns.settle_ns() * 1e-9, 2e-12)
    ref = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 1e-9) / 4e-9)
    first_delayed = 1e-9 + loopruns.STEP_EDGE_A * 4e-9
    # a dead pump whose error drifts 0.1 ps an edge before the step has no static error: the bench prints
    # its lock test and then fails
    for pumping, expected, drifting in ((True, 1, False), (False, 0, False), (False, 0, True)):
        k_after = np.clip((t - first_delayed) / 4e-9, 0, None)
        shift = np.where(t > first_delayed - 3e-9, -100e-12 * (np.exp(-k_after / 6) if pumping else 1.0), 0.0) + 2e-12
        shift = shift + (0.1e-12 * (t - 1e-9) / 4e-9 if drifting else 0.0)
        fb = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 1e-9 - shift) / 4e-9)
        vz = 0.3 - (2e-3 * (1 - np.exp(-k_after / 6)) if pumping else 0 * t)
        b = dict(working_b(pump=1.0 if pumping else 0.0), counts=[20] * 9, power=7e-4, v=0.3, f_free=5e9, run="transistor")
        monkeypatch.setattr(loopruns, "hold_level", lambda runner: 0.309)
        monkeypatch.setattr(loopruns, "find_band", lambda runner, target, v_search=None: (5, {5: 5.1e9}))
        monkeypatch.setattr(loopruns, "ring_sweep", lambda *a, **k: np.array([4.4e9, 4.8e9, 5.2e9, 5.6e9]))
        monkeypatch.setattr(loopruns, "bank_offsets", lambda runner, code, v, n=20: {6: -0.05})
        monkeypatch.setattr(loopruns, "front_lock", lambda runner, v, icode, n, cp_en=1: ({"xfront.x": 0.2}, 2e-12, 0.0))
        used = []

        def settle(runner, fit, v, icode, n=20, cp_en=1, front=None, lead=0.0):
            assert front == {"xfront.x": 0.2} and lead == 2e-12
            used.append(icode)
            return t, ref, fb, vz * 0 + v, vz

        def transistor(runner, code, icode, *a, **k):
            used.append(icode)
            return b

        def icp(runner, code, v, name=None):
            used.append(code)
            return 22e-6, 22e-6

        monkeypatch.setattr(loopruns, "settling_run", settle)
        monkeypatch.setattr(loopruns, "transistor_run", transistor)
        monkeypatch.setattr(pump, "icp", icp)

        class Runner:
            vdd, seconds, dir = 0.7, {}, tmp_path
            header = tmp_path / "header.spice"
            cells = ROOT / "cells" / "lpf.sp"

        Runner.header.write_text(".param rscale=1.0\n.param cscale=1.0\n")
        printed = []
        monkeypatch.setattr(loopruns, "emit", lambda name, value, note="": printed.append((name, value)))
        if drifting:
            with pytest.raises(spice.Failed, match="not settled"):
                loopruns.loop_bench(Runner)
        else:
            loopruns.loop_bench(Runner)
        got = dict(printed)
        assert got["icode"] == 37 and used == [37, 37, 37]
        if drifting:
            assert "spe_ps" not in got and got["locked"] == 0
            continue
        assert got["spe_ps"] == pytest.approx(2.0, abs=0.05) and abs(got["spe_drift_ps"]) < 0.05
        assert got["locked"] == expected and got["settle_locked"] == expected
        assert got["window_margin_mv"] == pytest.approx(min(got["preset_vctrl_v"] - 0.2, 0.45 - got["preset_vctrl_v"]) * 1e3)
        assert 0 <= got["step_err_pct"] < 200
    assert loopmodel.step_errors  # the model's interface that the bench uses


def test_vco_and_vcomm_benches_run_on_made_up_rings(monkeypatch, tmp_path, capsys):
    # The two ring benches end to end on a made-up ring (8 % band steps, Kv/f about 0.9 /V), so that
    # their bookkeeping (guesses, table, figures) is exercised without ngspice.
    def f(code, v):
        return 8e9 / 1.08 ** code * (1 + 0.9 * (v - 0.325))

    seen = []

    def sweep(runner, code, points, tag, cells=None, guess=2e9, guesses=None, hold=0):
        seen.append(guesses if guesses is not None else [guess] * len(points))
        return np.array([f(code, v) for v in points])

    class Runner:
        vdd, dir, bias, seconds = 0.7, tmp_path, ring.Bias(0.31, 0.44), {}
        cells = tmp_path / "cells.spice"

    monkeypatch.setattr(ring, "ring_sweep", sweep)
    monkeypatch.setattr(ring, "divides", lambda runner, freq, ratio: freq < 1.9 * f(0, 0.7))
    ring.vco_bench(Runner)
    out = capsys.readouterr().out
    assert "div_headroom_pct = " in out and "f_low_ghz = " in out
    for guesses, code in zip(seen[1:16], range(1, 16)):  # each band's guesses lie under its frequencies
        assert all(g < f(code, v) for g, v in zip(guesses, np.linspace(0.2, 0.45, 4)))
    headroom = float(out.split("div_headroom_pct = ")[1].split()[0])
    assert 84 < headroom <= 90

    Runner.cells.write_text("Nm1 d g s vss nmos_lvt nfin=2 l=40n\n")
    monkeypatch.setattr(ring, "bias_point", lambda runner, cells=None, name="": ring.Bias(0.31, 0.44))
    monkeypatch.setattr(ring, "ring_pairs", lambda runner, pairs, name, cells=None, guess=2e9, bias=None, guesses=None:
                        np.array([f(c, v) * (1 + 0.01 * (hash(name) % 7 - 3)) for c, v in pairs]))
    ring.vco_mismatch(Runner, seeds=4)
    out = capsys.readouterr().out
    assert "f_high_mm_min_ghz = " in out and "f_low_mm_max_ghz = " in out
    # at ss and ff the seeds run only the end that the corner's row judges, and pick its worst
    Runner.corner = "ss"
    ring.vco_mismatch(Runner, seeds=4)
    out = capsys.readouterr().out
    assert "f_high_mm_min_ghz = " in out and "f_low_mm" not in out
    Runner.corner = "ff"
    ring.vco_mismatch(Runner, seeds=4)
    out = capsys.readouterr().out
    assert "f_low_mm_max_ghz = " in out and "f_high_mm" not in out
    lows = [f(15, 0.2) * (1 + 0.01 * (hash(f"ring_mm{k}") % 7 - 3)) for k in range(1, 5)]
    assert float(out.split("f_low_mm_max_ghz = ")[1].split()[0]) == pytest.approx(max(lows) / 1e9, rel=1e-5)


def test_ladder_goes_down_its_steps_but_not_for_an_operating_point():
    class Runner:
        def __init__(self, message):
            self.message, self.runs = message, []

        def run(self, name, body, includes=()):
            self.runs.append(name)
            if len(self.runs) < 3:
                raise spice.Failed(self.message)

    aborted = Runner("ngspice run x failed (exit 1): doAnalyses: TRAN:  Timestep too small")
    assert spice.ladder(aborted, "x", ".tran STEP 1n", (), ("4p", "2p", "1p")) == "x_1p"
    assert aborted.runs == ["x", "x_2p", "x_1p"]
    no_op = Runner("ngspice run x failed (exit 1): Error: Transient op failed, timestep too small")
    with pytest.raises(spice.Failed):
        spice.ladder(no_op, "x", ".tran STEP 1n", (), ("4p", "2p", "1p"))
    assert no_op.runs == ["x"]


def test_merge_parallel_joins_identical_transistors_within_a_subcircuit():
    text = "\n".join([
        ".subckt a x y vdd vss",
        "N1 x y vss vss nmos_lvt nfin=1 l=20n   $ unit",
        "N2 x y vss vss nmos_lvt nfin=1 l=20n",
        "N3 x y vss vss nmos_lvt nfin=1 l=20n m=2",
        "N4 x y vss vss nmos_lvt nfin=2 l=20n",      # other values: kept apart
        "N5 y x vss vss nmos_lvt nfin=1 l=20n",      # other nodes: kept apart
        "R1 x y 1k",
        ".ends a",
        ".subckt b x y vdd vss",
        "N1 x y vss vss nmos_lvt nfin=1 l=20n",      # the same line in another subcircuit: its own
        "Nq x y vdd vdd pmos_lvt",
        "+ nfin=3 l=20n",
        "Nr x y vdd vdd pmos_lvt nfin=3 l=20n",
        ".ends b"])
    merged, before, after = spice.merge_parallel(text)
    lines = [line.strip() for line in merged.split("\n")]
    assert (before, after) == (8, 5)
    assert "N1 x y vss vss nmos_lvt nfin=1 l=20n m=4" in lines
    assert not any(line.startswith(("N2 ", "N3 ", "Nr ")) for line in lines)
    assert "N4 x y vss vss nmos_lvt nfin=2 l=20n" in lines and "N5 y x vss vss nmos_lvt nfin=1 l=20n" in lines
    assert "Nq x y vdd vdd pmos_lvt nfin=3 l=20n m=2" in lines
    assert lines.count("N1 x y vss vss nmos_lvt nfin=1 l=20n") == 1  # subcircuit b's own
    assert "R1 x y 1k" in lines and lines.index(".ends a") < lines.index(".subckt b x y vdd vss")
    again, _, same = spice.merge_parallel(merged)
    assert same == after and again.count(" m=4") == 1


def test_merge_parallel_keeps_a_mismatch_sample_apart():
    text = ".subckt a x y vss\nN1 x y vss vss nmos_lvt nfin=1\nN2 x y vss vss nmos_lvt nfin=1\n.ends a"
    sample, count = mismatch.apply(text, seed=3)
    assert count == 2
    _, before, after = spice.merge_parallel(sample)
    assert (before, after) == (2, 2)


class OptionRunner:
    def __init__(self, failures):
        self.failures, self.decks = failures, []

    def run(self, name, body, includes=(), cells=None):
        self.decks.append((name, body))
        if len(self.decks) <= self.failures:
            raise spice.Failed(f"run {name}: timestep too small")
        return ""


def test_finer_takes_the_next_options_after_a_short_run():
    runner = OptionRunner(failures=1)
    body = "OPTIONS\n.control\nwrdata div.txt v(a)\n.endc"
    assert spice.finer(runner, "div", body, ("coarse", "fine")) == "div_fine"
    assert runner.decks[0] == ("div", "coarse\n.control\nwrdata div.txt v(a)\n.endc")
    assert runner.decks[1] == ("div_fine", "fine\n.control\nwrdata div_fine.txt v(a)\n.endc")


def test_finer_stops_at_the_first_run_that_ends():
    runner = OptionRunner(failures=0)
    assert spice.finer(runner, "div", "OPTIONS", ("coarse", "fine")) == "div"
    assert len(runner.decks) == 1


def test_finer_raises_the_last_failure():
    with pytest.raises(spice.Failed):
        spice.finer(OptionRunner(failures=2), "div", "OPTIONS", ("coarse", "fine"))
