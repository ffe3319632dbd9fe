"""Tests of the cold-start figure (benches/startup.py): the ring's error at the first search window."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / folder) for folder in ("model", "benches")]

import spice  # noqa: E402
import startup  # noqa: E402


def test_error_is_relative_to_the_final_frequency():
    assert startup.start_error_pct(4.02e9, 4.0e9) == pytest.approx(0.5, rel=1e-9)
    # a window frequency below the final one reads the same size, not a negative figure
    assert startup.start_error_pct(3.98e9, 4.0e9) == pytest.approx(0.5, rel=1e-9)
    # the final frequency is the reference: swapping the two changes the figure
    assert startup.start_error_pct(4.0e9, 2.0e9) == pytest.approx(100.0)
    assert startup.start_error_pct(2.0e9, 4.0e9) == pytest.approx(50.0)


@pytest.mark.parametrize("bad", [(0.0, 4e9), (4e9, 0.0), (float("nan"), 4e9), (4e9, -1.0)])
def test_a_missing_frequency_fails(bad):
    with pytest.raises(spice.Failed):
        startup.start_error_pct(*bad)


def test_window_opens_after_64_and_8_reference_cycles():
    assert startup.T_WINDOW == pytest.approx(288e-9)
