import pytest

from dorac.spice import SimulationError, read_operating_point

# one operating point in the ascii raw format that ngspice writes, with a kit cell node, a device-internal
# node, a current and a device-internal drain that the reader must leave out
OPERATING_POINT = """Title: * operating point of a small deck, written in the ascii raw format of ngspice for the parser test
Date: Sun Dec 20 21:37:16  2026
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(rail)\tvoltage
\t1\tv(xdut.vctrl)\tvoltage
\t2\tv(xb_arm.a_27_47#)\tvoltage
\t3\tv(m.xb_arm.x0.msky130_fd_pr__nfet_01v8#sbody)\tvoltage
\t4\ti(vi_bias)\tcurrent
\t5\tv(xdut.xcp.xm62.msky130_fd_pr__pfet_01v8_lvt#drain)\tvoltage
Values:
 0\t1.890000000000000e+00
\t1.062500000000000e+00
\t-3.000000000000000e-09
\t4.000000000000000e-01
\t-4.259930000000000e-05
\t1.500000000000000e+00
"""


@pytest.fixture
def operating_point(tmp_path):
    path = tmp_path / "operating_point.raw"
    path.write_text(OPERATING_POINT)
    return path


def test_operating_point_keeps_circuit_nodes_only(operating_point):
    nodes = read_operating_point(operating_point)
    assert nodes == {"rail": 1.89, "xdut.vctrl": 1.0625, "xb_arm.a_27_47#": -3e-9}


def test_operating_point_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_operating_point(tmp_path / "absent.raw")


def test_operating_point_short_values_fail(tmp_path):
    text = OPERATING_POINT.splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(SimulationError):
        read_operating_point(path)


def test_operating_point_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nValues:\n 0\t1.0\n")
    with pytest.raises(SimulationError):
        read_operating_point(path)
