# ----------------------------------------------------------------------------
# test_flow.py  known-answer tests of the flow script's parsing
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
FlowError = run.FlowError

DRC_REPORT = """violation type: Short
\tsrcs: net:_077_ net:_194_
\tbbox = (41.1000, 17.1000) - (41.2400, 17.2850) on Layer met1
violation type: Metal Spacing
\tsrcs: net:shift\\[3\\]
\tbbox = (32.9600, 36.4450) - (33.0800, 36.6300) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_137_ net:step\\[8\\]
\tbbox = (56.9550, 74.5150) - (57.0450, 74.5750) on Layer met1
"""

STA_LOG = """idle_drivers 7
Found 7 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.
Startpoint: window$_DFF_PN0_
  48.86   slack (MET)
constraints_clean 1
worst slack max 48.8573
worst slack min 0.1067
"""


# ---------------------------------------------------------------------------
# Routing reports
# ---------------------------------------------------------------------------

def test_drc_count():
    assert run.drc_count(DRC_REPORT) == 3


def test_clean_drc_report():
    assert run.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        run.drc_count(DRC_REPORT + "Error: out of memory\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        run.read_text(tmp_path / "5_route_drc.rpt")


def test_route_metric():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 106,
                       "detailedroute__route__drc_errors": 2})
    assert run.route_metric(text) == 2


@pytest.mark.parametrize("text", ["{}", "not json", json.dumps({"detailedroute__route__drc_errors": "2"})])
def test_bad_route_metric_fails(text):
    with pytest.raises(FlowError):
        run.route_metric(text)


def test_antenna_count():
    text = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 7 pin violations.\n"
    assert run.antenna_count(text) == 4


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_antenna_count_needs_one_result(text):
    with pytest.raises(FlowError):
        run.antenna_count(text)


# ---------------------------------------------------------------------------
# Timing reports
# ---------------------------------------------------------------------------

def test_slacks():
    assert run.slacks(STA_LOG) == (48.8573, 0.1067)


def test_slacks_in_either_order():
    swapped = STA_LOG.replace("max 48.8573", "TMP").replace("min 0.1067", "max 0.1067")
    swapped = swapped.replace("TMP", "min 48.8573")
    assert run.slacks(swapped) == (0.1067, 48.8573)


def test_negative_slack():
    assert run.slacks(STA_LOG.replace("min 0.1067", "min -0.2500"))[1] == -0.25


@pytest.mark.parametrize("change", [
    ("worst slack min 0.1067\n", ""),
    ("0.1067", "INF"),
    ("0.1067", "0.1O67"),
    ("constraints_clean 1", "constraints_clean 0"),
    ("constraints_clean 1\n", ""),
])
def test_bad_timing_report_fails(change):
    with pytest.raises(FlowError):
        run.slacks(STA_LOG.replace(*change))


def test_annotation():
    run.annotation(STA_LOG)
    run.annotation(STA_LOG.replace("Found 7 unannotated", "Found 6 unannotated"))


@pytest.mark.parametrize("change", [
    ("Found 7 unannotated", "Found 8 unannotated"),
    ("Found 0 partially", "Found 1 partially"),
    ("idle_drivers 7\n", ""),
    ("Found 7 unannotated drivers.\n", ""),
])
def test_missing_parasitics_fail(change):
    with pytest.raises(FlowError):
        run.annotation(STA_LOG.replace(*change))


@pytest.mark.parametrize("values", [{"slow": 5.0, "fast": -1.0}, {"slow": -1.0, "fast": 5.0}])
def test_worst_corner(values):
    assert run.worst(values) == -1.0


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        run.worst({"slow": 1.0})


# ---------------------------------------------------------------------------
# Flow variables
# ---------------------------------------------------------------------------

def test_make_variables():
    text = "RESULTS_DIR: /tmp/results\nmake: Nothing to be done.\nLOG_DIR: /tmp/logs\n"
    assert run.make_variables(text, ["RESULTS_DIR", "LOG_DIR"]) == {
        "RESULTS_DIR": "/tmp/results", "LOG_DIR": "/tmp/logs"}


def test_empty_make_variable_fails():
    with pytest.raises(FlowError, match="SLOW_LIB_FILES"):
        run.make_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])
