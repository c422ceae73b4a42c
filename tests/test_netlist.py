from pathlib import Path

import pytest

from babuwb import MeasurementError
from babuwb.netlist import core_cards, flat_core_cards, radio_figures, schematic_radio_count

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "radio_top.sp"


def test_schematic_count_follows_includes():
    assert schematic_radio_count(SCHEMATIC) == 4


def test_extracted_core_keeps_every_rf_finger():
    assert radio_figures(CASES / "radio_extracted.spice", SCHEMATIC) == {
        "rf_fingers": 4, "rf_fingers_without_rfmode": 0}


def test_finger_without_rfmode_fails():
    with pytest.raises(MeasurementError, match="3 transistors .* have rfmode=1, the schematic has 4"):
        radio_figures(CASES / "radio_lost.spice", SCHEMATIC)


def test_schematic_core_fails():
    with pytest.raises(MeasurementError, match="so it is the schematic"):
        radio_figures(CASES / "radio_schematic.spice", SCHEMATIC)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        radio_figures(tmp_path / "cells.spice", SCHEMATIC)


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* other\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(MeasurementError, match="no subcircuit babuwb_core"):
        radio_figures(path, SCHEMATIC)


HIERARCHY = """* core with one block
.subckt leaf a b vss
XM1 a gate vss vss sg13_lv_nmos w=1u l=0.13u
R1 gate b 1k
C1 a 0 1f
.ends leaf
.subckt babuwb_core in out vss
Xamp in out vss leaf
C2 in out 2f
.ends babuwb_core
"""


def test_blocks_of_the_core_are_expanded(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHY)
    assert flat_core_cards(path) == ["Xamp_M1 in xamp_gate vss vss sg13_lv_nmos w=1u l=0.13u",
                                     "Ramp_1 xamp_gate out 1k", "Camp_1 in 0 1f", "C2 in out 2f"]


def test_flat_extraction_comes_back_as_it_is():
    assert flat_core_cards(CASES / "radio_extracted.spice") == core_cards(CASES / "radio_extracted.spice")


def test_block_called_with_too_few_nets_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHY.replace("Xamp in out vss leaf", "Xamp in out leaf"))
    with pytest.raises(MeasurementError, match="joins 2 nets to the 3 ports of leaf"):
        flat_core_cards(path)


def test_block_with_parameters_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHY.replace("Xamp in out vss leaf", "Xamp in out vss leaf gain=2"))
    with pytest.raises(MeasurementError, match="with parameters"):
        flat_core_cards(path)
