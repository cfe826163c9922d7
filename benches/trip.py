import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import (STORED_STOP_US, Channel, ChannelRunError, bench_main,  # noqa: E402
                     bisect_trip_refined, env, trip_error_pct)

RSOL_CAL = 141e3
WINDOW = 0.25
REL_TOL = 0.005
AGREE_MARGIN = 0.03


def agreement(calibrated, stored, code, bracket, workers=1):
    """(agree, dv_pct) of both flows at AGREE_MARGIN outside each end of the bracket, up to
    `workers` wakes side by side."""
    lo, hi = bracket
    points = (lo * (1 - AGREE_MARGIN), hi * (1 + AGREE_MARGIN))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(r, pool.submit(calibrated, r), pool.submit(stored, r)) for r in points]
        runs = [(r, cal.result(), sto.result()) for r, cal, sto in futures]
    agree = 1
    dv_pct = 0.0
    for r, cal, sto in runs:
        if int(cal["code"]) != code:
            print(f"trip: the calibration at {r:.6g} Ohm kept code {int(cal['code'])}, not {code}")
            agree = 0
        if (cal["bead"] > 0.5) != (sto["bead"] > 0.5):
            print(f"trip: at {r:.6g} Ohm the calibrated flow reads bead = {int(cal['bead'])}, "
                  f"the stored code bead = {int(sto['bead'])}")
            agree = 0
        dv = 100.0 * (sto["vhold"] / cal["vhold"] - 1.0)
        if abs(dv) > abs(dv_pct):
            dv_pct = dv
    return agree, dv_pct


def flows_compared(args, seed):
    """True for the corner runs, whose rows read the flows' agreement: a mismatch sample (a seed
    set) or a run of the range rows (--range) leaves its four wakes out."""
    if args not in ([], ["--range"]):
        raise ChannelRunError(f"unknown arguments {' '.join(args)}")
    return not args and not seed


def main():
    compare = flows_compared(sys.argv[1:], os.environ.get("SIGNOFF_SEED", ""))
    cox = os.environ.get("SIGNOFF_COX")
    if not cox:
        print("trip: $SIGNOFF_COX is not set (the row gives cox)", file=sys.stderr)
        return 2
    ch = Channel()
    rref = ch.rref()
    code = int(ch.wake(RSOL_CAL, cox, skip=0)["code"])

    def stored(r, channel=ch, **kw):
        run = channel.wake(r, cox, skip=1, code=code, stop_us=STORED_STOP_US, **kw)
        if int(run["code"]) != code:
            raise ChannelRunError(f"stored-code run used code {run['code']}, not {code}")
        return run

    # the last bracket is decided again with half the step after each strobe edge
    rtrip, steps, verdict, bracket = bisect_trip_refined(
        lambda r, period: stored(r, tpoint_period=period)["bead"] > 0.5,
        rref * (1 - WINDOW), rref * (1 + WINDOW), REL_TOL, guess=rref)
    if verdict != "inside":
        print(f"trip: the trip lies {verdict} the window Rref*(1+-{WINDOW:.0%}); "
              f"err_pct is printed at the window's edge")

    print(f"code = {code}")
    print(f"rref_k = {rref / 1e3:.4f}")
    print(f"rtrip_k = {rtrip / 1e3:.4f}")
    print(f"steps = {steps}")
    if compare:
        # the four wakes side by side, each in a folder of its own, so the corner run is not
        # the longest in CI
        folder = Path(env("SIGNOFF_DIR"))
        agree, dv_pct = agreement(
            lambda r: Channel(folder / f"agree_cal_{r:.0f}").wake(r, cox, skip=0),
            lambda r: stored(r, channel=Channel(folder / f"agree_stored_{r:.0f}")),
            code, bracket, workers=4)
        print(f"agree = {agree}")
        print(f"r7_dv_pct = {dv_pct:.4f}")
    print(f"err_pct = {trip_error_pct(rtrip, rref):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trip")
