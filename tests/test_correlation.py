import json

import pytest

from elkora import correlation
from elkora.correlation import CorrelationError

RULE = "=" * 74
DASHES = "-" * 74


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n{body}\n"


def path_lines(arrival, corner):
    return f"""Startpoint: a[1] (input port clocked by vclk)
Endpoint: eq (output port clocked by vclk)
Path Group: vclk
Path Type: max
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                  0.00    0.00    0.00   clock vclk (rise edge)
                          0.00    0.00   clock network delay (ideal)
                          6.00    6.00 v input external delay
     2    0.01    0.10    0.07    6.07 v a[1] (in)
     1    0.01    0.16    0.35 {arrival:7.2f} ^ output11/X (elkora__buf_2)
                  0.16    0.00 {arrival:7.2f} ^ eq (out)
                         {arrival:7.2f}   data arrival time

                  0.00   20.00   20.00   clock vclk (rise edge)
                          0.00   20.00   clock network delay (ideal)
                         -0.20   19.80   clock uncertainty
                         -6.00   13.80   output external delay
                                 13.80   data required time
-----------------------------------------------------------------------------
                                 13.80   data required time
                         {-arrival:7.2f}   data arrival time
-----------------------------------------------------------------------------
                         {13.8 - arrival:7.2f}   slack (MET)
"""


def flow_text(arrival, corner="ss_100C_3v00", delay=None):
    """A final report whose worst path launches at 6.0 ns and is required at 13.8 ns."""
    return (section("report_worst_slack", f"worst slack max {13.8 - arrival:.2f}")
            + section("report_checks -path_delay max", path_lines(arrival, corner))
            + section("critical path delay", f"{arrival:.4f}" if delay is None else delay)
            + section("critical path slack", f"{13.8 - arrival:.4f}")
            + section("slack div critical path delay", f"{(13.8 - arrival) / arrival * 100:4f}"))


@pytest.fixture
def reports(tmp_path):
    def write(arrival=7.6, slacks=None, flow=None, signoff=None):
        flow_report, signoff_report = tmp_path / "6_finish.rpt", tmp_path / "report.json"
        flow_report.write_text(flow_text(arrival) if flow is None else flow)
        figures = {"setup_slack_func_ss_100C_3v00_ns": 6.2} if slacks is None else slacks
        signoff_report.write_text(json.dumps({"figures": figures}) if signoff is None else signoff)
        return flow_report, signoff_report
    return write


def test_same_path_in_both_is_one(reports):
    found = correlation.correlate(*reports(7.6))
    assert found.flow == pytest.approx(1.6)
    assert found.signoff == pytest.approx(1.6)
    assert found.passed


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_limit_holds_either_way(reports, factor, passed):
    found = correlation.correlate(*reports(6.0 + 1.6 * factor))
    assert found.passed is passed


def test_main_fails_past_the_limit(reports, capsys):
    assert correlation.main([str(path) for path in reports(6.0 + 1.6 * 1.0501)]) == 1
    assert "outside 5 percent" in capsys.readouterr().out
    assert correlation.main([str(path) for path in reports(6.0 + 1.6 * 1.0499)]) == 0
    assert "within 5 percent" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(6.2, 6.3), (6.3, 6.2)])
def test_least_slack_over_the_modes_is_taken(reports, order):
    slacks = {"setup_slack_func_ss_100C_3v00_ns": order[0], "setup_slack_scan_ss_100C_3v00_ns": order[1],
              "setup_slack_func_tt_025C_3v30_ns": 1.0}
    assert correlation.correlate(*reports(7.6, slacks)).signoff == pytest.approx(1.6)


def test_path_from_a_register_leaves_at_its_clock_latency(reports):
    flow = flow_text(7.6).replace("a[1] (input port", "state_reg/CLK (rising edge-triggered flip-flop").replace(
        "0.00    0.00   clock network delay (ideal)", "0.50    0.50   clock network delay (propagated)", 1)
    found = correlation.correlate(*reports(flow=flow))
    assert found.flow == pytest.approx(7.1)
    assert found.signoff == pytest.approx(7.1)


def test_worst_path_at_another_corner_fails(reports):
    with pytest.raises(CorrelationError, match="at ff_n40C_3v60, not ss_100C_3v00"):
        correlation.correlate(*reports(flow=flow_text(7.6, corner="ff_n40C_3v60")))


def test_missing_reports_fail(reports, tmp_path):
    flow_report, signoff_report = reports()
    with pytest.raises(CorrelationError, match="no such flow report"):
        correlation.correlate(tmp_path / "absent.rpt", signoff_report)
    with pytest.raises(CorrelationError, match="no such signoff report"):
        correlation.correlate(flow_report, tmp_path / "absent.json")
    assert correlation.main([str(tmp_path / "absent.rpt"), str(signoff_report)]) == 1


@pytest.mark.parametrize("flow, message", [
    ("", "0 sections named 'STAGE report_checks -path_delay max'"),
    (flow_text(7.6).replace("Corner: ss_100C_3v00", "Corner:"), "names 0 corners"),
    (flow_text(7.6).replace("Startpoint: a[1]", "Start: a[1]"), "no startpoint"),
    (flow_text(7.6).replace("input external delay", "input delay"), "no launch"),
    (flow_text(7.6).replace("data arrival time", "arrival"), "no data arrival time"),
    (flow_text(7.6, delay="7.6 ns"), "critical path delay is not one number"),
    (flow_text(7.6, delay="seven"), "critical path delay is not a number"),
    (flow_text(7.6, delay="nan"), "critical path delay is nan"),
    (flow_text(7.6, delay="7.62"), "arrives at 7.62 ns but the worst setup path at 7.6 ns"),
    (flow_text(7.6) + section("critical path slack", "6.2"), "2 sections named 'STAGE critical path slack'"),
])
def test_garbled_flow_report_fails(reports, flow, message):
    with pytest.raises(CorrelationError, match=message):
        correlation.correlate(*reports(flow=flow))


@pytest.mark.parametrize("signoff, message", [
    ("{", "not valid JSON"),
    ("[]", "no figures"),
    (json.dumps({"verdict": "PASS"}), "no figures"),
    (json.dumps({"figures": {"setup_slack_func_tt_025C_3v30_ns": 6.2}}), "no setup slack at ss_100C_3v00"),
    (json.dumps({"figures": {"setup_slack_func_ss_100C_3v00_ns": "6.2"}}), "not a number"),
    (json.dumps({"figures": {"setup_slack_func_ss_100C_3v00_ns": True}}), "not a number"),
    (json.dumps({"figures": {"setup_slack_func_ss_100C_3v00_ns": None}}), "not a number"),
])
def test_garbled_signoff_report_fails(reports, signoff, message):
    with pytest.raises(CorrelationError, match=message):
        correlation.correlate(*reports(signoff=signoff))


def test_slack_past_the_budget_fails(reports):
    with pytest.raises(CorrelationError, match="leaves the path"):
        correlation.correlate(*reports(slacks={"setup_slack_func_ss_100C_3v00_ns": 7.9}))
