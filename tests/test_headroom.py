"""Tests of the ring's headroom study (benches/headroom.py)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import headroom  # noqa: E402
import spice  # noqa: E402

VCO = (ROOT / "cells" / "vco.sp").read_text()


def test_thermal_voltage_at_both_ends():
    assert headroom.thermal_voltage(125) == pytest.approx(0.03431, abs=2e-5)
    assert headroom.thermal_voltage(-40) == pytest.approx(0.02009, abs=2e-5)


def test_headroom_sum_at_a_known_point():
    # 0.665 - 0.45 - 0.060 - 0.015 - 4 * 0.03431
    assert headroom.headroom_left(0.665, 0.45, 125) == pytest.approx(0.00276, abs=1e-4)
    assert headroom.headroom_left(0.665, 0.45, -40) == pytest.approx(0.05964, abs=1e-4)


def test_headroom_sum_refuses_a_vring_above_the_supply():
    with pytest.raises(spice.Failed):
        headroom.headroom_left(0.665, 0.70, 125)
    with pytest.raises(spice.Failed):
        headroom.headroom_left(0.665, float("nan"), 125)


def test_candidate_moves_every_leg_onto_its_rail():
    cell = headroom.candidate_cell(VCO, headroom.CANDIDATES["built"])
    assert "Vlegs vlegs vreg 0" in cell
    assert "Cpb pbf vlegs" in cell and "Npr0 pbr pbr vlegs vlegs" in cell
    assert "vreg vreg" not in cell
    assert cell.count("nfin=72") == 4 and cell.count("nfin=88") == 4
    ideal = headroom.candidate_cell(VCO, headroom.CANDIDATES["built"], ideal=True)
    assert "Vlegs vlegs vss {vdd-legdrop}" in ideal and "Vlegs vlegs vreg" not in ideal


def test_candidate_scales_stage_fins_and_caps_only():
    cell = headroom.candidate_cell(VCO, dict(fins=1.5, cap=(9.0, 7.5)))
    stage = cell.split(".subckt vco_stage", 1)[1].split(".ends vco_stage", 1)[0]
    assert stage.count("nfin=108") == 4 and stage.count("nfin=132") == 4 and stage.count("nfin=33") == 8
    assert "Cf1a r1p vss {9.000f*cscale}" in cell and "Cf3b outn vss {7.500f*cscale}" in cell
    assert "Ns15 x15 t15 vss vss nmos_lvt nfin=48" in cell


def test_candidate_fails_on_a_cell_without_legs():
    with pytest.raises(spice.Failed):
        headroom.candidate_cell(VCO.replace("Nfix", "Mfix"), headroom.CANDIDATES["built"])


def test_bank_scale_keeps_the_unit_ratio():
    cell = headroom.candidate_cell(VCO, dict(fins=1.0, cap=(8.8, 6.8), bank=2.0))
    assert "Cu1 n x1 {6.542f*cscale}" in cell and "Cu15 n x15 {23.914f*cscale}" in cell
    assert "Ns1 x1 t1 vss vss nmos_lvt nfin=24" in cell and "Ns15 x15 t15 vss vss nmos_lvt nfin=96" in cell


def test_ring_deck_gains_the_leg_currents():
    import ring
    deck = headroom.with_currents(ring.ring_deck([(0, 0.45)], [5e9], 0.665, ring.Bias(0.29, 0.44)))
    assert "meas tran ifx0 avg i(v.xvco.vfx) from=$&t0_0 to=$&t0_4" in deck
    assert deck.index("meas tran vrg0") < deck.index("let f0 =")
    printed = next(line for line in deck.split("\n") if line.startswith("print f0"))
    assert printed.endswith("ifx0 ipm0 ipd0 isup0 vrg0 vlg0")


def test_split_stage_devices_merge_back_to_the_scaled_device():
    cell = headroom.candidate_cell(VCO, dict(fins=2.0, cap=(8.8, 6.8), split=2))
    stage = cell.split(".subckt vco_stage", 1)[1].split(".ends vco_stage", 1)[0]
    assert "Nna00 oa ia vss vss nmos_rvt nfin=72" in stage and "Nna11 oa ia vss vss nmos_rvt nfin=72" in stage
    assert stage.count("\nN") == 32
    merged, _, _ = spice.merge_parallel(cell)
    assert "Npa00 oa ia vring vdd pmos_rvt nfin=88 l=20n m=4" in merged


def test_built_stage_merges_to_the_doubled_device():
    merged, _, _ = spice.merge_parallel(VCO)
    stage = merged.split(".subckt vco_stage", 1)[1].split(".ends vco_stage", 1)[0]
    assert "Nna0 oa ia vss vss nmos_rvt nfin=72 l=20n m=2" in stage and "Nna1 " not in stage
