# ----------------------------------------------------------------------------
# test_model.py  netlist reading and helpers of the model bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from luatic import model
from luatic.measure import MeasureError

CASES = Path(__file__).parent / "cases"
UNIT = {(11.18, 11.18): 250e-15, (7.07, 7.07): 100e-15, (14.14, 14.14): 400e-15}


def test_capacitors_of_the_core_only():
    mims, plain = model.core_capacitors((CASES / "core_capacitors.spice").read_text())
    assert len(mims) == 5
    assert ("ia", "vss", 11.18, 11.18) in mims
    assert ("sum", "vth", 14.14, 14.14) in mims
    assert sorted(farads for _, _, farads in plain) == pytest.approx([1.5e-15, 2.0e-15, 3.0e-14])


def test_node_capacitance_counts_wiring_and_skips_shorted_units():
    mims, plain = model.core_capacitors((CASES / "core_capacitors.spice").read_text())
    assert model.node_capacitance("ia", mims, plain, UNIT) == pytest.approx(532e-15)
    assert model.node_capacitance("ia", mims, plain, UNIT, exclude=("csa",)) == pytest.approx(530e-15)
    assert model.node_capacitance("csa", mims, plain, UNIT) == pytest.approx(103.5e-15)


def test_core_without_capacitors_is_an_error():
    with pytest.raises(MeasureError):
        model.core_capacitors(".subckt luatic_core A B\nR1 A B 1k\n.ends luatic_core\n")


def test_unread_capacitor_value_is_an_error():
    text = ".subckt luatic_core A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nC1 A B lots\n.ends\n"
    with pytest.raises(MeasureError):
        model.core_capacitors(text)


def test_quadratic_through_three_points():
    points = [(-40, 1.0), (27, 2.0), (105, 5.0)]
    for x, y in points:
        assert model.quadratic(points, x) == pytest.approx(y)


def test_drive_steps_only_on_change():
    text = model.drive("rsta", [(0, True), (40.0, False), (40.0, False), (47.0, True)], 1.8)
    assert "0.0000u 0 0.0050u 1.8" in text
    assert "40.0000u 1.8 40.0050u 0" in text
    assert "47.0000u 0 47.0050u 1.8" in text
    assert text.count("u ") == 6
