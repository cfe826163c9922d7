import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from chanrun import ChannelRunError, parse_figures  # noqa: E402

CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")

CROSSINGS = {
    "ss_cold_hv": "ss, 0 C, 1.98 V, res and cap high",
    "ff_hot_lv": "ff, 85 C, 1.62 V, res and cap low",
    "ss_rc_low": "ss, 0 C, 1.62 V, res and cap low",
    "ff_rc_high": "ff, 85 C, 1.98 V, res and cap high",
}

# figures shown beside the rows' own
FIGURES = {
    "isrc_dc": ["n0_eff", "iu_na", "half_lsb", "dnl_lsb", "compl_err_open_pct", "i_supply_ua"],
    "cmp_tran": ["ok", "t_dec_ns", "kick_mv", "vth_v"],
    "ota_ac": ["pm_deg", "gbw_mhz", "a0_db_mv100", "a0_db_mv600"],
    "sample_err": ["max_abs_mv", "pedestal_mv"],
    "droop": ["droop_mv"],
    "ref_start": ["t_us", "ichg_err_12us_pct", "ib_chg_ua"],
    "stress": ["vmax_v", "over_longest_ns", "over_total_ns", "vg_max_v"],
}

BEGIN = "<!-- crossings: written by make crossings (tools/crossings.py) -->"
END = "<!-- end of crossings -->"

ROW = re.compile(r"^row (\w+), ([^:]+): (.+?) \((.+)\) at (\S+)")


class RecordError(RuntimeError):
    pass


def parse_rows(text):
    """signoff's verdict lines as {row: (status, value with unit, limit, corner)}."""
    rows = {}
    for line in text.splitlines():
        m = ROW.match(line.strip())
        if m:
            rows[m.group(1)] = (m.group(2), m.group(3), m.group(4), m.group(5))
    return rows


def met(status):
    return status.startswith("met")


def supplies(config_text):
    """{corner: vdd} of the corners that a configuration defines itself."""
    return {c["name"]: c["vdd"] for c in tomllib.loads(config_text).get("corner", [])}


def run_one(bench, corner, vdd):
    # the crossing's supply replaces a row's own, which would add a run at another supply
    out = OUT / f"{bench}.{corner}"
    start = time.monotonic()
    proc = subprocess.run(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner,
                           "--at", f"vdd={vdd}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(proc.stdout + proc.stderr)
    result = {"seconds": seconds, "rows": parse_rows(proc.stdout), "figures": {}, "error": None}
    try:
        check_exit(proc.returncode, result["rows"])
        logs = sorted((ROOT / out / "spec" / bench).glob(f"{corner}*/run.log"))
        if len(logs) != 1:
            raise RecordError(f"{len(logs)} run logs, expected 1")
        result["figures"] = figures_of(logs[0], FIGURES[bench])
        if not result["rows"]:
            raise RecordError("no row judged")
    except RecordError as e:
        result["error"] = str(e)
    return result


def figures_of(run_log, names):
    """{name: value} from a run's log and, where the bench has a post script, its post.log."""
    text = "".join(p.read_text() for p in (run_log, run_log.with_name("post.log")) if p.exists())
    try:
        return parse_figures(text, names)
    except ChannelRunError as e:
        raise RecordError(str(e))


def check_exit(code, rows):
    # signoff sim exits 1 on a missed row, so only an exit that no missed row explains fails
    if code != 0 and all(met(status) for status, *_ in rows.values()):
        raise RecordError(f"signoff sim exit {code}")


def number(value):
    return f"{value:.4g}"


def table(results, benches, crossings):
    """The markdown of the crossings section from {(bench, corner): result}."""
    head = "| bench | figure | " + " | ".join(crossings) + " |"
    rule = "|---|---|" + "---|" * len(crossings)
    lines = ["Rows (signoff's verdict at each crossing):", "", head.replace("figure", "row (limit)"),
             rule]
    for bench in benches:
        names = []
        for corner in crossings:
            for row in results[bench, corner]["rows"]:
                if row not in names:
                    names.append(row)
        for row in names:
            cells = []
            limit = ""
            for corner in crossings:
                r = results[bench, corner]
                if r["error"]:
                    cells.append(f"not run: {r['error']}")
                elif row in r["rows"]:
                    status, value, limit, _ = r["rows"][row]
                    cells.append(value if met(status) else f"**{value}, {status}**")
                else:
                    cells.append("not judged")
            lines.append(f"| {bench} | {row} ({limit}) | " + " | ".join(cells) + " |")
    lines += ["", "Other figures from the same runs:", "", head, rule]
    for bench in benches:
        for name in FIGURES[bench]:
            cells = []
            for corner in crossings:
                r = results[bench, corner]
                cells.append("not run" if r["error"] else number(r["figures"][name]))
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def misses(results):
    out = []
    for (bench, corner), r in results.items():
        if r["error"]:
            out.append(f"{bench} at {corner}: {r['error']}")
        for row, (status, value, limit, _) in r["rows"].items():
            if not met(status):
                out.append(f"{bench} at {corner}: {row} {value} ({limit}), {status}")
    return out


def splice(doc, section, begin=BEGIN, end=END):
    """doc with the text between the markers begin and end replaced by section."""
    if doc.count(begin) != 1 or doc.count(end) != 1 or doc.index(begin) > doc.index(end):
        raise RecordError(f"the document needs exactly one pair of markers {begin!r}, {end!r}")
    head, rest = doc.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{section}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doc", default="doc/corners.md")
    args = parser.parse_args(argv)
    vdd = supplies((ROOT / CONFIG).read_text())
    missing = [c for c in CROSSINGS if c not in vdd]
    if missing:
        raise RecordError(f"{CONFIG} does not define {', '.join(missing)}")
    jobs = [(b, c) for b in FIGURES for c in CROSSINGS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = dict(zip(jobs, pool.map(lambda j: run_one(*j, vdd[j[1]]), jobs)))
    wall = time.monotonic() - start
    busy = sum(r["seconds"] for r in done.values())
    corners = "\n".join(f"| {name} | {what} |" for name, what in CROSSINGS.items())
    section = "\n".join([
        "| crossing | process, temperature, supply, passives |", "|---|---|", corners, "",
        table(done, list(FIGURES), list(CROSSINGS)), "",
        f"baize_core extracted from its layout, the other cells from their schematics, no "
        f"mismatch. Made by "
        f"`make crossings`: {len(jobs)} runs, {busy / 60:.1f} minutes of simulation, "
        f"{wall / 60:.1f} minutes of wall time with {args.jobs} at a time."])
    doc = ROOT / args.doc
    doc.write_text(splice(doc.read_text(), section))
    missed = misses(done)
    for line in missed:
        print(f"crossings: {line}")
    print(f"crossings: {len(jobs)} runs, {len(missed)} misses or failures; table in {args.doc}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
