import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from carry import carry_pct, trip_of  # noqa: E402
from chanrun import ChannelRunError, electrode_lines  # noqa: E402


def test_carry_sign_and_scale():
    assert carry_pct(140e3, 141.4e3) == pytest.approx(1.0)
    assert carry_pct(141.4e3, 140e3) == pytest.approx(-0.990, abs=1e-3)
    with pytest.raises(ValueError):
        carry_pct(0, 140e3)


def test_electrode_lines_place_each_sensor_on_its_pin():
    text = electrode_lines([None, 150e3, None, None, None, None, None, 50e3], "8p")
    assert "r1 e1 0 150000" in text and "c1 e1 0 {cox}" in text
    assert "r7 e7 0 50000" in text
    assert "r0 " not in text and "c0 " not in text
    assert text.count("open") == 6


@pytest.mark.parametrize("bad", [[None] * 7, [None] * 7 + [-1.0]])
def test_electrode_lines_refuse_bad_lists(bad):
    with pytest.raises(ValueError):
        electrode_lines(bad, "8p")


class FakeChannel:
    """Decides bead above a known trip on the electrode asked for, the others open, its held
    voltage rising 2.12 uV an Ohm through a threshold of 0.35 V at the trip."""

    def __init__(self, trip):
        self.trip = trip
        self.seen = []

    def scan_wake(self, rsol, cox, code, index, tpoint_period="0.9n"):
        assert all(r is None for k, r in enumerate(rsol) if k != index)
        self.seen.append(index)
        return {"bead": float(rsol[index] > self.trip),
                "vhold": 0.35 + 2.12e-6 * (rsol[index] - self.trip), "vthr": 0.35,
                "strobe_dt_ns": 0.3, "unresolved": 0}


@pytest.mark.parametrize("index,trip", [(0, 139.2e3), (1, 143.9e3)])
def test_trip_of_bisects_the_asked_electrode(index, trip):
    ch = FakeChannel(trip)
    got, steps = trip_of(ch, "8p", 12, 141e3, index)
    assert got == pytest.approx(trip, rel=0.001)
    assert set(ch.seen) == {index}
    # the margins bring the bracket of a tenth of a percent in six wakes
    assert steps == len(ch.seen) <= 6


def test_trip_outside_the_window_fails():
    with pytest.raises(ChannelRunError, match="above"):
        trip_of(FakeChannel(160e3), "8p", 12, 141e3, 1)
