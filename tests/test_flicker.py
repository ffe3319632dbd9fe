import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import flicker  # noqa: E402
from spice import Failed  # noqa: E402

CARD = """* a made-up card
.model nmos_a bsimcmg_va type = 1
+version = 107  bulkmod = 1
* noise
.model pmos_b bsimcmg_va type = -1
+version = 107  ef = 1
"""
VALUES = {"nmos_a": {"noia": 2e39, "noib": 3e24, "noic": 4e7}, "pmos_b": {"noia": 5e39, "noib": 6e24, "noic": 7e7}}


def coefficients(text):
    found, current = {}, None
    for line in text.split("\n"):
        if line.startswith(".model"):
            current = found.setdefault(line.split()[1], {})
        for name, value in re.findall(r"\b(noi[abc]) = (\S+)", line):
            current[name] = float(value)
    return found


def test_scaled_card_sets_each_model_its_own_values():
    text = flicker.scaled_card(CARD, VALUES, 10)
    got = coefficients(text)
    assert got["nmos_a"] == pytest.approx({k: 10 * v for k, v in VALUES["nmos_a"].items()}, rel=1e-6)
    assert got["pmos_b"] == pytest.approx({k: 10 * v for k, v in VALUES["pmos_b"].items()}, rel=1e-6)
    assert [line for line in text.split("\n") if "noia" not in line] == CARD.split("\n")


def test_scaled_card_refuses_what_it_cannot_scale():
    with pytest.raises(Failed, match="own flicker"):
        flicker.scaled_card(CARD.replace("ef = 1", "noia = 1e40"), VALUES, 10)
    with pytest.raises(Failed, match="no default"):
        flicker.scaled_card(CARD, {"nmos_a": VALUES["nmos_a"]}, 10)
    with pytest.raises(Failed, match="no default"):
        flicker.scaled_card(CARD, {"nmos_a": VALUES["nmos_a"], "pmos_b": {"noia": 1e39, "noib": float("nan"), "noic": 1e7}}, 10)
    with pytest.raises(Failed):
        flicker.scaled_card("* no models\n", VALUES, 10)
    with pytest.raises(Failed):
        flicker.scaled_card(CARD, VALUES, 0)


def test_showmod_listing_is_read_per_model():
    log = """ bsimcmg_va models (A simulator independent device loaded with OSDI)
      model              nmos_lvt
         ef                     1
       noia              6.25e+39
       noib             3.125e+24
       noic              8.75e+07
      model              pmos_lvt
       noia              1.25e+39
       noib                 2e+24
       noic                 3e+07
"""
    got = flicker.showmod_values(log)
    assert got["nmos_lvt"] == {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}
    assert got["pmos_lvt"] == {"noia": 1.25e39, "noib": 2e24, "noic": 3e7}
    with pytest.raises(Failed):
        flicker.showmod_values(log.replace("3e+07", "3e+07x"))


def test_bench_figures_must_all_be_printed():
    text = "\n".join(f"{name} = {k + 1.5}    ; note" for k, name in enumerate(flicker.FIGURES))
    got = flicker.figures(text)
    assert [got[name] for name in flicker.FIGURES] == [k + 1.5 for k in range(len(flicker.FIGURES))]
    with pytest.raises(Failed, match="corner_1f3_mhz"):
        flicker.figures(text.replace("corner_1f3_mhz", "corner"))
