import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RATING_V = 1.98

# durations count from 1 mV over the rating, because leakage holds some nodes up to 0.1 mV
# past a rail for microseconds
DURATION_FROM_V = 0.001

# A device is off while its gate drive (gate over the lower of drain and source for an nfet,
# the higher of them over the gate for a pfet) is under 0.3 V, below every threshold here at
# every corner. Only then does its oxide see gate to bulk; while it conducts, the channel
# stands between gate and bulk and gate to source and gate to drain are what the oxide sees.
OFF_BELOW_V = 0.3
PORTS = {"vdd": "v(vdd)", "en": "v(en)", "smp": "v(smp)", "vin": "v(vin)", "vh": "v(xcore.vh)"}
MUX_PORTS = ["vdd", "fel", "kel"] + [f"s{k}" for k in range(8)] + [f"e{k}" for k in range(8)]


class StressError(RuntimeError):
    pass


def devices(netlist_text, what="the switch"):
    """Transistors of a subcircuit netlist as (name, kind, drain, gate, source, bulk)."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and "fet" in words[5]:
            model = words[5].lower()
            if "nfet" in model:
                kind = "n"
            elif "pfet" in model:
                kind = "p"
            else:
                raise StressError(f"{words[0]}: neither an nfet nor a pfet ({words[5]})")
            found.append((words[0][1:].lower(), kind, words[1], words[2], words[3], words[4]))
    if not found:
        raise StressError(f"no transistor in {what}'s netlist")
    return found


def read_nets(text):
    """Columns of an ngspice wrdata file (one time scale, vector names on the first line)."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if len(lines) < 3:
        raise StressError("no waveform data")
    names = lines[0]
    try:
        rows = [[float(x) for x in ln] for ln in lines[1:]]
    except ValueError as e:
        raise StressError(f"not a number in the waveform data: {e}")
    if not all(math.isfinite(x) for r in rows for x in r):
        raise StressError("a value of the waveform data is not finite")
    if any(len(r) != len(names) for r in rows):
        raise StressError("a row of the waveform data has the wrong number of columns")
    return {name: [r[i] for r in rows] for i, name in enumerate(names)}


def column(nets, net):
    if net == "vss":
        return [0.0] * len(nets["time"])
    # the schematic's hierarchical name, or the extracted core's flat one
    names = [PORTS[net]] if net in PORTS else [f"v(xcore.xx1.{net})", f"v(xcore.xx1_{net})"]
    for name in names:
        if name in nets:
            return nets[name]
    raise StressError(f"net {net} ({names[0]}) is not in the waveform data")


def mux_column(nets, net):
    if net == "vss":
        return [0.0] * len(nets["time"])
    names = [f"v({net})"] if net in MUX_PORTS else [f"v(xmux.{net})", f"v(xmux_{net})"]
    for name in names:
        if name in nets:
            return nets[name]
    raise StressError(f"mux net {net} ({names[0]}) is not in the waveform data")


def drive(kind, d, g, s):
    return g - min(d, s) if kind == "n" else max(d, s) - g


def stress(kind, vd, vg, vs, vb):
    """Gate-source, gate-drain, drain-source, and gate-bulk while off, at each point."""
    out = []
    for d, g, s, b in zip(vd, vg, vs, vb):
        worst = max(abs(g - s), abs(g - d), abs(d - s))
        if drive(kind, d, g, s) < OFF_BELOW_V:
            worst = max(worst, abs(g - b))
        out.append(worst)
    return out


def junctions(vd, vs, vb):
    """Source and drain to bulk, and the bulk (a well, or the substrate itself) to vss."""
    return max(max(abs(d - b), abs(s - b), abs(b)) for d, s, b in zip(vd, vs, vb))


def excursions(time, value, limit):
    """Intervals (start, end) in which value exceeds limit, crossings interpolated."""
    out = []
    start = time[0] if value[0] > limit else None
    for i in range(1, len(time)):
        a, b = value[i - 1], value[i]
        if (a > limit) != (b > limit):
            t = time[i - 1] + (limit - a) / (b - a) * (time[i] - time[i - 1])
            if b > limit:
                start = t
            else:
                out.append((start, t))
                start = None
    if start is not None:
        out.append((start, time[-1]))
    return out


def judge(nets, switch, limit=RATING_V):
    time = nets.get("time")
    if time is None:
        raise StressError("no time column in the waveform data")
    figures = {}
    longest = 0.0
    total = 0.0
    vj = 0.0
    for name, kind, d, g, s, b in switch:
        vd, vg, vs, vb = (column(nets, n) for n in (d, g, s, b))
        across = stress(kind, vd, vg, vs, vb)
        figures[f"v_{name}_v"] = max(across)
        vj = max(vj, junctions(vd, vs, vb))
        for start, end in excursions(time, across, limit + DURATION_FROM_V):
            longest = max(longest, end - start)
            total += end - start
    figures["vmax_v"] = max(v for k, v in figures.items() if k.startswith("v_"))
    figures["vj_max_v"] = vj
    figures["over_longest_ns"] = longest * 1e9
    figures["over_total_ns"] = total * 1e9
    figures["vg_max_v"] = max(column(nets, "vg"))
    figures["ctop_max_v"] = max(column(nets, "ctop"))
    return figures


def judge_mux(nets, mux, limit=RATING_V):
    """mux_vmax_v and the time past the rating, and the worst device with its time."""
    time = nets.get("time")
    if time is None:
        raise StressError("no time column in the mux's waveform data")
    worst = (-1.0, "", 0.0)
    longest = 0.0
    total = 0.0
    vj = 0.0
    for name, kind, d, g, s, b in mux:
        vd, vg, vs, vb = (mux_column(nets, n) for n in (d, g, s, b))
        across = stress(kind, vd, vg, vs, vb)
        i = max(range(len(across)), key=across.__getitem__)
        worst = max(worst, (across[i], name, time[i]))
        vj = max(vj, junctions(vd, vs, vb))
        for start, end in excursions(time, across, limit + DURATION_FROM_V):
            longest = max(longest, end - start)
            total += end - start
    figures = {"mux_vmax_v": worst[0], "mux_vj_max_v": vj, "mux_over_longest_ns": longest * 1e9,
               "mux_over_total_ns": total * 1e9,
               "fel_min_mv": min(mux_column(nets, "fel")) * 1e3}
    return figures, worst[1:]


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "xschem" / "baize_bsw.spice"
    mux_netlist = Path(argv[3]) if len(argv) > 3 else ROOT / "build" / "xschem" / "baize_mux.spice"
    try:
        data = (folder / "stress_nets.txt").read_text()
        switch = devices(netlist.read_text())
        figures = judge(read_nets(data), switch)
        mux_data = (folder / "stress_mux_nets.txt").read_text()
        mux = devices(mux_netlist.read_text(), "the mux")
        mux_figures, (device, at) = judge_mux(read_nets(mux_data), mux)
    except (OSError, StressError) as e:
        print(f"stress_post: {e}", file=sys.stderr)
        return 1
    figures.update(mux_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst mux device: {device} at {at * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
