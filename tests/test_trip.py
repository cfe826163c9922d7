import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip  # noqa: E402


def flow(trip_ohm, code=12, vhold=0.35):
    def run(r):
        return {"bead": float(r > trip_ohm), "code": float(code), "vhold": vhold}
    return run


def test_agree_when_flows_match_clear_of_bracket():
    calls = []

    def cal(r):
        calls.append(r)
        return flow(141.5e3)(r)
    agree, dv = trip.agreement(cal, flow(141.2e3, vhold=0.3535), 12, (141.0e3, 141.7e3))
    assert agree == 1
    assert dv == pytest.approx(1.0)
    # 3% outside each end of the bracket
    assert calls == [pytest.approx(141.0e3 * 0.97), pytest.approx(141.7e3 * 1.03)]


@pytest.mark.parametrize("cal_trip,stored_trip", [(150e3, 141e3), (141e3, 150e3),
                                                   (132e3, 141e3), (141e3, 132e3)])
def test_disagree_in_either_order_and_side(cal_trip, stored_trip):
    agree, _ = trip.agreement(flow(cal_trip), flow(stored_trip), 12, (140.8e3, 141.5e3))
    assert agree == 0


def test_disagree_when_calibration_keeps_another_code():
    agree, _ = trip.agreement(flow(141e3, code=11), flow(141e3), 12, (140.8e3, 141.5e3))
    assert agree == 0


def test_held_voltage_difference_takes_the_larger_either_order():
    def cal(r):
        return {"bead": float(r > 141e3), "code": 12.0, "vhold": 0.30 if r < 141e3 else 0.40}

    def stored_a(r):
        return {"bead": float(r > 141e3), "code": 12.0, "vhold": 0.303 if r < 141e3 else 0.38}

    def stored_b(r):
        return {"bead": float(r > 141e3), "code": 12.0, "vhold": 0.294 if r < 141e3 else 0.404}
    assert trip.agreement(cal, stored_a, 12, (140.8e3, 141.5e3))[1] == pytest.approx(-5.0)
    assert trip.agreement(cal, stored_b, 12, (140.8e3, 141.5e3))[1] == pytest.approx(-2.0)


def test_held_voltage_difference_of_a_carried_sample():
    # a stored-code conversion that starts from the previous sample holds about 1.5 mV more at
    # 0.35 V: 0.43%, four times the trip_flows_held_alike limit, against -0.0014% today
    def stored(r):
        return {"bead": float(r > 141e3), "code": 12.0, "vhold": 0.3515}
    assert trip.agreement(flow(141e3), stored, 12, (140.8e3, 141.5e3))[1] == pytest.approx(0.4286, abs=1e-3)


@pytest.mark.parametrize("args,seed,compare", [([], "", True), ([], "3", False),
                                               (["--range"], "", False),
                                               (["--range"], "1", False)])
def test_flows_compared_only_in_the_corner_runs(args, seed, compare):
    assert trip.flows_compared(args, seed) is compare


def test_unknown_argument_fails():
    with pytest.raises(trip.ChannelRunError):
        trip.flows_compared(["--rnage"], "")


@pytest.mark.parametrize("workers", [1, 4])
def test_agreement_side_by_side_gives_the_same(workers):
    stored_a = flow(141.2e3, vhold=0.3535)
    assert trip.agreement(flow(141.5e3), stored_a, 12, (141.0e3, 141.7e3),
                          workers=workers) == (1, pytest.approx(1.0))
    assert trip.agreement(flow(150e3), flow(141e3), 12, (140.8e3, 141.5e3),
                          workers=workers)[0] == 0


def test_agreement_fails_with_a_failed_wake():
    def broken(r):
        raise trip.ChannelRunError("ngspice failed")
    with pytest.raises(trip.ChannelRunError):
        trip.agreement(flow(141e3), broken, 12, (140.8e3, 141.5e3), workers=4)
