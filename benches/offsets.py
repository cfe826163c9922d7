import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import (STORED_STOP_US, Channel, ChannelRunError, bench_main,  # noqa: E402
                     bisect_trip_refined, trip_error_pct)

RSOL_CAL = 141e3
COX = "7p"
MID_CODE = 16
WINDOW = 0.40         # wider than in trip.py, because the untrimmed trip is far from Rref
REL_TOL = 0.005


def stored_trip(ch, code, rref):
    """Trip resistance with `code` held, bisected inside Rref * (1 +- WINDOW)."""

    def bead_at(r, **kw):
        run = ch.wake(r, COX, skip=1, code=code, stop_us=STORED_STOP_US, **kw)
        if int(run["code"]) != code:
            raise ChannelRunError(f"stored-code run used code {run['code']}, not {code}")
        return run["bead"] > 0.5

    # the last bracket is decided again with half the step after each strobe edge
    rtrip, _, verdict, _ = bisect_trip_refined(lambda r, period: bead_at(r, tpoint_period=period),
                                               rref * (1 - WINDOW), rref * (1 + WINDOW), REL_TOL)
    if verdict != "inside":
        raise ChannelRunError(f"code {code}: trip lies {verdict} Rref*(1+-{WINDOW:.0%})")
    return rtrip


def summary(code, rref, rtrip_mid, rtrip_cal):
    """The figures that the bench prints, as (name, value) pairs."""
    err_mid = trip_error_pct(rtrip_mid, rref)
    err_cal = trip_error_pct(rtrip_cal, rref)
    return [("code", code), ("rref_k", rref / 1e3), ("rtrip_mid_k", rtrip_mid / 1e3),
            ("rtrip_cal_k", rtrip_cal / 1e3), ("err_mid_pct", err_mid),
            ("err_cal_pct", err_cal), ("removed_pct", abs(err_mid) - abs(err_cal))]


def main():
    ch = Channel()
    code = int(ch.wake(RSOL_CAL, COX, skip=0)["code"])
    rref = ch.rref()
    rtrip_cal = stored_trip(ch, code, rref)
    rtrip_mid = stored_trip(ch, MID_CODE, rref)
    for name, value in summary(code, rref, rtrip_mid, rtrip_cal):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    bench_main(main, "offsets")
