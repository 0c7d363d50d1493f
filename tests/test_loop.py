import pytest

from dorac.loop import iterations_per_point
from dorac.spice import SimulationError

USAGE = """Total iterations = 2961
Transient iterations = 2385
Transient timepoints = 432
Accepted timepoints = 420
Rejected timepoints = 12
"""


def test_iterations_per_point_reads_accepted_points():
    assert iterations_per_point(USAGE) == pytest.approx(2385 / 420)


def test_iterations_per_point_missing_line_fails():
    with pytest.raises(SimulationError):
        iterations_per_point(USAGE.replace("Accepted timepoints = 420\n", ""))


def test_iterations_per_point_no_accepted_point_fails():
    with pytest.raises(SimulationError):
        iterations_per_point(USAGE.replace("Accepted timepoints = 420", "Accepted timepoints = 0"))
