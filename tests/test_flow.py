import json

import pytest

from dorac import flow

TABLE = """
                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
"""


def section(corner, delay, rows):
    kind = "max_delay/setup" if delay == "max" else "min_delay/hold"
    text = f"corner {corner} {delay}\n"
    for group, endpoint, required, actual in rows:
        slack = required - actual if delay == "max" else actual - required
        state = "MET" if slack >= 0 else "VIOLATED"
        text += f"{kind} group {group}\n{TABLE}"
        text += f"{endpoint} (sky130_fd_sc_hd__dfrtp_1) {required:9.3f} {actual:9.3f} {slack:9.3f} ({state})\n\n"
    return text


def corner_report(slow_hold_actual=11.85):
    return (section("slow", "max", [("fb", "fb_toggle$_DFF_PN0_/D", 4.97, 1.862),
                                    ("ref", "fb_count_now[1]$_DFF_PN0_/D", 21.04, 16.75)])
            + section("slow", "min", [("path delay", "wake_meta$_DFF_PN0_/D", 0.2, 0.9),
                                      ("ref", "sample_second[11]$_DFF_NN0_/D", 11.32, slow_hold_actual)])
            + section("fast", "max", [("asynchronous", "fb_gray[11]$_DFF_NN0_/RESET_B", 6.71, 1.2)])
            + section("fast", "min", [("fb_half", "fb_gray[0]$_DFF_NN0_/D", 5.84, 6.03)]))


def test_worst_slack_of_each_corner():
    slacks = flow.corner_slacks(corner_report())
    assert slacks[("slow", "max")] == pytest.approx(3.108)
    assert slacks[("slow", "min")] == pytest.approx(0.53)
    assert slacks[("fast", "max")] == pytest.approx(5.51)
    assert slacks[("fast", "min")] == pytest.approx(0.19)


def test_violated_hold_is_negative():
    slacks = flow.corner_slacks(corner_report(slow_hold_actual=11.0))
    assert slacks[("slow", "min")] == pytest.approx(-0.32)


def test_missing_corner_fails():
    text = corner_report()
    with pytest.raises(flow.ReportError, match="no section"):
        flow.corner_slacks(text[:text.index("corner fast min")])


def test_empty_section_fails():
    text = corner_report().replace("corner fast min", "corner fast min\nNo paths found.")
    with pytest.raises(flow.ReportError, match="not understood"):
        flow.corner_slacks(text)


def test_garbled_row_fails():
    with pytest.raises(flow.ReportError, match="not understood"):
        flow.corner_slacks(corner_report().replace("(MET)", "MET", 1))
    with pytest.raises(flow.ReportError, match="does not add up"):
        flow.corner_slacks(corner_report().replace("3.108 (MET)", "-3.108 (MET)"))


def test_slack_checked_against_the_flow_metrics():
    slacks = flow.corner_slacks(corner_report())
    flow.check_against_flow(slacks, {"finish__timing__setup__ws": 3.1081, "finish__timing__hold__ws": 0.19})
    with pytest.raises(flow.ReportError):
        flow.check_against_flow(slacks, {"finish__timing__setup__ws": 1.55, "finish__timing__hold__ws": 0.19})
    with pytest.raises(flow.ReportError):
        flow.check_against_flow(slacks, {"finish__timing__setup__ws": 3.108})


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 54.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """  violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
"""


def test_route_violations():
    assert flow.route_violations(ROUTE_LOG.format(count=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(count=2), DRC_ENTRY * 2) == 2


def test_route_violations_disagree_or_missing():
    with pytest.raises(flow.ReportError):
        flow.route_violations(ROUTE_LOG.format(count=0), DRC_ENTRY)
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(ROUTE_LOG.format(count=0).replace("Complete detail routing", "stopped"), "")


def test_design_area():
    assert flow.design_area("report_design_area\nDesign area 18852 um^2 47% utilization.\n") == 18852
    with pytest.raises(flow.ReportError):
        flow.design_area("Design area 18852 um2\n")


POWER = """Corner: fast
   0.00    0.00   clock fb (rise edge)
Total                  9.99e-03   9.19e-04   5.75e-07   1.09e-02 100.0%

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.24e-04   6.61e-05   5.12e-06   5.95e-04  34.9%
----------------------------------------------------------------
Total                  1.08e-03   6.19e-04   1.13e-05   1.71e-03 100.0%
                          63.1%      36.3%       0.7%
Corner: fast
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Total                  1.55e-03   9.19e-04   5.75e-07   2.47e-03 100.0%
"""


def test_power_of_each_corner():
    assert flow.power_w(POWER, "slow") == pytest.approx(1.71e-3)
    assert flow.power_w(POWER, "fast") == pytest.approx(2.47e-3)


def test_power_missing_or_garbled():
    with pytest.raises(flow.ReportError):
        flow.power_w(POWER, "typical")
    with pytest.raises(flow.ReportError):
        flow.power_w(POWER.replace("finish report_power", "finish report"), "fast")
    with pytest.raises(flow.ReportError):
        flow.power_w(POWER.replace("2.47e-03 100.0%", "4.94e-03 100.0%"), "fast")
    with pytest.raises(flow.ReportError):
        flow.power_w(POWER.split("Total                  1.08e-03")[0], "slow")


def test_netlist_ports_split_into_bits():
    ports = flow.netlist_ports("module dorac_ctrl (ref, code);\n input ref;\n output [5:0] code;\n endmodule\n")
    assert ports["ref"] == "input"
    assert [f"code{bit}" in ports for bit in range(6)] == [True] * 6 and "code6" not in ports
    with pytest.raises(flow.ReportError):
        flow.netlist_ports("module dorac_ctrl;\nendmodule\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.read_results(tmp_path)
    reports = tmp_path / "reports" / flow.STAGES
    logs = tmp_path / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corner_report())
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 3.108,
                                                     "finish__timing__hold__ws": 0.19}))
    with pytest.raises(OSError):
        flow.read_results(tmp_path)
