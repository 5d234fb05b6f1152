import json

import pytest

from benches.flow import FlowError, derate_pct, route_violations, worst_slack_ns

DERATES = """create_clock -name wclk -period 4.0 [get_ports wclk]
set_timing_derate -early -cell_delay {early_cell}
set_timing_derate -late -cell_delay {late_cell}
set_timing_derate -early -net_delay 0.95   ;# nets
set_timing_derate -late -net_delay 1.05
"""


def report(*slacks):
    return json.dumps({"checks": [{"endpoint": f"e{index}", "slack": slack} for index, slack in enumerate(slacks)]})


def test_derate_is_the_smallest_of_early_and_late():
    assert derate_pct(DERATES.format(early_cell=0.95, late_cell=1.05)) == pytest.approx(5.0)
    assert derate_pct(DERATES.format(early_cell=0.97, late_cell=1.05)) == pytest.approx(3.0)
    assert derate_pct(DERATES.format(early_cell=0.95, late_cell=1.02)) == pytest.approx(2.0)


def test_a_missing_or_garbled_derate_fails():
    with pytest.raises(FlowError, match="-late -net_delay"):
        derate_pct(DERATES.format(early_cell=0.95, late_cell=1.05).replace("set_timing_derate -late -net_delay 1.05", ""))
    with pytest.raises(FlowError, match="unparsed"):
        derate_pct("set_timing_derate -early 0.95 [get_cells u1] 0.9\n")


def test_worst_slack_in_ns_either_order():
    assert worst_slack_ns(report(2.0e-10, -1.0e-10)) == pytest.approx(-0.1)
    assert worst_slack_ns(report(-1.0e-10, 2.0e-10)) == pytest.approx(-0.1)
    assert worst_slack_ns(report(3.5e-9)) == pytest.approx(3.5)


def test_an_empty_or_garbled_timing_report_fails():
    with pytest.raises(FlowError, match="no path"):
        worst_slack_ns(report())
    with pytest.raises(FlowError, match="unreadable"):
        worst_slack_ns('{"checks": [{"endpoint": "d[0]"}]}')
    with pytest.raises(FlowError, match="unreadable"):
        worst_slack_ns("Startpoint: d[0]")


def test_route_violations_are_counted():
    drc = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
           "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal3\n")
    assert route_violations(drc) == 2
    assert route_violations("") == 0
