from pathlib import Path

import pytest

from dorac.spice import SimulationError, read_operating_point

CASES = Path(__file__).parent / "cases"


def test_operating_point_keeps_circuit_nodes_only():
    nodes = read_operating_point(CASES / "operating_point.raw")
    assert nodes == {"rail": 1.89, "xdut.vctrl": 1.0625, "xb_arm.a_27_47#": -3e-9}


def test_operating_point_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_operating_point(tmp_path / "absent.raw")


def test_operating_point_short_values_fail(tmp_path):
    text = (CASES / "operating_point.raw").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(SimulationError):
        read_operating_point(path)


def test_operating_point_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nValues:\n 0\t1.0\n")
    with pytest.raises(SimulationError):
        read_operating_point(path)
