import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CELLS = """* cells
.subckt pfd ref fb arm up upb dn dnb
+ near ref_lost vdd vss
.ends
.subckt divm clk m0 m1 m2 odd rstb fb swallow vdd vss
.ends
"""


def test_ports_split_into_bits():
    ports = run.rtl_ports()
    assert ports["ref"] == "input" and ports["strong"] == "output"
    assert [f"code{bit}" in ports for bit in range(6)] == [True] * 6
    assert "code6" not in ports and "band2" in ports and "band3" not in ports
    assert ports["near"] == "input" and ports["div_rstb"] == "output"


def test_continued_subcircuit_lines():
    pins = run.subcircuit_pins(CELLS)
    assert pins["pfd"] >= {"ref", "near", "ref_lost", "arm"}
    assert "swallow" in pins["divm"]


def test_interface_reports_a_missing_pin_and_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace(" odd ", " "))
    errors = run.interface_errors(netlist)
    assert "cell divm has no pin odd" in errors
    assert "cell sbuf not in " + str(netlist) in errors
    assert not any("pfd" in error for error in errors)


def test_interface_of_the_top_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert not any("logic output" in error for error in run.interface_errors(netlist))


def test_known_miss_needs_a_reason(tmp_path, monkeypatch):
    (tmp_path / "known_misses.txt").write_text("cold_start_at_every_n/corner=ss/n=16\n")
    monkeypatch.setattr(run, "HERE", tmp_path)
    with pytest.raises(SystemExit):
        run.known_misses()
    (tmp_path / "known_misses.txt").write_text("loss_of_lock  the step is lost in the reset pulse\n")
    assert run.known_misses() == {"loss_of_lock": "the step is lost in the reset pulse"}


def test_missing_known_miss_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "HERE", tmp_path)
    with pytest.raises(FileNotFoundError):
        run.known_misses()
