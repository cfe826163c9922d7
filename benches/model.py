import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chanrun import (ROOT, STORED_STOP_US, Channel, ChannelRunError, bench_main,  # noqa: E402
                     bisect_trip_refined, bracket_pct, env, parse_figures, run_ngspice)

sys.path.insert(0, str(ROOT / "model"))
import baize  # noqa: E402

BLOCKS = ROOT / "benches" / "model_blocks"
CHANNEL = ROOT / "spice" / "baize_channel.spice"

RSOL_CAL = 141e3
COX = {"5p": 5e-12, "8p": 8e-12}
WINDOW = 0.12
REL_TOL = 0.005

# timeline of the logic at the bench's 2 MHz clock: 10 charge cycles
T_CHARGE = 5e-6

# slopes of the node deck, V/us
SLOPES = (0.1, 0.2)

# wire loads of the channel that the block decks place on the same nets
WIRE_NETS = ("sense", "fel", "kel", "fref_i", "kref_i", "fref", "e0", "vbuf")
WIRE_LOAD = re.compile(r"^(cw_\w+)\s+(\w+)\s+vss\s+(\S+)", re.IGNORECASE)

NOISE_LINE = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$")
SAMPLER_GROUPS = ("xcore", "xrefz")
SOURCE_GROUPS = ("xbias", "xisrc")


def wire_loads(text, nets=WIRE_NETS):
    """The channel's wire-load capacitors on `nets`, as deck lines."""
    lines = {}
    for line in text.splitlines():
        m = WIRE_LOAD.match(line.strip())
        if m and m.group(2) in nets:
            lines[m.group(2)] = f"{m.group(1)} {m.group(2)} vss {m.group(3)}"
    missing = [n for n in nets if n not in lines]
    if missing:
        raise ChannelRunError(f"no wire load on {', '.join(missing)} in {CHANNEL.name}")
    return [lines[n] for n in nets]


def block_deck(body, header, netlist, params=None, extra=()):
    """A block deck with the corner's header and cells, its parameters set again before .control."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ChannelRunError("a block deck must begin with its title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    placed = False
    for line in lines[1:]:
        if line.strip().lower() == ".control" and not placed:
            out += list(extra)
            out += [f".param {k}={v:.9g}" for k, v in (params or {}).items()]
            placed = True
        out.append(line)
    if not placed:
        raise ChannelRunError("a block deck must have a .control section")
    return "\n".join(out) + "\n"


def run_deck(text, folder, tag, timeout_s=1800):
    deck = Path(folder) / f"{tag}.sp"
    deck.write_text(text)
    return run_ngspice(deck, folder, timeout_s)


# block figures to parameters

def capacitance(i_slow, i_fast, slope_slow, slope_fast):
    """C from the current of a ramp source at two slopes (V/s) over the same voltage window:
    what does not scale with the slope cancels. i is the current into the source's + pin."""
    if slope_fast == slope_slow:
        raise ValueError("need two slopes")
    c = -(i_fast - i_slow) / (slope_fast - slope_slow)
    if not c > 0:
        raise ChannelRunError(f"node capacitance {c:.4g} F is not positive")
    return c


def noise_groups(text):
    """(total, {instance: V^2}) from the integrated noise of every device (.noise with a summary):
    a device's parts (flicker, thermal, ...) are left out, its total is kept."""
    values = {}
    total = None
    for line in text.splitlines():
        m = NOISE_LINE.match(line.strip())
        if not m:
            continue
        name = m.group(1).lstrip("._")
        try:
            value = float(m.group(2))
        except ValueError:
            raise ChannelRunError(f"noise of {name or 'the total'} is not a number: {m.group(2)!r}")
        if not math.isfinite(value) or value < 0:
            raise ChannelRunError(f"noise of {name or 'the total'} is not valid: {value}")
        if name:
            values[name] = value
        else:
            total = value
    if total is None or not values:
        raise ChannelRunError("the noise run printed no integrated noise")
    groups = {}
    for name, value in values.items():
        # a part is named as its device and a suffix
        cuts = [k for k, ch in enumerate(name) if ch in "._"]
        if any(name[:k] in values for k in cuts):
            continue
        parts = name.split(".")
        group = parts[1] if len(parts) > 2 else "bench"
        groups[group] = groups.get(group, 0.0) + value * value
    summed = math.sqrt(sum(groups.values()))
    if abs(summed - total) > 0.01 * total:
        raise ChannelRunError(f"the devices' noise adds up to {summed:.4g} V, "
                              f"not the total {total:.4g} V")
    return total, groups


def params_from_blocks(fig, vdd, t_charge=T_CHARGE):
    """baize.Params from the figures of the block decks."""
    codes = range(baize.CODES)
    i_ref = [fig["isrc"][f"i_ref_c{c}"] for c in codes]
    i_dec = [fig["isrc"][f"i_dec_c{c}"] for c in codes]
    iu, n0 = baize.fit_line(i_ref)
    h = baize.half_unit(i_dec, i_ref, iu)
    if not 0.25 < h < 0.75:
        raise ChannelRunError(f"half unit {h:.3f} LSB is not a half unit")
    node = fig["node"]
    s_slow, s_fast = (s * 1e6 for s in SLOPES)
    c_ref_node = capacitance(node["inode_ref1"], node["inode_ref2"], s_slow, s_fast)
    c_el = capacitance(node["inode_el1"], node["inode_el2"], s_slow, s_fast)
    refz = fig["refz"]
    if not (refz["rref"] > 0 and refz["cref"] > 0):
        raise ChannelRunError("Rref and Cref must be positive")
    cmp = fig["cmp"]
    if cmp["bracket_ok"] != 1:
        raise ChannelRunError("the comparator decided alike at both ends of its +-40 mV bracket")
    ratio = cmp["vth_v"] / vdd
    if not 0 < ratio < 1:
        raise ChannelRunError(f"threshold {cmp['vth_v']} V at {vdd} V")
    core = fig["core"]
    return baize.Params(
        iu=iu, n0=n0, h=h,
        err_ref=baize.trim_error(i_ref, iu, n0, 0, h),
        err_dec=baize.trim_error(i_dec, iu, n0, 1, h),
        rref=refz["rref"], cref=refz["cref"], c_ref=c_ref_node - refz["cref"], c_el=c_el,
        t_charge=t_charge,
        pedestal=core["pedestal"], droop=core["droop"], buf_offset=core["buf_offset"],
        cmp_offset=cmp["offset_mv"] * 1e-3, vth_ratio=ratio, vdd=vdd)


# decks of the blocks

def block_runs(header, netlist, folder, lev):
    """name -> (deck text, figure names) of every block run that the model needs."""
    loads = wire_loads(CHANNEL.read_text())
    codes = range(baize.CODES)
    node_names = [f"inode_{p}{s}" for p in ("ref", "el") for s in (1, 2)]
    node_names += [f"icore_ref{s}" for s in (1, 2)]

    def deck(name, names, params=None, extra=(), path=None):
        body = (path or BLOCKS / f"{name}.sp").read_text()
        return block_deck(body, header, netlist, params, extra), names

    return {
        "isrc": deck("isrc", [f"i_ref_c{c}" for c in codes] + [f"i_dec_c{c}" for c in codes],
                     {"lev": lev}),
        "refz": deck("refz", ["rref", "cref", "vn2_100hz"], {"lev": lev}),
        "node": deck("node", node_names, None, loads),
        "core": deck("core", ["v_in", "pedestal", "droop", "buf_offset"], {"lev": lev},
                     [x for x in loads if x.split()[1] in ("sense", "vbuf")]),
        "cmp": deck("cmp", ["bracket_ok", "vth_v", "offset_mv"], {"lev": lev},
                    [x for x in loads if x.split()[1] in ("sense", "vbuf")]),
        "noise": deck("noise", ["v_fref"], None, loads),
    }


def run_blocks(runs, folder, runner=run_deck):
    fig, text = {}, {}
    for name, (deck, names) in runs.items():
        out = runner(deck, folder, f"block_{name}")
        fig[name] = parse_figures(out, names)
        text[name] = out
    return fig, text


# transistors

def stored_trip(channel, code, cox, lo, hi, guess=None):
    """(Rtrip, steps, verdict, bracket %) with `code` held, found as the trip bench does."""

    def bead_at(r, **kw):
        run = channel.wake(r, cox, skip=1, code=code, stop_us=STORED_STOP_US, **kw)
        if int(run["code"]) != code:
            raise ChannelRunError(f"stored-code run used code {run['code']}, not {code}")
        return run["bead"] > 0.5

    rtrip, steps, verdict, bracket = bisect_trip_refined(
        lambda r, period: bead_at(r, tpoint_period=period), lo, hi, REL_TOL, guess=guess)
    return rtrip, steps, verdict, bracket_pct(bracket)


def params_figures(params):
    """(name, value) pairs of the model's parameters."""
    err_lsb = max(abs(e) for e in params.err_ref + params.err_dec) / params.iu
    return [
        ("iu_na", params.iu * 1e9), ("n0", params.n0), ("half_lsb", params.h),
        ("trim_err_max_lsb", err_lsb),
        ("rref_k", params.rref / 1e3), ("cref_pf", params.cref * 1e12),
        ("c_ref_pf", params.c_ref * 1e12), ("c_el_pf", params.c_el * 1e12),
        ("pedestal_mv", params.pedestal * 1e3), ("droop_uv", params.droop * 1e6),
        ("buf_offset_mv", params.buf_offset * 1e3), ("cmp_offset_mv", params.cmp_offset * 1e3),
        ("vth_ratio", params.vth_ratio), ("v_trip_mv", baize.level(params) * 1e3),
    ]


def summary(params, code_model, code_tran, trips, noise, ch, rnoise_ratio, temp):
    """(name, value) pairs that the bench prints. trips: cox name -> (model at its own code,
    model at the transistors' code, transistors)."""
    out = [("code_model", code_model), ("code_tran", code_tran)]
    pairs = []
    for name, (model, model_at_tran, tran) in trips.items():
        out += [(f"rtrip_model_{name}_k", model / 1e3),
                (f"rtrip_model_tran_code_{name}_k", model_at_tran / 1e3),
                (f"rtrip_tran_{name}_k", tran / 1e3),
                (f"err_{name}_pct", baize.error_pct(model, tran))]
        pairs.append((model, tran))
    out.append(("trip_err_pct", baize.worst_error_pct(pairs)))

    v_trip = baize.level(params)
    total, groups = noise
    sampler = math.sqrt(sum(groups.get(g, 0.0) for g in SAMPLER_GROUPS))
    source = math.sqrt(sum(groups.get(g, 0.0) for g in SOURCE_GROUPS))
    out += params_figures(params) + [
        ("ch_pf", ch * 1e12),
        ("ktc_uv", sampler * 1e6), ("ktc_ideal_uv", baize.ktc_noise(ch, temp) * 1e6),
        ("chg_noise_uv", source * 1e6), ("noise_uv", total * 1e6),
        ("noise_trip_pct", 100.0 * total / v_trip), ("rnoise_ratio", rnoise_ratio),
    ]
    return out


def print_figures(pairs):
    for name, value in pairs:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def setup():
    """The corner that signoff set: header, netlist, folder, vdd, temperature and job count."""
    return dict(header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                folder=Path(env("SIGNOFF_DIR")), vdd=float(env("SIGNOFF_VDD")),
                temp=float(env("SIGNOFF_TEMP")),
                jobs=max(1, int(os.environ.get("MODEL_JOBS", "2"))))


def calibrate_both(corner):
    """(params, code_tran, figures, texts): the block runs beside one calibrated wake."""
    blocks_dir = corner["folder"] / "blocks"
    blocks_dir.mkdir(parents=True, exist_ok=True)

    # blocks at the corner's nominal threshold
    vdd = corner["vdd"]
    runs = block_runs(corner["header"], corner["netlist"], blocks_dir, baize.threshold(vdd, 7 / 36))
    cal = Channel(corner["folder"] / "cal")
    with ThreadPoolExecutor(max_workers=corner["jobs"]) as pool:
        wake = pool.submit(cal.wake, RSOL_CAL, "5p", skip=0)
        fig, text = run_blocks(runs, blocks_dir)
        code_tran = int(wake.result()["code"])
    return params_from_blocks(fig, vdd), code_tran, fig, text


def noise_figures(fig, text, temp):
    """(noise, ch, rnoise_ratio) for the summary; the poly resistor must make its noise."""
    ch = capacitance(fig["node"]["icore_ref1"], fig["node"]["icore_ref2"],
                     SLOPES[0] * 1e6, SLOPES[1] * 1e6)
    rnoise_ratio = fig["refz"]["vn2_100hz"] / baize.thermal_density(fig["refz"]["rref"], temp)
    if not 0.8 < rnoise_ratio < 1.25:
        raise ChannelRunError(f"the poly reference resistor's noise is {rnoise_ratio:.3g} times "
                              f"4kTR: the noise estimate can't be trusted")
    return noise_groups(text["noise"]), ch, rnoise_ratio


def transistor_trips(corner, code, predicted):
    """{cox name: (Rtrip, steps, verdict)}, one chain a Cox inside the model's window."""

    def chain(name):
        lo, hi = predicted[name] * (1 - WINDOW), predicted[name] * (1 + WINDOW)
        return stored_trip(Channel(corner["folder"] / f"cox_{name}"), code, name, lo, hi,
                           guess=predicted[name])

    names = list(predicted)
    with ThreadPoolExecutor(max_workers=corner["jobs"]) as pool:
        found = dict(zip(names, pool.map(chain, names)))
    for name, (_, _, verdict, _) in found.items():
        if verdict != "inside":
            print(f"model: at Cox {name} the transistors' trip lies {verdict} the model's "
                  f"window (1 +- {WINDOW:.0%}) x {predicted[name]:.6g} Ohm; the bound is printed")
    return found


def main():
    start = time.monotonic()
    corner = setup()
    params, code_tran, fig, text = calibrate_both(corner)
    noise = noise_figures(fig, text, corner["temp"])

    code_model = baize.calibrate(params)
    if code_model != code_tran:
        print(f"model: the model calibrates to code {code_model}, the transistors to "
              f"{code_tran}; the prediction keeps the model's own code")
    predicted = {name: baize.predict(params, cox)[1] for name, cox in COX.items()}
    tran = transistor_trips(corner, code_tran, predicted)
    trips = {name: (predicted[name], baize.predict(params, COX[name], code=code_tran)[1], rtrip)
             for name, (rtrip, _, _, _) in tran.items()}

    print_figures(summary(params, code_model, code_tran, trips, *noise, corner["temp"]))
    # the transistors' trip is the middle of its last bracket, so agreement finer than half
    # the bracket is not resolved
    bracket = max(width for _, _, _, width in tran.values())
    wakes = 1 + sum(steps for _, steps, _, _ in tran.values())
    print_figures([("tran_bracket_pct", bracket), ("wakes", wakes),
                   ("bench_min", (time.monotonic() - start) / 60)])
    return 0


if __name__ == "__main__":
    bench_main(main, "model")
