import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def corners_report(slow_setup, fast_setup, slow_hold, fast_hold):
    """The case report with its four slacks replaced."""
    text = case("flow_corners.rpt")
    for old, new in (("17.7318", slow_setup), ("19.0674", fast_setup),
                     ("0.8919", slow_hold), ("0.1156", fast_hold)):
        assert text.count(f"{old}   slack (MET)") == 1
        state = "VIOLATED" if float(new) < 0 else "MET"
        text = text.replace(f"{old}   slack (MET)", f"{new}   slack ({state})")
    return text


# routing

def test_route_takes_the_last_iteration_and_adds_antennas():
    assert flow.route_violations(case("flow_route.log")) == (3, 3)


def test_route_unfinished_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_route_without_antenna_check_fails():
    text = "\n".join(ln for ln in case("flow_route.log").splitlines() if "ANT-0001" not in ln)
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_route_garbled_count_fails():
    text = case("flow_route.log").replace("Number of violations =", "Number of violations is")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# slack at each corner

def test_slacks_known_answer():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert slacks == {("setup", "slow"): 17.7318, ("setup", "fast"): 19.0674,
                      ("hold", "slow"): 0.8919, ("hold", "fast"): 0.1156}
    assert flow.worst(slacks, "setup") == 17.7318
    assert flow.worst(slacks, "hold") == 0.1156


@pytest.mark.parametrize("slow,fast,want", [("2.5000", "9.0000", 2.5), ("9.0000", "2.5000", 2.5),
                                            ("-0.4000", "0.3000", -0.4)])
def test_worst_setup_either_corner(slow, fast, want):
    slacks = flow.corner_slacks(corners_report(slow, fast, "1.0000", "1.0000"))
    assert flow.worst(slacks, "setup") == want


@pytest.mark.parametrize("slow,fast,want", [("0.0500", "0.2000", 0.05), ("0.2000", "0.0500", 0.05),
                                            ("0.3000", "-0.0200", -0.02)])
def test_worst_hold_either_corner(slow, fast, want):
    slacks = flow.corner_slacks(corners_report("9.0000", "9.0000", slow, fast))
    assert flow.worst(slacks, "hold") == want


def test_missing_corner_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text[:text.index("== setup fast")])


def test_no_path_fails():
    text = case("flow_corners.rpt")
    start = text.index("== hold fast")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text[:start] + "== hold fast\nNo paths found.\n")


def test_mislabelled_corner_fails():
    text = case("flow_corners.rpt").replace("== setup fast", "== setup slow", 1)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_garbled_slack_fails():
    text = case("flow_corners.rpt").replace("0.1156   slack (MET)", "0.11x6   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# derate

def test_derate_known_answer():
    assert flow.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early,late,want", [("0.9700", "1.0500", 3.0), ("0.9500", "1.0200", 2.0),
                                             ("0.9000", "1.1000", 10.0)])
def test_derate_smaller_of_early_and_late(early, late, want):
    text = case("flow_applied.sdc").replace("-early 0.9500", f"-early {early}")
    text = text.replace("-late 1.0500", f"-late {late}")
    assert flow.derate_pct(text) == pytest.approx(want)


def test_derate_scoped_override_counts():
    text = case("flow_applied.sdc") + "set_timing_derate -cell_delay -late 1.0100\n"
    assert flow.derate_pct(text) == pytest.approx(1.0)


def test_derate_missing_late_fails():
    text = case("flow_applied.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_derate_garbled_fails():
    text = case("flow_applied.sdc").replace("-early 0.9500", "-early 0.95ns")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# power and size

def test_power_known_answer():
    power = flow.corner_power_uw(case("flow_finish.rpt"))
    assert power == {"slow": pytest.approx(4.19), "fast": pytest.approx(4.60)}


def test_power_missing_corner_fails():
    text = case("flow_finish.rpt")
    with pytest.raises(flow.FlowError):
        flow.corner_power_uw(text[:text.index("Corner: fast")])


def test_power_garbled_total_fails():
    text = case("flow_finish.rpt").replace("4.60e-06 100.0%", "n/a 100.0%")
    with pytest.raises(flow.FlowError):
        flow.corner_power_uw(text)


def test_size_known_answer():
    assert flow.design_size(case("flow_report.log")) == (240, 1936.0)


def test_size_missing_area_fails():
    text = case("flow_report.log").replace("Design area", "Design")
    with pytest.raises(flow.FlowError):
        flow.design_size(text)


# a whole run folder

def run_folder(tmp_path):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_applied.sdc", reports / "6_applied.sdc")
    return tmp_path


def test_figures_of_a_run(tmp_path):
    out = flow.figures(run_folder(tmp_path))
    assert out["violations"] == 6
    assert out["setup_slack_ns"] == 17.7318
    assert out["hold_slack_ns"] == 0.1156
    assert out["derate_pct"] == pytest.approx(5.0)
    assert out["logic_power_uw"] == pytest.approx(4.60)


@pytest.mark.parametrize("name", ["logs/{}/5_2_route.log", "reports/{}/6_corners.rpt",
                                  "reports/{}/6_applied.sdc", "reports/{}/6_finish.rpt"])
def test_figures_missing_report_fails(tmp_path, name):
    run = run_folder(tmp_path)
    (run / name.format(flow.STAGE)).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(run)
