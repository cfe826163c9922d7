import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
from crossings import BEGIN, END, RecordError, parse_rows, splice  # noqa: E402

SIM_OUT = """droop ff_hot_lv temp=85: vo1=0.099794..0.59946, droop_mv=0.0058
row droop, met on the schematic: 0.0058 mV (at most 2) at ff_hot_lv temp=85
row sampler_stress, not met on the schematic: 2.032 V (at most 1.98) at ff_rc_high
Not a sign-off. Schematic of baize_bias, baize_core; runs in /tmp/x/spec
"""


def test_parse_rows_reads_status_value_limit_corner():
    rows = parse_rows(SIM_OUT)
    assert rows["droop"] == ("met on the schematic", "0.0058 mV", "at most 2", "ff_hot_lv")
    assert rows["sampler_stress"][1:] == ("2.032 V", "at most 1.98", "ff_rc_high")
    assert set(rows) == {"droop", "sampler_stress"}


def test_parse_rows_ignores_other_lines():
    assert parse_rows("row\nrows droop, met: 1 (x) at tt\nNot a sign-off.\n") == {}


def test_met_and_missed_are_told_apart():
    assert crossings.met("met on the schematic")
    assert not crossings.met("not met on the schematic")
    assert not crossings.met("missed")


def result(rows=None, figures=None, error=None):
    return {"seconds": 1.0, "rows": rows or {}, "figures": figures or {}, "error": error}


def test_misses_lists_a_missed_row_and_a_failed_run_only():
    results = {
        ("droop", "a"): result(rows={"droop": ("met on the schematic", "0.01 mV", "at most 2", "a")}),
        ("stress", "a"): result(rows={"sampler_stress": ("not met", "2.03 V", "at most 1.98", "a")}),
        ("ota_ac", "a"): result(error="signoff sim exit 1"),
    }
    got = crossings.misses(results)
    assert len(got) == 2
    assert any("sampler_stress 2.03 V" in line for line in got)
    assert any("ota_ac at a: signoff sim exit 1" in line for line in got)


def test_table_marks_a_miss_and_a_failed_run(monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", {"droop": ["droop_mv"]})
    results = {
        ("droop", "a"): result(rows={"droop": ("met on the schematic", "0.01 mV", "at most 2", "a")},
                               figures={"droop_mv": 0.0123456}),
        ("droop", "b"): result(rows={"droop": ("not met", "3 mV", "at most 2", "b")},
                               figures={"droop_mv": 3.0}),
        ("droop", "c"): result(error="1 run logs"),
    }
    text = crossings.table(results, ["droop"], ["a", "b", "c"])
    assert "| droop | droop (at most 2) | 0.01 mV | **3 mV, not met** | not run: 1 run logs |" in text
    assert "| droop | droop_mv | 0.01235 | 3 | not run |" in text


def test_splice_replaces_only_between_markers():
    doc = f"head\n{BEGIN}\nold table\n{END}\ntail\n"
    assert splice(doc, "new") == f"head\n{BEGIN}\nnew\n{END}\ntail\n"


@pytest.mark.parametrize("doc", ["no markers\n", f"{BEGIN}\n{BEGIN}\n{END}\n", f"{END}\n{BEGIN}\n"])
def test_splice_needs_one_ordered_pair(doc):
    with pytest.raises(RecordError):
        splice(doc, "x")


def test_exit_one_with_a_missed_row_is_a_miss_not_a_failed_run():
    missed = {"sampler_stress": ("missed on the schematic", "2.2 V", "at most 1.98", "a")}
    crossings.check_exit(1, missed)
    crossings.check_exit(0, {})


@pytest.mark.parametrize("rows", [{}, {"droop": ("met on the schematic", "0 mV", "at most 2", "a")}])
def test_exit_without_a_missed_row_is_a_failed_run(rows):
    with pytest.raises(RecordError):
        crossings.check_exit(1, rows)


def test_supplies_reads_the_corners_own_supply():
    text = ('include = "x.toml"\n[[corner]]\nname = "a"\nvdd = 1.98\ntemp = 0\n'
            '[[corner]]\nname = "b"\nvdd = 1.62\ntemp = 85\n')
    assert crossings.supplies(text) == {"a": 1.98, "b": 1.62}
    assert crossings.supplies('include = "x.toml"\n') == {}


def test_crossings_config_defines_every_crossing():
    text = (Path(crossings.ROOT) / crossings.CONFIG).read_text()
    assert set(crossings.supplies(text)) == set(crossings.CROSSINGS)


def test_figures_of_reads_the_post_script_log_too(tmp_path):
    run = tmp_path / "run.log"
    run.write_text("pm_deg = 77.2\n")
    (tmp_path / "post.log").write_text("vmax_v = 2.026\n")
    assert crossings.figures_of(run, ["pm_deg", "vmax_v"]) == {"pm_deg": 77.2, "vmax_v": 2.026}


def test_figures_of_fails_on_a_figure_in_neither_log(tmp_path):
    run = tmp_path / "run.log"
    run.write_text("pm_deg = 77.2\n")
    with pytest.raises(RecordError):
        crossings.figures_of(run, ["pm_deg", "vmax_v"])
