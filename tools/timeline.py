"""Draw the channel's timeline from the decide bench's timeline.txt files (make demo).

Usage: python3 tools/timeline.py OUT.png RUN_FOLDER [RUN_FOLDER ...]
Each run folder holds timeline.txt (ngspice wrdata, one time column and named vectors) from
one decide run; the plot shows the wake reset, the sampled and buffered voltage against the
threshold, the strobe and valid, one column of panels per run.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_wrdata(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SystemExit(f"{path}: empty")
    names = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: not a wrdata table with a header line")
    return {n: data[:, i] for i, n in enumerate(names)}


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out, runs = argv[1], argv[2:]
    fig, axes = plt.subplots(3, len(runs), figsize=(5.5 * len(runs), 6), sharex=True,
                             squeeze=False)
    for col, run in enumerate(runs):
        d = read_wrdata(Path(run) / "timeline.txt")
        t = d["time"] * 1e6
        a = axes[0][col]
        a.plot(t, d["v(en)"], label="en")
        a.plot(t, d["v(xch.iso_n)"], label="iso_n (wake reset)")
        a.plot(t, d["v(valid)"], label="valid")
        a.plot(t, d["v(bead)"], "--", label="bead")
        a.set_title(Path(run).name)
        a.legend(fontsize=7, loc="center right")
        a = axes[1][col]
        a.plot(t, d["v(xch.sense)"], label="sense (electrode or reference)")
        a.plot(t, d["v(xch.vbuf)"], label="vbuf (held, buffered)")
        a.plot(t, d["v(xch.vth)"], label="vth")
        a.set_ylabel("V")
        a.legend(fontsize=7, loc="upper left")
        a = axes[2][col]
        a.plot(t, d["v(xch.c_smp)"], label="smp")
        a.plot(t, d["v(xch.c_chgd)"] * 0.8, label="chg (x0.8)")
        a.plot(t, d["v(xch.c_strobe)"] * 0.6, label="strobe (x0.6)")
        a.set_xlabel("time (us)")
        a.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"timeline: {out}")


if __name__ == "__main__":
    main(sys.argv)
