"""Agreement bench helpers"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools")]

import agree  # noqa: E402
import measure  # noqa: E402


def test_largest_difference_either_sign():
    print("largest code difference, model above and below")
    assert agree.largest_difference([49, 234, 418], [49, 236, 417]) == 2
    assert agree.largest_difference([49, 236, 417], [49, 234, 418]) == 2
    assert agree.largest_difference([10, 20], [10, 20]) == 0


def test_largest_difference_length_mismatch_fails():
    print("unequal or empty code lists are refused")
    with pytest.raises(measure.MeasureError):
        agree.largest_difference([1, 2, 3], [1, 2])
    with pytest.raises(measure.MeasureError):
        agree.largest_difference([], [])


def test_deck_carries_header_cells_and_root():
    print("the tran deck gains the corner's header and cells after its title, and inlines its includes")
    template = ("TAMIS six codes\n.include $ROOT/spice/tamis_logic.spice\n.model m d_cosim simulation=\"$ROOT/x.so\"\n"
                ".control\ntran 1n 8.3u uic\n.endc\n.end\n")
    deck = agree.transistor_deck(template, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "TAMIS six codes"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".subckt tamis_logic" in deck and "$ROOT" not in deck
    assert f"simulation=\"{agree.ROOT}/build/logic/tamis_ctrl_cosim.so\"" in deck
    assert f'simulation="{agree.ROOT}/x.so"' in deck
    assert "set num_threads=1\ntran 1n 6.6u uic" in deck


def test_missing_include_fails():
    print("an include that is not there is refused")
    with pytest.raises(measure.MeasureError):
        agree.transistor_deck("TAMIS\n.include $ROOT/nokit/none.inc\n.control\ntran 1n 8.3u uic\n.endc\n", "h", "c")


@pytest.mark.parametrize("template", [
    "",
    ".include harness.inc\n.control\n.endc\n",
    "TAMIS six codes\ntran 1n 8.3u uic\n.end\n",
    "TAMIS six codes\n.control\ntran 1n 1u\n.endc\n",
])
def test_deck_without_title_or_control_fails(template):
    print("a deck with no title line, no .control block or another tran line is refused")
    with pytest.raises(measure.MeasureError):
        agree.transistor_deck(template, "h", "c")
