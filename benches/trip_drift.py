import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import STORED_STOP_US, Channel, bench_main, env  # noqa: E402

RSOL_CAL = 141e3
COX = "7p"
SUPPLY_STEP = 0.03    # allowance for reusing a stored code
TEMP_STEP = 10.0
# a reading past a range is put at its end and calibrated one step inside it
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (0.0, 85.0)


def supply_pair(vdd, sign):
    """(calibration, reading) supplies for a reading 3% above (sign +1) or below (-1)."""
    factor = 1 + sign * SUPPLY_STEP
    read = min(max(vdd * factor, VDD_RANGE[0]), VDD_RANGE[1])
    return read / factor, read


def temp_pair(temp, sign):
    """(calibration, reading) temperatures for a reading 10 C hotter (sign +1) or colder (-1)."""
    read = min(max(temp + sign * TEMP_STEP, TEMP_RANGE[0]), TEMP_RANGE[1])
    return read - sign * TEMP_STEP, read


def edges_ok(ch, code, rref, vdd=None, temp=None):
    """1 when 0.9 Rref reads no bead and 1.1 Rref reads a bead with the stored code."""
    lo = ch.wake(0.9 * rref, COX, skip=1, code=code, stop_us=STORED_STOP_US, vdd=vdd, temp=temp)
    hi = ch.wake(1.1 * rref, COX, skip=1, code=code, stop_us=STORED_STOP_US, vdd=vdd, temp=temp)
    return int(lo["bead"] < 0.5 and hi["bead"] > 0.5)


def drift(ch, vdd, temp):
    """The bench's figures as (name, value) pairs, at the corner's supply vdd and temp."""
    code = int(ch.wake(RSOL_CAL, COX, skip=0)["code"])
    out = [("code", code)]
    rref = ch.rref()
    for name, sign, key, pair, at in (("vlo", -1, "vdd", supply_pair, vdd),
                                      ("vhi", +1, "vdd", supply_pair, vdd),
                                      ("tlo", -1, "temp", temp_pair, temp),
                                      ("thi", +1, "temp", temp_pair, temp)):
        cal, read = pair(at, sign)
        use = code
        if abs(cal - at) > 1e-9:
            use = int(ch.wake(RSOL_CAL, COX, skip=0, **{key: cal})["code"])
            out.append((f"code_{name}", use))
        # the reference resistor moves with temperature, not with the supply
        ref = ch.rref(temp=read) if key == "temp" else rref
        out.append((f"ok_{name}", edges_ok(ch, use, ref, **{key: read})))
    return out


def main():
    ch = Channel()
    for name, value in drift(ch, float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trip_drift")
