from pathlib import Path

import pytest

from leeward import flow
from leeward.flow import FlowError

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.txt").read_text()

FINAL_COUNT = "[INFO DRT-0199]   Number of violations = 0."
NETS_CLEAN = "[INFO ANT-0002] Found 0 net violations."


def timing(setup, hold):
    return TIMING.replace("worst slack max 3.1366", "worst slack max %s" % setup) \
                 .replace("worst slack min 0.8076", "worst slack min %s" % hold)


def drc_report(entries):
    return "".join("violation type: Short\n  srcs: net:count_%d net:clknet_1_0__leaf_clock\n"
                   "  bbox = ( 10.1, 5.2 ) - ( 10.3, 5.4 ) on Layer met1\n" % index
                   for index in range(entries))


def route_log(*counts):
    iterations = "".join("[INFO DRT-0195] Start %dth optimization iteration.\n"
                         "[INFO DRT-0199]   Number of violations = %s.\n" % (index, value)
                         for index, value in enumerate(counts))
    return ROUTE_LOG.replace(FINAL_COUNT + "\n", iterations)


# known answers

def test_slacks_from_a_flow_report():
    assert flow.worst_slacks(TIMING) == (3.1366, 0.8076)


def test_slacks_of_either_sign():
    assert flow.worst_slacks(timing("-0.2500", "0.0500")) == (-0.25, 0.05)
    assert flow.worst_slacks(timing("1.5000", "-0.1200")) == (1.5, -0.12)


def test_worst_is_picked_in_both_orders():
    first, second = ("always_on", timing("2.0000", "0.3000")), ("core", timing("0.9000", "0.7000"))
    assert flow.worst_slack([first, second]) == 0.3
    assert flow.worst_slack([second, first]) == 0.3
    first, second = ("always_on", timing("4.0000", "0.6000")), ("core", timing("-0.4000", "0.2000"))
    assert flow.worst_slack([first, second]) == -0.4
    assert flow.worst_slack([second, first]) == -0.4


def test_clean_route():
    assert flow.routing_violations("", ROUTE_LOG) == 0
    assert flow.antenna_violations(ROUTE_LOG) == 0


def test_violations_left_after_the_last_iteration():
    assert flow.routing_violations(drc_report(3), route_log(12, 3)) == 3
    assert flow.routing_violations(drc_report(2), route_log(5, 7, 2)) == 2


def test_antenna_count_from_the_last_check():
    text = ROUTE_LOG.replace(NETS_CLEAN, "[INFO ANT-0002] Found 4 net violations.", 1)
    assert flow.antenna_violations(text) == 0
    head, _, tail = ROUTE_LOG.rpartition(NETS_CLEAN)
    assert flow.antenna_violations(head + "[INFO ANT-0002] Found 2 net violations." + tail) == 2


# missing or garbled reports

@pytest.mark.parametrize("text, message", [
    ("", "no worst max or min slack"),
    (TIMING.replace("worst slack min 0.8076\n", ""), "no worst min slack"),
    (timing("INF", "0.1000"), "not a finite slack"),
    (timing("3.13.66", "0.1000"), "not a number"),
    (timing("0.5000", "nan"), "not a finite slack"),
    (TIMING + "worst slack max 1.0000\n", "worst max slack twice"),
])
def test_bad_timing_reports_fail(text, message):
    with pytest.raises(FlowError, match=message):
        flow.worst_slacks(text)


def test_no_report_to_judge_fails():
    with pytest.raises(FlowError, match="no timing report"):
        flow.worst_slack([])


@pytest.mark.parametrize("report, log, message", [
    ("", ROUTE_LOG.replace(FINAL_COUNT, ""), "no violation count"),
    ("", "", "no violation count"),
    ("", route_log("many"), "not a count"),
    (drc_report(1), ROUTE_LOG, "counted 0 violations, its DRC report lists 1"),
    (drc_report(2), route_log(3), "counted 3 violations, its DRC report lists 2"),
])
def test_bad_route_reports_fail(report, log, message):
    with pytest.raises(FlowError, match=message):
        flow.routing_violations(report, log)


@pytest.mark.parametrize("log, message", [
    (ROUTE_LOG.replace(NETS_CLEAN, ""), "no antenna check"),
    (ROUTE_LOG.replace(NETS_CLEAN, "[INFO ANT-0002] Found -1 net violations."), "not a count"),
])
def test_bad_antenna_reports_fail(log, message):
    with pytest.raises(FlowError, match=message):
        flow.antenna_violations(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="was not written"):
        flow.read(tmp_path / "6_finish.rpt")


def test_flow_without_its_tools_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["flow", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "wake_seq_core.v").exists()


# isolation of the core's outputs

ALWAYS_ON = """module wake_seq_always_on (core_ready, core_settle, pre, ready);
 input core_ready;
 input core_settle;
 output pre;
 output ready;

 sky130_fd_sc_hd__nand2_1 pre_isolation (.A(bias_en),
    .B(core_settle),
    .Y(pre));
 sky130_fd_sc_hd__and2_1 ready_isolation (.A(bias_en),
    .B(core_ready),
    .X(net1));
 sky130_fd_sc_hd__buf_4 output3 (.A(net1),
    .X(ready));
endmodule
"""


def test_isolation_of_the_routed_block():
    loads = flow.isolation_loads(ALWAYS_ON)
    assert loads["core_settle"] == [("sky130_fd_sc_hd__nand2_1", "pre_isolation", "B")]
    assert loads["core_ready"] == [("sky130_fd_sc_hd__and2_1", "ready_isolation", "B")]


@pytest.mark.parametrize("old, new", [
    # a buffer inserted on a floating core output
    ("    .B(core_ready),\n", "    .B(net9),\n"),
    # the output reaching an inverter as well
    ("endmodule", " sky130_fd_sc_hd__inv_1 extra (.A(core_settle),\n    .Y(net5));\nendmodule"),
    # the two gates swapped
    ("    .B(core_settle),\n    .Y(pre)", "    .B(core_ready),\n    .Y(pre)"),
])
def test_isolation_faults_fail(old, new):
    assert old in ALWAYS_ON
    with pytest.raises(FlowError):
        flow.isolation_loads(ALWAYS_ON.replace(old, new))
