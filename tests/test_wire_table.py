"""Tests of doc/tools/wire_table.py: margins with known answers, the largest moves in both orders, and
missing or garbled inputs."""

import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parents[1] / folder) for folder in ("model", "benches", "doc/tools")]
import wire_table  # noqa: E402

ROWS = [("range_low", None, 3.0, "GHz", "binding"), ("band_overlap", 20.0, None, "%", "binding"),
        ("pfd_reset", 40.0, 80.0, "ps", "project")]


def write(path, text):
    path.write_text(text)
    return path


def test_margin_known_answers():
    assert wire_table.margin(2.4, None, 3.0) == pytest.approx(0.6)
    assert wire_table.margin(59.0, 20.0, None) == pytest.approx(39.0)
    assert wire_table.margin(42.0, 40.0, 80.0) == pytest.approx(2.0)      # the nearer side
    assert wire_table.margin(76.0, 40.0, 80.0) == pytest.approx(4.0)
    assert wire_table.margin(3.2, None, 3.0) == pytest.approx(-0.2)       # outside: negative
    with pytest.raises(wire_table.Garbled):
        wire_table.margin(1.0, None, None)


def test_table_lines_and_change(tmp_path):
    stated = wire_table.read_values(write(tmp_path / "a.csv", "row,where,value,unit,netlist\n"
                                          "range_low,ff,2.4,GHz,schematic\nband_overlap,ss,59,%,schematic\n"))
    doubled = wire_table.read_values(write(tmp_path / "b.csv", "row,where,value\nrange_low,ff,2.7\n"
                                           "band_overlap,ss,58\npfd_reset,ff temp=-40,41\n"))
    lines = wire_table.lines_of(ROWS, stated, doubled)
    by = {(line[0], line[2]): line for line in lines}
    assert by[("range_low", "ff")][6] == pytest.approx(0.6) and by[("range_low", "ff")][8] == pytest.approx(0.3)
    assert by[("range_low", "ff")][9] == pytest.approx(-0.3)
    assert by[("pfd_reset", "ff temp=-40")][5] is None and by[("pfd_reset", "ff temp=-40")][9] is None
    text = wire_table.table(lines)
    assert "| `range_low` | binding | ff | ≤ 3 GHz | 2.4 | 0.6 | 2.7 | 0.3 | -0.3 |" in text
    assert "no figure" in text


def test_largest_moves_in_both_orders():
    small = ("a", "binding", "tt", "", "", 1.0, 10.0, 1.0, 9.0, -1.0)     # 10 % of its margin
    large = ("b", "binding", "tt", "", "", 1.0, 1.0, 1.0, 0.5, -0.5)      # 50 % of its margin
    assert [m[0] for m in wire_table.largest_moves([small, large], 1)] == ["b"]
    assert [m[0] for m in wire_table.largest_moves([large, small], 1)] == ["b"]
    assert [m[0] for m in wire_table.largest_moves([small, large], 2)] == ["b", "a"]


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(wire_table.Garbled):
        wire_table.read_values(tmp_path / "none.csv")
    with pytest.raises(wire_table.Garbled):
        wire_table.read_values(write(tmp_path / "c.csv", "row,where,value\nrange_low,tt,fast\n"))
    with pytest.raises(wire_table.Garbled):
        wire_table.read_values(write(tmp_path / "d.csv", "name,value\nrange_low,1\n"))
    with pytest.raises(wire_table.Garbled):
        wire_table.read_rows([write(tmp_path / "bad.toml", "[[spec]]\nname = 'x'\nfigure = 'b.x'\n")])
    doc = write(tmp_path / "doc.md", "# no markers\n")
    with pytest.raises(wire_table.Garbled):
        wire_table.replace_in(doc, "| t |", "a", "b")


def test_the_projects_configuration_reads():
    rows = wire_table.read_rows()
    names = [row[0] for row in rows]
    assert "range_low" in names and "jitter_stretch" in names
    assert {row[4] for row in rows} <= {"binding", "stretch", "project"}
