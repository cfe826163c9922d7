import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import offsets  # noqa: E402
import offsets_report  # noqa: E402
from crossings import RecordError  # noqa: E402

LOG = """ngspice chatter
code = 14
rref_k = 141.0170
rtrip_mid_k = 131.9831
rtrip_cal_k = 140.7967
err_mid_pct = -6.4062
err_cal_pct = -0.1562
removed_pct = 6.2500
"""


def test_summary_known_answers_and_signs():
    got = dict(offsets.summary(14, 141e3, 126.9e3, 143.82e3))
    assert got["err_mid_pct"] == pytest.approx(-10.0)
    assert got["err_cal_pct"] == pytest.approx(2.0)
    assert got["removed_pct"] == pytest.approx(8.0)
    assert got["rtrip_mid_k"] == pytest.approx(126.9)
    # a trip above the reference is a positive error
    assert dict(offsets.summary(14, 141e3, 155.1e3, 141e3))["err_mid_pct"] == pytest.approx(10.0)


def test_summary_removed_is_negative_when_calibration_makes_it_worse():
    got = dict(offsets.summary(14, 141e3, 142.41e3, 138.18e3))
    assert got["removed_pct"] == pytest.approx(1.0 - 2.0)


class FakeChannel:
    def __init__(self, trips, used=None):
        self.trips = trips
        self.used = used

    def wake(self, rsol, cox, skip=0, code=0, stop_us=58, vdd=None, temp=None,
             tpoint_period="0.9n"):
        return {"bead": float(rsol > self.trips[code]), "code": float(self.used or code)}


def test_stored_trip_finds_each_code_own_trip():
    ch = FakeChannel({16: 120e3, 14: 142e3})
    assert offsets.stored_trip(ch, 16, 141e3) == pytest.approx(120e3, rel=0.005)
    assert offsets.stored_trip(ch, 14, 141e3) == pytest.approx(142e3, rel=0.005)


def test_stored_trip_outside_the_window_fails():
    with pytest.raises(offsets.ChannelRunError):
        offsets.stored_trip(FakeChannel({16: 60e3}), 16, 141e3)


def test_stored_trip_fails_when_the_channel_ignores_the_code():
    with pytest.raises(offsets.ChannelRunError):
        offsets.stored_trip(FakeChannel({16: 120e3}, used=12), 16, 141e3)


def write_runs(tmp_path, logs):
    for seed, text in logs.items():
        folder = tmp_path / "spec" / "offsets" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_read_samples_known_answer(tmp_path):
    runs = write_runs(tmp_path, {2: LOG, 10: LOG.replace("code = 14", "code = 15")})
    got = offsets_report.read_samples(runs)
    assert sorted(got) == [2, 10]
    assert got[2]["err_mid_pct"] == pytest.approx(-6.4062)
    assert got[10]["code"] == 15


@pytest.mark.parametrize("text", [None, LOG.replace("err_cal_pct = -0.1562", ""),
                                  LOG.replace("-0.1562", "nan"), LOG.replace("-6.4062", "x")])
def test_read_samples_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(RecordError):
        offsets_report.read_samples(write_runs(tmp_path, {1: LOG, 2: text}))


def test_read_samples_no_runs_fails(tmp_path):
    with pytest.raises(RecordError):
        offsets_report.read_samples(tmp_path)


def test_stats_known_answer():
    mean, sigma, least, greatest = offsets_report.stats([1.0, 3.0, 5.0])
    assert (mean, sigma, least, greatest) == (3.0, 2.0, 1.0, 5.0)
    with pytest.raises(RecordError):
        offsets_report.stats([1.0])


def test_worst_keeps_sign_in_both_orders():
    assert offsets_report.worst([-6.0, 2.0, 5.0]) == -6.0
    assert offsets_report.worst([5.0, 2.0, -6.0]) == -6.0
    assert offsets_report.worst([-2.0, 7.0]) == 7.0
    assert offsets_report.worst([7.0, -2.0]) == 7.0


def test_section_rows_and_summary():
    samples = {1: offsets_report.parse_figures(LOG, offsets_report.NAMES),
               2: offsets_report.parse_figures(LOG.replace("-6.4062", "-8.4062"),
                                               offsets_report.NAMES)}
    text = offsets_report.section(samples, "make offsets")
    assert "| 1 | 14 | 141.02 | 131.98 | -6.41 | 140.80 | -0.16 |" in text
    assert "| code 16, no calibration | -7.41 | 1.41 | -8.41 | -6.41 | -8.41 |" in text
    assert "`make offsets`" in text
