import re
from pathlib import Path

import pytest

from model.gmid import junctions

CELLS = sorted((Path(__file__).resolve().parent.parent / "cells").glob("*.sp"))
MOS = re.compile(r"^\s*x\S+\s+(\S+\s+){4}sg13_lv_[np]mos\b", re.IGNORECASE)
SIZE = re.compile(r"\b(w|l|ng|as|ad|ps|pd)\s*=\s*([0-9.eE+-]+)([pu]?)", re.IGNORECASE)
SCALE = {"u": 1.0, "p": 1.0, "": 1.0}


def transistors(path):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        code = line.split(";")[0]
        if MOS.match(code):
            sizes = {key.lower(): float(value) for key, value, _ in SIZE.findall(code)}
            yield number, sizes


def subckt_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            return words[1], words[2:]
    raise AssertionError(f"{path.name} has no .subckt line")


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_junction_areas_follow_one_rule(path):
    wrong = []
    for number, sizes in transistors(path):
        missing = [key for key in ("w", "ng", "as", "ad", "ps", "pd") if key not in sizes]
        assert not missing, f"{path.name}:{number} has no {' '.join(missing)}"
        expected = junctions(sizes["w"], int(sizes["ng"]))
        given = (sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"])
        if any(abs(a - b) > 0.02 * b + 1e-3 for a, b in zip(given, expected)):
            wrong.append(f"line {number}: {given} against {tuple(round(value, 4) for value in expected)}")
    assert not wrong, f"{path.name}: " + "; ".join(wrong)


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_first_line_names_the_cell_and_its_ports(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("* "), f"{path.name}: first line is not a comment"
    _, ports = subckt_ports(path)
    words = set(re.findall(r"[A-Za-z_]\w*", first))
    missing = [port for port in ports if port not in words]
    assert not missing, f"{path.name}: first line does not name {' '.join(missing)}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_one_comment_convention(path):
    dollar = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if " $ " in line]
    assert not dollar, f"{path.name}: inline comments with $ on lines {dollar}, the cells use ;"


def test_junctions_known_answer():
    # one finger: both diffusions are outer ones, 0.34 um long
    assert junctions(1.0, 1) == pytest.approx((0.34, 0.34, 2.68, 2.68))
    # two fingers share the drain: the source has two outer ends, the drain one inner strip
    source_area, drain_area, _, _ = junctions(2.0, 2)
    assert source_area == pytest.approx(0.68)
    assert drain_area == pytest.approx(0.38)
