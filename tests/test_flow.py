import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_worst_slack_of_routed_controller():
    slacks = flow.corner_slacks(case("slack_met.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(14.5664)
    assert slacks[("fast", "hold")] == pytest.approx(0.1096)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(14.5664)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1096)


def test_worst_slack_in_both_orders():
    lines = case("slack_negative.rpt").splitlines()
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        slacks = flow.corner_slacks(text)
        assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.8125)
        assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.0450)
    for corners in (("slow", "fast"), ("fast", "slow")):
        slacks = {("slow", "hold"): 0.6112, ("fast", "hold"): 0.1096}
        assert flow.worst_slack(slacks, "hold", corners) == pytest.approx(0.1096)
        slacks = {("slow", "hold"): 0.1096, ("fast", "hold"): 0.6112}
        assert flow.worst_slack(slacks, "hold", corners) == pytest.approx(0.1096)


def test_negative_slack_stays_negative():
    slacks = flow.corner_slacks(case("slack_negative.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-0.8125)
    assert slacks[("fast", "hold")] == pytest.approx(-0.0450)
    assert slacks[("slow", "hold")] == pytest.approx(0.2000)


def test_missing_corner_fails():
    slacks = flow.corner_slacks(case("slack_one_corner.rpt"))
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.worst_slack(slacks, "setup")


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(flow.corner_slacks(""), "hold")


@pytest.mark.parametrize("value", ["0.1O96", "nan", "inf", "100000000000000001988462483865600.0000"])
def test_garbled_or_untimed_slack_fails(value):
    text = case("slack_met.rpt").replace("fast hold slack 0.1096", f"fast hold slack {value}")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_slack_reported_twice_fails():
    text = case("slack_met.rpt") + "corner slow setup slack 20.0000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text)


# DERATE

def test_derate_read_from_final_constraints():
    assert flow.derates(case("derated.sdc")) == {"early": pytest.approx(0.95), "late": pytest.approx(1.05)}
    flow.check_derate(case("derated.sdc"))


@pytest.mark.parametrize("name", ["underated.sdc", "swapped.sdc"])
def test_missing_or_swapped_derate_fails(name):
    with pytest.raises(flow.FlowError):
        flow.check_derate(case(name))


# ROUTING

def test_clean_route_takes_last_count():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_violations_left_by_routing():
    assert flow.route_violations(case("route_left.log")) == 5


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(case("route_unfinished.log"))


def test_garbled_route_count_fails():
    text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# AGREEMENT WITH THE FLOW'S OWN METRICS

def own_worst(name="slack_met.rpt"):
    slacks = flow.corner_slacks(case(name))
    return {f"{check}_slack_ns": flow.worst_slack(slacks, check) for check in flow.CHECKS}


def test_stock_metrics_agree():
    flow.check_stock_metrics(own_worst(), case("metrics.json"))


def test_single_corner_disagrees_with_stock_metrics():
    values = own_worst()
    values["hold_slack_ns"] = 0.6112
    with pytest.raises(flow.FlowError, match="hold"):
        flow.check_stock_metrics(values, case("metrics.json"))


def test_swapped_stock_metrics_disagree():
    metrics = json.loads(case("metrics.json"))
    metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"] = (
        metrics["finish__timing__hold__ws"], metrics["finish__timing__setup__ws"])
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.check_stock_metrics(own_worst(), json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{\"finish__timing__setup__ws\": 14.5664", "{}",
                                  "{\"finish__timing__setup__ws\": 14.5664, \"finish__timing__hold__ws\": null}"])
def test_missing_or_garbled_stock_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.check_stock_metrics(own_worst(), text)


# WHOLE RUN FOLDER

def run_folder(root, route="route_clean.log", sdc="derated.sdc"):
    parts = ("ihp-sg13g2", "kisrail_ctrl", "base")
    folders = {kind: root.joinpath(kind, *parts) for kind in ("reports", "results", "logs")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["reports"] / "6_corner_slack.rpt").write_text(case("slack_met.rpt"))
    (folders["results"] / "6_1_fill.sdc").write_text(case(sdc))
    (folders["logs"] / "5_2_route.log").write_text(case(route))
    (folders["logs"] / "6_report.json").write_text(case("metrics.json"))
    return folders


def test_figures_from_run_folder(tmp_path):
    run_folder(tmp_path)
    values = flow.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(14.5664)
    assert values["hold_slack_ns"] == pytest.approx(0.1096)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.6112)
    assert values["route_violations"] == 0


def test_missing_report_fails(tmp_path):
    folders = run_folder(tmp_path)
    (folders["reports"] / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(tmp_path)


def test_underated_run_fails(tmp_path):
    run_folder(tmp_path, sdc="underated.sdc")
    with pytest.raises(flow.FlowError, match="derate"):
        flow.figures(tmp_path)


# SETTINGS

def test_thread_count():
    assert flow.thread_count({}) == 2
    assert flow.thread_count({"KISRAIL_FLOW_THREADS": "4"}) == 4
    for value in ("0", "two", "-1", ""):
        with pytest.raises(flow.FlowError):
            flow.thread_count({"KISRAIL_FLOW_THREADS": value})
