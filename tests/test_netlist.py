from pathlib import Path

import pytest

from babuwb import MeasurementError
from babuwb.netlist import radio_figures, schematic_radio_count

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
