import re
from itertools import product
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "div47.sp"
Q_PERIOD_NS = 1.25


def read_sequence(text):
    """Moduli that the bench's lookup tables give by count, the expected list, edges and stop time."""
    tables = dict(re.findall(r'^\.model (mod[01]) d_genlut\(.*table_values="([01]*)"\)', text, re.MULTILINE))
    if set(tables) != {"mod0", "mod1"} or any(len(bits) != 64 for bits in tables.values()):
        raise ValueError("the bench needs both 64-entry modulus tables")
    moduli = [4 + 2 * int(high) + int(low) for high, low in zip(tables["mod1"], tables["mod0"])]
    expected = [int(word) for word in re.search(r"^compose expected values (.+)$", text, re.MULTILINE).group(1).split()]
    edges = int(re.search(r"^let nrise = (\d+)$", text, re.MULTILINE).group(1))
    stop = re.search(r"^\.tran \S+ ([0-9.]+)n", text, re.MULTILINE)
    if stop is None:
        raise ValueError("no .tran line with a stop time in ns")
    return moduli, expected, edges, float(stop.group(1))


def judged(expected, edges):
    # periods 3 to edges - 1 are judged, period j against expected[j - 1]
    return expected[2:edges - 1]


def test_tables_drive_the_expected_moduli():
    moduli, expected, edges, _ = read_sequence(BENCH.read_text())
    assert len(expected) >= edges - 1
    assert moduli[:len(expected)] == expected


def test_every_modulus_change_is_judged():
    _, expected, edges, _ = read_sequence(BENCH.read_text())
    periods = judged(expected, edges)
    pairs = set(zip(periods, periods[1:]))
    assert pairs == set(product(range(4, 8), repeat=2))


def test_run_is_long_enough_for_every_edge():
    _, expected, edges, stop_ns = read_sequence(BENCH.read_text())
    # the first FDIV edge comes about 5 ns in, after the clock start and a first count of 4
    last_edge_ns = 5 + Q_PERIOD_NS * sum(expected[:edges - 1])
    assert last_edge_ns < stop_ns


def test_known_sequence_misses_a_pair():
    periods = judged([4, 4, 4, 5, 6, 7, 4, 4], 8)
    pairs = set(zip(periods, periods[1:]))
    assert pairs == {(4, 5), (5, 6), (6, 7), (7, 4)}


def test_garbled_table_fails():
    text = re.sub(r'(\.model mod1 .*table_values=")0', r"\1", BENCH.read_text())
    with pytest.raises(ValueError):
        read_sequence(text)
