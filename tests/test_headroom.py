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
    cell = headroom.candidate_cell(VCO, headroom.CANDIDATES["today"])
    assert "Vlegs vlegs vss {vdd-legdrop}" in cell
    assert "Cpb pbf vlegs" in cell
    assert "pbf vdd vdd" not in cell and "dfine vdd vdd" not in cell
    assert cell.count("nfin=72") == 2 and cell.count("nfin=88") == 2


def test_candidate_scales_stage_fins_and_caps_only():
    cell = headroom.candidate_cell(VCO, dict(fins=1.5, cap=(9.0, 7.5)))
    stage = cell.split(".subckt vco_stage", 1)[1].split(".ends vco_stage", 1)[0]
    assert stage.count("nfin=108") == 2 and stage.count("nfin=132") == 2 and stage.count("nfin=33") == 4
    assert "Cf1a r1p vss {9.000f*cscale}" in cell and "Cf3b outn vss {7.500f*cscale}" in cell
    assert "Ns15 x15 t15 vss vss nmos_lvt nfin=43" in cell


def test_candidate_fails_on_a_cell_without_legs():
    with pytest.raises(spice.Failed):
        headroom.candidate_cell(VCO.replace("Nfix", "Mfix"), headroom.CANDIDATES["today"])


def test_bank_scale_keeps_the_unit_ratio():
    cell = headroom.candidate_cell(VCO, dict(fins=1.0, cap=(14.0, 12.0), bank=2.0))
    assert "Cu1 n x1 {5.878f*cscale}" in cell and "Cu15 n x15 {21.486f*cscale}" in cell
    assert "Ns1 x1 t1 vss vss nmos_lvt nfin=22" in cell and "Ns15 x15 t15 vss vss nmos_lvt nfin=86" in cell


def test_ring_deck_gains_the_leg_currents():
    import ring
    deck = headroom.with_currents(ring.ring_deck([(0, 0.45)], [5e9], 0.665, 0.36))
    assert "meas tran ifx0 avg i(v.xvco.vfx) from=$&t0_0 to=$&t0_4" in deck
    assert deck.index("meas tran vrg0") < deck.index("let f0 =")
    printed = next(line for line in deck.split("\n") if line.startswith("print f0"))
    assert printed.endswith("ifx0 ipm0 ipd0 isup0 vrg0")


def test_split_stage_devices_merge_back_to_the_scaled_device():
    cell = headroom.candidate_cell(VCO, dict(fins=2.0, cap=(14.0, 12.0), split=2))
    stage = cell.split(".subckt vco_stage", 1)[1].split(".ends vco_stage", 1)[0]
    assert "Nna0 oa ia vss vss nmos_rvt nfin=72" in stage and "Nna1 oa ia vss vss nmos_rvt nfin=72" in stage
    assert stage.count("\nN") == 16
    merged, _, _ = spice.merge_parallel(cell)
    assert "Npa0 oa ia vring vdd pmos_rvt nfin=88 l=20n m=2" in merged
