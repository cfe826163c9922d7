import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from chanrun import ChannelRunError, parse_figures  # noqa: E402
from crossings import RecordError, splice  # noqa: E402

NAMES = ["code", "rref_k", "rtrip_mid_k", "rtrip_cal_k", "err_mid_pct", "err_cal_pct"]
BEGIN = "<!-- offsets: written by make offsets (tools/offsets_report.py) -->"
END = "<!-- end of offsets -->"


def read_samples(runs):
    """{sample number: figures} from RUNS/spec/offsets/tt_sample_N/command.log."""
    folders = sorted(Path(runs).glob("spec/offsets/tt_sample_*"))
    if not folders:
        raise RecordError(f"no sample folders under {runs}")
    samples = {}
    for folder in folders:
        number = int(folder.name.rsplit("_", 1)[1])
        log = folder / "command.log"
        if not log.exists():
            raise RecordError(f"{log} missing")
        try:
            samples[number] = parse_figures(log.read_text(), NAMES)
        except ChannelRunError as e:
            raise RecordError(f"{log}: {e}")
    return samples


def stats(values):
    """mean, sample standard deviation, least and greatest of a list of two or more values."""
    if len(values) < 2:
        raise RecordError("need two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def worst(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def section(samples, command):
    lines = ["| seed | code | Rref (kOhm) | trip, code 16 (kOhm) | error, code 16 (%) | "
             "trip, calibrated (kOhm) | error, calibrated (%) |",
             "|---|---|---|---|---|---|---|"]
    for seed in sorted(samples):
        f = samples[seed]
        lines.append(f"| {seed} | {f['code']:.0f} | {f['rref_k']:.2f} | {f['rtrip_mid_k']:.2f} | "
                     f"{f['err_mid_pct']:+.2f} | {f['rtrip_cal_k']:.2f} | {f['err_cal_pct']:+.2f} |")
    lines += ["", "| trip error | mean (%) | sigma (%) | least (%) | greatest (%) | worst (%) |",
              "|---|---|---|---|---|---|"]
    for label, name in (("code 16, no calibration", "err_mid_pct"),
                        ("calibrated", "err_cal_pct")):
        values = [samples[s][name] for s in sorted(samples)]
        mean, sigma, least, greatest = stats(values)
        lines.append(f"| {label} | {mean:+.2f} | {sigma:.2f} | {least:+.2f} | {greatest:+.2f} | "
                     f"{worst(values):+.2f} |")
    lines += ["", f"baize_core extracted from its layout, the other cells from their schematics, tt, "
              f"{len(samples)} fixed seeds, Cox 7 pF. Made by `{command}`."]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: offsets_report.py RUNS DOC", file=sys.stderr)
        return 2
    runs, doc = argv
    try:
        samples = read_samples(runs)
        text = section(samples, "make offsets")
        path = Path(doc)
        path.write_text(splice(path.read_text(), text, BEGIN, END))
    except RecordError as e:
        print(f"offsets_report: {e}", file=sys.stderr)
        return 1
    print(f"offsets_report: {len(samples)} samples into {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
