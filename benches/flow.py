import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
STAGE = "sky130hd/baize_ctrl/base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def route_violations(route_log):
    """DRC violations left by the detailed router and antenna violations after it."""
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowError("the detailed router did not complete")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not drc:
        raise FlowError("no violation count from the detailed router")
    tail = route_log[route_log.rindex("[INFO DRT-0198] Complete detail routing."):]
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", tail)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", tail)
    if not nets or not pins:
        raise FlowError("no antenna check after the detailed router")
    return int(drc[-1]), int(nets[-1]) + int(pins[-1])


def corner_slacks(report):
    """{(check, corner): slack in ns} from the report of each corner's worst path."""
    parts = re.split(r"^== (setup|hold) (\S+)[ \t]*$", report, flags=re.M)
    found = {}
    for check, corner, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (check, corner) in found:
            raise FlowError(f"two {check} reports for corner {corner}")
        seen = re.findall(r"^Corner: (\S+)", body, flags=re.M)
        if seen != [corner]:
            raise FlowError(f"the {check} report headed {corner} is of corner(s) {seen}")
        kind = "max" if check == "setup" else "min"
        if re.findall(r"^Path Type: (\S+)", body, flags=re.M) != [kind]:
            raise FlowError(f"the {check} report for {corner} is not one path of type {kind}")
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body, flags=re.M)
        if len(slack) != 1:
            raise FlowError(f"no single slack in the {check} report for {corner}")
        found[(check, corner)] = float(slack[0])
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in found:
                raise FlowError(f"no {check} report for corner {corner}")
    return found


def worst(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def derate_pct(sdc):
    """The smallest timing derate in percent over the early and late entries of an SDC."""
    early, late = [], []
    for line in re.sub(r"\\\n", " ", sdc).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"no derate value in: {line.strip()}")
        flags = words[1:-1]
        if "-early" in flags:
            early.append(100.0 * (1.0 - value))
        elif "-late" in flags:
            late.append(100.0 * (value - 1.0))
        else:
            raise FlowError(f"a derate neither early nor late: {line.strip()}")
    if not early or not late:
        raise FlowError("the applied constraints have no early and late derate")
    return min(min(early), min(late))


def corner_power_uw(final_report):
    """{corner: total power in uW} from the power section of the flow's final report."""
    start = final_report.find("report_power\n")
    if start < 0:
        raise FlowError("no power section in the final report")
    section = final_report[start:]
    found = {}
    for corner, body in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |^=====|\Z)", section,
                                   flags=re.M | re.S):
        total = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", body,
                           flags=re.M)
        if len(total) != 1:
            raise FlowError(f"no single total power for corner {corner}")
        found[corner] = 1e6 * float(total[0])
    for corner in CORNERS:
        if corner not in found:
            raise FlowError(f"no power for corner {corner}")
    return found


def design_size(report_log):
    """(cells, area in um2) of the placed design, fill excluded."""
    area = re.findall(rf"^Design area ({NUMBER}) um\^2", report_log, flags=re.M)
    total = re.findall(rf"^\s+Total\s+(\d+)\s+{NUMBER}\s*$", report_log, flags=re.M)
    fill = re.findall(rf"^\s+Fill cell\s+(\d+)\s+{NUMBER}\s*$", report_log, flags=re.M)
    if len(area) != 1 or len(total) != 1 or len(fill) > 1:
        raise FlowError("no single design area and cell count in the final log")
    return int(total[0]) - (int(fill[0]) if fill else 0), float(area[0])


def figures(run):
    def read(name):
        path = run / name
        try:
            return path.read_text()
        except OSError:
            raise FlowError(f"missing {path}")

    drc, antenna = route_violations(read(f"logs/{STAGE}/5_2_route.log"))
    slacks = corner_slacks(read(f"reports/{STAGE}/6_corners.rpt"))
    power = corner_power_uw(read(f"reports/{STAGE}/6_finish.rpt"))
    cells, area = design_size(read(f"logs/{STAGE}/6_report.log"))
    out = {
        "violations": drc + antenna,
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "derate_pct": round(derate_pct(read(f"reports/{STAGE}/6_applied.sdc")), 6),
    }
    for check, corner in sorted(slacks):
        out[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    # an estimate at the channel's activity, the worse corner
    out["logic_power_uw"] = max(power.values())
    out["cells"] = cells
    out["area_um2"] = area
    print(f"flow: route drc {drc}, antenna {antenna}; power "
          + ", ".join(f"{c} {power[c]:.3g} uW" for c in CORNERS), file=sys.stderr)
    return out


def main():
    lock = ROOT / "build" / ".flow.lock"
    lock.parent.mkdir(exist_ok=True)
    # one flow at a time, because signoff may start the benches that need it together
    made = subprocess.run(["flock", str(lock), "make", "-s", "flow"], cwd=ROOT,
                          stdout=sys.stderr, stderr=sys.stderr)
    if made.returncode != 0:
        print("flow: the flow failed", file=sys.stderr)
        return 1
    try:
        out = figures(RUN)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
