"""trip_drift: how long a stored trim code stays good (stored-code mode, cal_skip = 1).

The host may save the calibrated code and load it at a later wake instead of calibrating. The
threshold is 7/36 of the supply while the charge current hardly moves with it, so the trip moves
with the supply (and with the temperature) between calibration and reading. This bench
calibrates once at the corner, then reads with that code at a changed supply or temperature,
and checks the decision at the edges of the specification's trip window: Rsol = 0.9 Rref must
give no bead and Rsol = 1.1 Rref a bead, with Rref the reference resistor's value at the reading
temperature. Conditions: supply -3% and +3% (the datasheet's allowance for reusing a code),
temperature -10 C and +10 C.
Prints ok_vlo, ok_vhi, ok_tlo, ok_thi (1 when both edge decisions are right) and code.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import Channel, bench_main, env  # noqa: E402

RSOL_CAL = 141e3
COX = "7p"
STORED_STOP_US = 24
SUPPLY_STEP = 0.03
TEMP_STEP = 10.0


def edges_ok(ch, code, rref, vdd=None, temp=None):
    """1 when 0.9 Rref reads no bead and 1.1 Rref reads a bead with the stored code."""
    lo = ch.wake(0.9 * rref, COX, skip=1, code=code, stop_us=STORED_STOP_US, vdd=vdd, temp=temp)
    hi = ch.wake(1.1 * rref, COX, skip=1, code=code, stop_us=STORED_STOP_US, vdd=vdd, temp=temp)
    return int(lo["bead"] < 0.5 and hi["bead"] > 0.5)


def main():
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    ch = Channel()
    code = int(ch.wake(RSOL_CAL, COX, skip=0)["code"])
    rref = ch.rref()
    print(f"code = {code}")
    print(f"ok_vlo = {edges_ok(ch, code, rref, vdd=vdd * (1 - SUPPLY_STEP))}")
    print(f"ok_vhi = {edges_ok(ch, code, rref, vdd=vdd * (1 + SUPPLY_STEP))}")
    for name, t in (("ok_tlo", temp - TEMP_STEP), ("ok_thi", temp + TEMP_STEP)):
        print(f"{name} = {edges_ok(ch, code, ch.rref(temp=t), temp=t)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trip_drift")
