from pathlib import Path

import pytest

from crav import flow

# Reports written by make sta on the routed counter, and the first three
# entries of a detailed route stopped after its first pass
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reports(**changes):
    texts = {
        "slow": case("flow_slow.rpt"),
        "fast": case("flow_fast.rpt"),
        "typ": case("flow_typ.rpt"),
        "drc": "",
    }
    texts.update(changes)
    return texts


def slack_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


def figure(lines, name):
    values = [line.split(" = ")[1] for line in lines if line.startswith(name + " = ")]
    assert len(values) == 1
    return float(values[0])


# known reports

def test_slack_of_known_reports():
    assert flow.worst_slack(case("flow_slow.rpt"), "max") == 0.0994
    assert flow.worst_slack(case("flow_slow.rpt"), "min") == 0.1719
    assert flow.worst_slack(case("flow_fast.rpt"), "max") == 1.1170
    assert flow.worst_slack(case("flow_fast.rpt"), "min") == 0.0658


def test_figures_of_known_reports():
    lines = flow.figures(reports())
    assert [line.split(" = ")[0] for line in lines] == [
        "setup_slack_ns", "hold_slack_ns", "violations", "logic_power_mw"]
    assert figure(lines, "setup_slack_ns") == pytest.approx(0.0994)
    assert figure(lines, "hold_slack_ns") == pytest.approx(0.0658)
    assert figure(lines, "violations") == 0
    assert figure(lines, "logic_power_mw") == pytest.approx(1.6919)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack("worst slack max -0.3400\n", "max") == -0.34


# worst of the two corners

@pytest.mark.parametrize("slow, fast", [((0.30, -0.02), (-0.10, 0.05)), ((-0.10, 0.05), (0.30, -0.02))])
def test_worst_over_corners_in_both_orders(slow, fast):
    lines = flow.figures(reports(slow=slack_report(*slow), fast=slack_report(*fast)))
    assert figure(lines, "setup_slack_ns") == pytest.approx(-0.10)
    assert figure(lines, "hold_slack_ns") == pytest.approx(-0.02)


@pytest.mark.parametrize("values", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_of_two(values):
    assert flow.worst(values) == 0.2


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# violations

def test_drc_entries_are_counted():
    assert flow.route_violations(case("flow_drc_three.rpt")) == 3
    assert flow.route_violations("") == 0


def test_violations_add_drc_and_antennas():
    typ = case("flow_typ.rpt").replace("antenna violations 0", "antenna violations 2")
    lines = flow.figures(reports(drc=case("flow_drc_three.rpt"), typ=typ))
    assert figure(lines, "violations") == 5


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("violations: Metal Spacing\n\tsrcs: net:net21\n")


# power

def test_power_is_in_milliwatts():
    assert flow.total_power_mw(case("flow_typ.rpt")) == pytest.approx(1.6919)


def test_power_total_that_does_not_add_up_fails():
    garbled = case("flow_typ.rpt").replace("1.6919e-03 100.0%", "3.3838e-03 100.0%")
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(garbled)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(case("flow_typ.rpt").replace("Total  ", "Sum    "))


# missing and garbled reports

@pytest.mark.parametrize("text", [
    "",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 0.1.2\nworst slack min 0.1\n",
    "worst slack max 0.10\nworst slack max 0.20\nworst slack min 0.1\n",
    "worst slack min 0.1\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.figures(reports(slow=text))


@pytest.mark.parametrize("name", ["slow", "fast", "typ", "drc"])
def test_missing_report_fails(name):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(reports(**{name: None}))


def test_antenna_line_missing_fails():
    typ = case("flow_typ.rpt").replace("antenna violations 0\n", "")
    with pytest.raises(flow.FlowError):
        flow.figures(reports(typ=typ))


def test_constraint_warning_fails():
    fast = "Warning: There are 2 unconstrained endpoints.\n" + case("flow_fast.rpt")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.figures(reports(fast=fast))


def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_failing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo routing failed; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "routing failed" in captured.err
