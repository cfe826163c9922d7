import sys
from pathlib import Path


class TimeError(RuntimeError):
    pass


def run_span(folder):
    """Seconds from a run folder's first file to its last, subfolders included, by their
    modification times."""
    times = [f.stat().st_mtime for f in Path(folder).rglob("*") if f.is_file()]
    if not times:
        raise TimeError(f"{folder}: no files")
    return max(times) - min(times)


def run_cpu(folder):
    """Seconds of simulation in a run folder: each ngspice log's time less its deck's (X.sp is
    written as X starts, X.log as it ends), subfolders included, so simulations side by side
    each count; the folder's span where it holds no such pair."""
    pairs = [(f.with_suffix(".sp"), f) for f in Path(folder).rglob("*.log")
             if f.with_suffix(".sp").is_file()]
    if not pairs:
        return run_span(folder)
    spans = [log.stat().st_mtime - deck.stat().st_mtime for deck, log in pairs]
    if min(spans) < 0:
        raise TimeError(f"{folder}: a log older than its deck")
    return sum(spans)


def bench_times(spec):
    """{bench: (runs, simulation seconds in all, longest run's seconds, longest run)} of a
    signoff spec folder, one folder a bench and one folder a run within it."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec}: not a folder")
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise TimeError(f"{bench}: no run folders")
        spans = [(run_span(r), r.name) for r in runs]
        longest = max(spans)
        table[bench.name] = (len(runs), sum(run_cpu(r) for r in runs), longest[0], longest[1])
    if not table:
        raise TimeError(f"{spec}: no bench folders")
    return table


def markdown(table):
    lines = ["| bench | runs | minutes of simulation | longest run | its minutes |",
             "|---|---|---|---|---|"]
    order = sorted(table.items(), key=lambda kv: -kv[1][1])
    for name, (runs, total, longest, which) in order:
        lines.append(f"| {name} | {runs} | {total / 60:.1f} | {which} | {longest / 60:.1f} |")
    total = sum(v[1] for v in table.values())
    lines.append(f"| all | {sum(v[0] for v in table.values())} | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_time.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(markdown(bench_times(argv[1])))
    except TimeError as e:
        print(f"bench_time: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
