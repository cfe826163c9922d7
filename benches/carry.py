import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import (Channel, ChannelRunError, bench_main, bisect_trip_refined, env,  # noqa: E402
                     trip_error_pct)

RSOL_CAL = 141e3
WINDOW = 0.08
REL_TOL = 0.001


def carry_pct(own, after):
    """e1's trip after an open e0 against e0's own trip, in percent, positive above it."""
    if own <= 0 or after <= 0:
        raise ValueError("trips must be positive")
    return 100.0 * (after / own - 1.0)


def trip_of(channel, cox, code, rref, index):
    """Electrode `index`'s trip in a stored-code scan wake, the electrodes before it open."""
    def decide(r, period="0.9n"):
        rsol = [None] * 8
        rsol[index] = r
        run = channel.scan_wake(rsol, cox, code, index, tpoint_period=period)
        return run["bead"] > 0.5, run["vhold"] - run["vthr"]

    # at a tenth of a percent, the held margins save about half the wakes of bisection
    rtrip, steps, verdict, _ = bisect_trip_refined(
        decide, rref * (1 - WINDOW), rref * (1 + WINDOW), REL_TOL, guess=rref, margins=True)
    if verdict != "inside":
        raise ChannelRunError(f"e{index}'s trip lies {verdict} Rref*(1+-{WINDOW:.0%})")
    return rtrip, steps


def main():
    cox = env("SIGNOFF_COX")
    folder = Path(env("SIGNOFF_DIR"))
    ch = Channel()
    rref = ch.rref()
    code = int(ch.wake(RSOL_CAL, cox, skip=0)["code"])

    # both bisections side by side, each in a folder of its own
    own_ch = Channel(folder / "own")
    after_ch = Channel(folder / "after")
    with ThreadPoolExecutor(max_workers=2) as pool:
        own_f = pool.submit(trip_of, own_ch, cox, code, rref, 0)
        after_f = pool.submit(trip_of, after_ch, cox, code, rref, 1)
        own, own_steps = own_f.result()
        after, after_steps = after_f.result()

    print(f"code = {code}")
    print(f"rref_k = {rref / 1e3:.4f}")
    print(f"own_k = {own / 1e3:.4f}")
    print(f"after_k = {after / 1e3:.4f}")
    print(f"own_err_pct = {trip_error_pct(own, rref):.4f}")
    print(f"steps = {own_steps + after_steps}")
    print(f"carry_pct = {carry_pct(own, after):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "carry")
