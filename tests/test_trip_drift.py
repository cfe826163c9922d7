"""Tests of trip_drift's edge check, on a stand-in channel whose trip is known."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip_drift  # noqa: E402


class FakeChannel:
    """Reads a bead when rsol is above trip; records the supply and temperature it was given."""

    def __init__(self, trip):
        self.trip = trip
        self.calls = []

    def wake(self, rsol, cox, skip=0, code=0, stop_us=58, vdd=None, temp=None):
        self.calls.append((rsol, skip, code, vdd, temp))
        return {"bead": float(rsol > self.trip), "code": float(code), "t_valid_us": 19.0,
                "vhold": 0.35}


def test_edges_ok_inside_window():
    ch = FakeChannel(trip=145e3)
    assert trip_drift.edges_ok(ch, 12, 141e3, vdd=1.746) == 1
    # both edges read with the stored code at the given supply
    assert all(c[1] == 1 and c[2] == 12 and c[3] == 1.746 for c in ch.calls)
    assert sorted(c[0] for c in ch.calls) == [0.9 * 141e3, 1.1 * 141e3]


def test_edges_fail_when_trip_is_out_of_window_either_side():
    assert trip_drift.edges_ok(FakeChannel(trip=160e3), 12, 141e3) == 0   # +13.5%
    assert trip_drift.edges_ok(FakeChannel(trip=120e3), 12, 141e3) == 0   # -14.9%


def test_edges_fail_on_a_swapped_decision():
    class Swapped(FakeChannel):
        def wake(self, *a, **k):
            r = super().wake(*a, **k)
            r["bead"] = 1.0 - r["bead"]
            return r
    assert trip_drift.edges_ok(Swapped(trip=141e3), 12, 141e3) == 0
