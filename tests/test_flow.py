"""Tests of the flow script's report parsing"""

import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow", "run.py")
SPEC = importlib.util.spec_from_file_location("flow_run", PATH)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

UNITS = """ time 1ns
 capacitance 1pF
 resistance 1kohm
"""

TIMING = UNITS + """worst slack max 13.1434
worst slack min -0.0421
Startpoint: rst_n (input port clocked by clk)
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 39.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

ROUTE_REPORT = """violation type: Short
	srcs: net:_012_ net:_013_
	bbox = ( 10.2, 20.4 ) - ( 10.6, 20.5 ) on Layer met1
violation type: Metal Spacing
	srcs: net:_020_ obs:
	bbox = ( 3.1, 4.2 ) - ( 3.3, 4.4 ) on Layer met2
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>sibvref_tac</top-cell>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>sibvref_tac</cell>
   <values><value>edge-pair: (1,2;3,4)/(1,5;3,6)</value><value>text: 'extra'</value></values>
  </item>"""


# worst slack
def test_setup_and_hold_slack_are_read():
    print("flow tests: worst slack lines")
    assert flow.worst_slack(TIMING, "max") == pytest.approx(13.1434)
    assert flow.worst_slack(TIMING, "min") == pytest.approx(-0.0421)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 13.1",
    UNITS,
    UNITS + "worst slack max INF\n",
    UNITS + "worst slack max nan\n",
    UNITS + "worst slack max 1.2.3\n",
    UNITS + "worst slack max 2.0\nworst slack max 3.0\n",
    UNITS.replace("1ns", "1ps") + "worst slack max 2.0\n",
])
def test_bad_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


# worst over corners
@pytest.mark.parametrize("values", [
    {"slow": 0.93, "fast": 0.26},
    {"slow": 0.26, "fast": 0.93},
])
def test_worst_corner_is_picked_in_either_order(values):
    print("flow tests: worst corner")
    assert flow.worst(values) == 0.26


def test_worst_takes_a_negative_slack():
    assert flow.worst({"slow": -0.1, "fast": 0.2}) == -0.1
    assert flow.worst({"slow": 0.2, "fast": -0.1}) == -0.1


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# router DRC
def test_router_violations_are_counted():
    print("flow tests: router DRC")
    assert flow.router_violations(ROUTE_REPORT, ROUTE_LOG) == 2


def test_clean_router_report_with_its_log_is_zero():
    assert flow.router_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    ("", ""),
    ("", "[INFO DRT-0199]   Number of violations = 5.\n"),
    (ROUTE_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("Segmentation fault\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_bad_router_report_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.router_violations(report, log)


# antenna
def test_last_antenna_check_is_read():
    print("flow tests: antenna")
    assert flow.antenna_violations(ROUTE_LOG) == 1


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# KLayout DRC
def test_gds_items_are_counted_once_each():
    print("flow tests: KLayout DRC")
    assert flow.gds_violations(LYRDB.format(items="\n".join([ITEM] * 3))) == 3


def test_clean_gds_report_is_zero():
    assert flow.gds_violations(LYRDB.format(items="")) == 0


@pytest.mark.parametrize("text", [
    "",
    "DRC not supported on this platform\n",
    LYRDB.format(items=ITEM)[:200],
    LYRDB.format(items="").replace("<items>", "").replace("</items>", ""),
    "<other><categories/><items/></other>",
])
def test_bad_gds_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.gds_violations(text)


# files
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "6_drc.lyrdb"))
