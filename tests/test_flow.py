import json

import pytest

from measure import flow
from measure.flow import FlowError

# The head and tail of a real sign-off timing report (flow/clockgen/sta.tcl),
# with the paths cut out.
SLOW = """corner slow
liberty /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
Found 1 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.
Warning: There are 9 output ports missing set_output_delay.
  chop
Startpoint: johnson[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk4)
Endpoint: dump (output port)
                                     3.213   slack (MET)
tns max 0.0000
worst slack max 3.2128
worst slack min 0.3488
"""

FAST = SLOW.replace("corner slow", "corner fast").replace(
    "worst slack max 3.2128", "worst slack max 4.2557").replace(
    "worst slack min 0.3488", "worst slack min 0.0886")

ROUTE = {"detailedroute__route__drc_errors__iter:0": 22,
         "detailedroute__route__drc_errors__iter:1": 4,
         "detailedroute__route__drc_errors": 0,
         "detailedroute__antenna_diodes_count": 0}


def make_work(tmp_path, slow=SLOW, fast=FAST, route=ROUTE):
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    if route is not None:
        (tmp_path / flow.ROUTE_METRICS).write_text(json.dumps(route))
    if slow is not None:
        (tmp_path / "timing_slow.rpt").write_text(slow)
    if fast is not None:
        (tmp_path / "timing_fast.rpt").write_text(fast)
    return tmp_path


def test_timing_report_known_answer():
    assert flow.timing_slacks(SLOW) == ("slow", 3.2128, 0.3488)
    assert flow.timing_slacks(FAST) == ("fast", 4.2557, 0.0886)


def test_negative_slack_is_read():
    text = SLOW.replace("worst slack min 0.3488", "worst slack min -0.0125")
    assert flow.timing_slacks(text)[2] == -0.0125


def test_route_violations_known_answer():
    assert flow.route_violations(json.dumps(ROUTE)) == 0
    assert flow.route_violations(json.dumps(dict(ROUTE, detailedroute__route__drc_errors=7))) == 7


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    values = {"slow": (3.2128, 0.3488), "fast": (4.2557, 0.0886)}
    assert flow.worst({corner: values[corner] for corner in order}) == (3.2128, 0.0886)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_at_either_corner(order):
    values = {"slow": (5.0, 0.2), "fast": (1.5, 0.3)}
    assert flow.worst({corner: values[corner] for corner in order}) == (1.5, 0.2)


def test_worst_needs_both_corners():
    with pytest.raises(FlowError, match="fast"):
        flow.worst({"slow": (1.0, 1.0)})


def test_figures_and_main(tmp_path, capsys):
    work = make_work(tmp_path)
    assert flow.figures(work) == {"route_violations": 0, "setup_slack_ns": 3.2128,
                                  "hold_slack_ns": 0.0886}
    assert flow.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 3.2128", "hold_slack_ns = 0.0886"]


@pytest.mark.parametrize("missing", ["slow", "fast", "route"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = make_work(tmp_path, **{missing: None})
    with pytest.raises(FlowError, match="cannot read"):
        flow.figures(work)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("worst slack min 0.3488\n", ""),          # cut short
    SLOW.replace("worst slack max 3.2128", "worst slack max INF"),
    SLOW.replace("worst slack min 0.3488", "worst slack min 0.3488\nworst slack min 0.1"),
    SLOW.replace("corner slow\n", ""),
    SLOW + "Warning: There is 1 unconstrained endpoint.\n",
    SLOW + "Error: sta.tcl, 8 STA-0001\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(FlowError):
        flow.timing_slacks(text)


def test_report_of_the_wrong_corner_fails(tmp_path):
    work = make_work(tmp_path, fast=SLOW)
    with pytest.raises(FlowError, match="timing_fast.rpt is for corner slow"):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "{not json",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 3}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)
