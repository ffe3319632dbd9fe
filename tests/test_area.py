"""Tests of model/area.py, the area estimate: known answers, hierarchy and multiplicity, garbled input."""

import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches")]
import area  # noqa: E402

CELLS = """* two cells
.subckt leaf a b vss
Nn1 a b vss vss nmos_lvt nfin=2 l=20n   $ one gate
Np1 a b vdd vdd pmos_lvt nfin=1 l=40n m=3
Cw_a a vss {0.15f*wlscale*cscale}
C1 a vss {2p*cscale}
R1 a b {10k*rscale}
.ends
.subckt top a b vss
x1 a b vss leaf
x2 a b vss leaf m=2
+
N3 a b vss vss nmos_lvt
+ nfin=4 l=20n
.ends
"""


def test_transistor_area_known_answer():
    # (2 + 2) fins x 27 nm by (1 + 1) gates x 54 nm, times the layout factor 2
    assert area.fet_area_um2(2, 20, 1) == pytest.approx(4 * 0.027 * 2 * 0.054 * 2)
    # a 40 nm device is two gates in series; m = 3 three times
    assert area.fet_area_um2(1, 40, 3) == pytest.approx(3 * 3 * 0.027 * 3 * 0.054 * 2)


def test_flatten_counts_instances_multiplicity_and_skips_wire_loads(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    subckts = area.read_subckts([path])
    parts = area.flatten("top", subckts)
    # leaf three times (x1 once, x2 with m=2), and top's own device written over continuation lines
    assert sorted(parts["fets"]) == sorted([(2, 20, 1), (1, 40, 3), (2, 20, 2), (1, 40, 6), (4, 20, 1)])
    assert parts["caps"] == pytest.approx([2e-12] * 3)    # the wire load Cw_a takes no area
    assert parts["res"] == pytest.approx([10e3] * 3)
    assert area.flatten("top", subckts, skip={"leaf"})["fets"] == [(4, 20, 1)]


def test_garbled_netlists_fail(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt a x\nNn1 x x 0 0 nmos_lvt l=20n\n.ends\n")
    with pytest.raises(area.Garbled):
        area.flatten("a", area.read_subckts([path]))          # no nfin
    with pytest.raises(area.Garbled):
        area.flatten("b", area.read_subckts([path]))          # no such subckt
    path.write_text(".subckt a x\nNn1 x x 0 0 nmos_lvt nfin=1 l=20n\n")
    with pytest.raises(area.Garbled):
        area.read_subckts([path])                             # no .ends
    with pytest.raises(area.Garbled):
        area.number("{cscale*2p}")


def test_metal_capacitor_density_from_pitch_and_wire_capacitance(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text("LAYER M2\n  PITCH 0.045 0.036 ;\nEND M2\nLAYER M3\n  PITCH 0.036 ;\n  WIDTH 0.018 ;\nEND M3\n")
    rc = tmp_path / "setRC.tcl"
    rc.write_text("set_layer_rc -layer M2 -resistance 1 -capacitance 0.18\nset_layer_rc -layer M3 -resistance 1 -capacitance 0.144\n")
    pitches, caps = area.read_pitches(lef), area.read_wire_cap(rc)
    assert pitches == {"M2": 0.036, "M3": 0.036}
    assert area.mom_density(pitches, caps, ["M2", "M3"]) == pytest.approx(0.18 / 0.072 + 0.144 / 0.072)
    with pytest.raises(area.Garbled):
        area.mom_density(pitches, caps, ["M2", "M4"])          # a layer with no pitch
