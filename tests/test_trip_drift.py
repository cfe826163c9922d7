import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip_drift  # noqa: E402


class FakeChannel:
    """Reads a bead when rsol is above trip, and records the supply and temperature it was given."""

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


def test_supply_pair_inside_the_range_steps_from_the_corner():
    assert trip_drift.supply_pair(1.8, -1) == pytest.approx((1.8, 1.746))
    assert trip_drift.supply_pair(1.8, +1) == pytest.approx((1.8, 1.854))


def test_supply_pair_at_the_range_ends_reads_at_the_end():
    # ss_cold (1.62 V) read 3% lower, ff_hot (1.98 V) read 3% higher
    assert trip_drift.supply_pair(1.62, -1) == pytest.approx((1.62 / 0.97, 1.62))
    assert trip_drift.supply_pair(1.98, +1) == pytest.approx((1.98 / 1.03, 1.98))
    # the other direction stays at the corner
    assert trip_drift.supply_pair(1.62, +1) == pytest.approx((1.62, 1.6686))


def test_temp_pair_at_the_range_ends_reads_at_the_end():
    assert trip_drift.temp_pair(27, -1) == (27, 17)
    assert trip_drift.temp_pair(0, -1) == (10, 0)
    assert trip_drift.temp_pair(85, +1) == (75, 85)
    assert trip_drift.temp_pair(85, -1) == (85, 75)


class CalChannel(FakeChannel):
    """Calibrates to a code that records its supply and temperature, and has an Rref."""

    def wake(self, rsol, cox, skip=0, code=0, stop_us=58, vdd=None, temp=None):
        r = super().wake(rsol, cox, skip, code, stop_us, vdd, temp)
        if not skip:
            r["code"] = float(20 + (vdd is not None) + 2 * (temp is not None))
        return r

    def rref(self, temp=None):
        return 141e3


def figures(pairs):
    return dict(pairs)


def test_drift_at_typical_uses_the_corner_code_for_every_condition():
    ch = CalChannel(trip=145e3)
    got = figures(trip_drift.drift(ch, 1.8, 27))
    assert got == {"code": 20, "ok_vlo": 1, "ok_vhi": 1, "ok_tlo": 1, "ok_thi": 1}
    stored = [c for c in ch.calls if c[1] == 1]
    assert sorted(round(c[3], 4) for c in stored if c[3] is not None) == [1.746, 1.746, 1.854, 1.854]
    assert sorted(c[4] for c in stored if c[4] is not None) == [17, 17, 37, 37]


def test_drift_at_slow_cold_calibrates_inside_the_range():
    ch = CalChannel(trip=145e3)
    got = figures(trip_drift.drift(ch, 1.62, 0))
    # a code of its own for the reading at 1.62 V and for the reading at 0 C
    assert got["code_vlo"] == 21 and got["code_tlo"] == 22
    assert "code_vhi" not in got and "code_thi" not in got
    cals = [c for c in ch.calls if c[1] == 0]
    assert (pytest.approx(1.62 / 0.97), None) in [(c[3], c[4]) for c in cals]
    assert (None, 10) in [(c[3], c[4]) for c in cals]
    reads = [c for c in ch.calls if c[1] == 1]
    assert min(c[3] for c in reads if c[3] is not None) == pytest.approx(1.62)
    assert min(c[4] for c in reads if c[4] is not None) == 0
    # each reading uses the code calibrated for it
    assert all(c[2] == 21 for c in reads if c[3] == pytest.approx(1.62))
