"""Extracted capacitor units merged into plates"""

import pathlib
import re

import pytest

from layout.reduce import reduce_units

CASE = pathlib.Path(__file__).parent / "cases" / "extracted_units.spice"


def plates(lines):
    found = {}
    for line in lines:
        match = re.match(r"^X\S+ (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u", line)
        if match:
            found[(match.group(1), match.group(2))] = float(match.group(3)) * float(match.group(4))
    return found


def test_units_become_one_plate_of_equal_area():
    reduced, units, count = reduce_units(CASE.read_text().splitlines(keepends=True))
    assert (units, count) == (6, 2)
    area = plates(reduced)
    assert area[("a", "b")] == pytest.approx(400.0, rel=1e-4)
    assert area[("b", "c")] == pytest.approx(25.0, rel=1e-4)


def test_shorted_dummies_dropped_and_wiring_kept():
    reduced, _, _ = reduce_units(CASE.read_text().splitlines(keepends=True))
    text = "".join(reduced)
    assert "vss vss cap_cmim" not in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.index("cap_cmim") < text.index("Cw0")


def test_unknown_capacitor_line_fails():
    lines = CASE.read_text().splitlines(keepends=True)
    lines.insert(3, "X9 a b cap_cmim l=10u w=10u m=4\n")
    with pytest.raises(ValueError):
        reduce_units(lines)


def test_netlist_without_units_fails():
    with pytest.raises(ValueError):
        reduce_units([".subckt empty a b\n", "R1 a b 1k\n", ".ends\n"])
