"""trip: the channel's trip resistance at Cox from the row, with the calibrated code held.

1. One wake with calibration (Rsol at the nominal 141 kOhm); its trim code is read back.
2. The on-chip reference resistor's own value at this corner and temperature (Rref).
3. Stored-code wakes (cal_skip = 1, that code) bisect Rsol inside Rref * (1 +- 25%) to a
   bracket of 0.5% (design review R8); each run ends soon after valid.
4. One stored-code wake at the calibration run's Rsol: its decision conversion is compared with
   the calibrated flow's (design review R7): `agree` (the same bead) and `r7_dv_pct`, the
   difference of the buffered held voltages, stored minus calibrated, in % of the calibrated
   one (no row judges them).
Prints err_pct = 100 * (Rtrip / Rref - 1), and rtrip_k, rref_k, code, steps, agree, r7_dv_pct. When the
trip lies outside the window, err_pct is printed at the window's edge (+-25), which fails the
row; the log says so.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import Channel, ChannelRunError, bench_main, bisect_trip, trip_error_pct  # noqa: E402

RSOL_CAL = 141e3      # the calibration run's electrode: the nominal reference value
WINDOW = 0.25         # bisect inside Rref * (1 +- 25%)
REL_TOL = 0.005       # to a bracket of 0.5%
STORED_STOP_US = 24   # a stored-code wake is valid at about 19 us after en (en rises at 1 us)


def main():
    cox = os.environ.get("SIGNOFF_COX")
    if not cox:
        print("trip: $SIGNOFF_COX is not set (the row gives cox)", file=sys.stderr)
        return 2
    ch = Channel()
    cal = ch.wake(RSOL_CAL, cox, skip=0)
    code = int(cal["code"])
    rref = ch.rref()

    def bead_at(r):
        run = ch.wake(r, cox, skip=1, code=code, stop_us=STORED_STOP_US)
        if int(run["code"]) != code:
            raise ChannelRunError(f"stored-code run used code {run['code']}, not {code}")
        return run["bead"] > 0.5

    rtrip, steps, verdict = bisect_trip(bead_at, rref * (1 - WINDOW), rref * (1 + WINDOW),
                                        REL_TOL)
    if verdict != "inside":
        print(f"trip: the trip lies {verdict} the window Rref*(1+-{WINDOW:.0%}); "
              f"err_pct is printed at the window's edge")
    stored = ch.wake(RSOL_CAL, cox, skip=1, code=code, stop_us=STORED_STOP_US)
    agree = int(stored["bead"] == cal["bead"])
    r7_dv_pct = 100.0 * (stored["vhold"] / cal["vhold"] - 1.0)
    print(f"code = {code}")
    print(f"rref_k = {rref / 1e3:.4f}")
    print(f"rtrip_k = {rtrip / 1e3:.4f}")
    print(f"steps = {steps}")
    print(f"agree = {agree}")
    print(f"r7_dv_pct = {r7_dv_pct:.4f}")
    print(f"err_pct = {trip_error_pct(rtrip, rref):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trip")
