import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import step_record  # noqa: E402
from chanrun import ChannelRunError  # noqa: E402


def run(vhold, code=12, bead=1, points=1000):
    return {"vhold": vhold, "code": code, "bead": bead, "points": points}


def test_held_change_in_mv_with_its_sign():
    assert step_record.compare(run(0.3500), run(0.35003, points=800)) == \
        pytest.approx((0.03, 1, 0.8))
    assert step_record.compare(run(0.35003), run(0.3500))[0] == pytest.approx(-0.03)


@pytest.mark.parametrize("after", [run(0.35, code=11), run(0.35, bead=0)])
def test_another_code_or_decision_is_not_the_same(after):
    assert step_record.compare(run(0.35), after)[1] == 0
    assert step_record.compare(after, run(0.35))[1] == 0


def test_missing_figure_fails():
    broken = run(0.35)
    del broken["points"]
    with pytest.raises(ChannelRunError):
        step_record.compare(run(0.35), broken)
    with pytest.raises(ChannelRunError):
        step_record.compare(run(0.35, points=0), run(0.35))
