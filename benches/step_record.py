import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import STORED_STOP_US, Channel, ChannelRunError, bench_main  # noqa: E402

RSOL = 141e3
COX = "7p"
# the steps the wakes took before: 10 ns outside the fine windows, and the windows for their
# whole span after both strobe edges
BEFORE = dict(max_step="10n", steps="strobe_steps_full.inc")


def compare(before, after):
    """(dv_mv, same, points_ratio): held voltage after minus before in mV, 1 when code and bead
    agree, and the time points after over before."""
    for run in (before, after):
        for name in ("vhold", "code", "bead", "points"):
            if name not in run:
                raise ChannelRunError(f"run without {name}")
    if before["points"] <= 0:
        raise ChannelRunError("a run of no time points")
    dv_mv = 1e3 * (after["vhold"] - before["vhold"])
    same = int(after["code"] == before["code"] and (after["bead"] > 0.5) == (before["bead"] > 0.5))
    return dv_mv, same, after["points"] / before["points"]


def main():
    ch = Channel()
    figures = []
    cal = ch.wake(RSOL, COX, skip=0)
    code = int(cal["code"])
    pairs = (("cal", ch.wake(RSOL, COX, skip=0, **BEFORE), cal),
             ("stored", ch.wake(RSOL, COX, skip=1, code=code, stop_us=STORED_STOP_US, **BEFORE),
              ch.wake(RSOL, COX, skip=1, code=code, stop_us=STORED_STOP_US)))
    for tag, before, after in pairs:
        dv_mv, same, ratio = compare(before, after)
        figures += [(f"{tag}_dv_mv", f"{dv_mv:.4f}"), (f"{tag}_same", same),
                    (f"{tag}_points_ratio", f"{ratio:.4f}"),
                    (f"{tag}_points", int(after["points"])),
                    (f"{tag}_dt_ns", f"{after['strobe_dt_ns']:.4f}")]
    figures.append(("code", code))
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    bench_main(main, "step_record")
