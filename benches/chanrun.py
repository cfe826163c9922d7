import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STROBE_DT_NS = 0.5
# valid rises 19.75 us (stored code) or 54.75 us (calibrated) after en, which rises at 1 us,
# and the figures are read 0.2 us after it
STORED_STOP_US = 21.5
WAKE_STOP_US = 56.5
# longest step outside the fine windows: 50 ns moves the held voltages by under 0.05 mV
# against 10 ns (make step-record)
MAX_STEP = "50n"


class ChannelRunError(RuntimeError):
    pass


class BracketReversed(ChannelRunError):
    """The last bracket decided again the other way at one end (end), after steps decisions."""

    def __init__(self, message, end, steps):
        super().__init__(message)
        self.end = end
        self.steps = steps


def parse_figures(text, names):
    """The figures `names` from lines `name = number`, the last of each name winning."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise ChannelRunError(f"figure {name} missing from the run's output")
        try:
            value = float(found[name])
        except ValueError:
            raise ChannelRunError(f"figure {name} is not a number: {found[name]!r}")
        if not math.isfinite(value):
            raise ChannelRunError(f"figure {name} is not finite: {found[name]!r}")
        out[name] = value
    return out


def secant_root(a, b):
    """Rsol where the held margin crosses zero, on the line through the points a and b, each
    (r, margin); None unless the margin rises with r, as the held voltage does."""
    (ra, ma), (rb, mb) = a, b
    if None in (ma, mb) or ra == rb:
        return None
    slope = (mb - ma) / (rb - ra)
    if not slope > 0:
        return None
    root = ra - ma / slope
    return root if root > 0 else None


def bisect_trip(decide, lo, hi, rel_tol, redecide=None, guess=None, first_step=None,
                margin=None):
    """(trip, steps, verdict, bracket) where decide(r) turns from no bead to bead.

    With a guess, the bracket is found by steps from the guess that double (first_step, by
    default twice rel_tol), in place of deciding both ends of [lo, hi] first.

    margin(r), where given, is the held voltage less the threshold of a point already decided.
    Decisions alone set the bracket; the margins only choose where to decide next: past the
    zero that the last two points point to, and, in a bracket over four times rel_tol, just
    either side of the zero between its ends. The comparator's offset moves the trip off that
    zero, and bisection takes over wherever a probe halves nothing."""
    if lo <= 0 or hi <= lo:
        raise ValueError("need 0 < lo < hi")
    if guess is not None and not lo < guess < hi:
        raise ValueError("the guess must lie inside (lo, hi)")
    steps = 0

    def held(r):
        return (r, margin(r)) if margin else (r, None)

    if guess is None:
        # a trip outside [lo, hi] is returned as that end, a bound and not a measurement
        at_lo = decide(lo)
        steps += 1
        if at_lo:
            return lo, steps, "below", (lo, lo)
        at_hi = decide(hi)
        steps += 1
        if not at_hi:
            return hi, steps, "above", (hi, hi)
    else:
        step = first_step if first_step is not None else 2 * rel_tol
        if step <= 0:
            raise ValueError("the first step must be positive")
        near = guess
        bead = decide(near)
        steps += 1
        before = None
        # no bead: the trip lies above, so step up until a bead; a bead: step down; each step
        # doubles the distance from the guess
        while True:
            if not bead:
                far = guess * (1 + (step if near == guess else 2 * (near / guess - 1)))
            else:
                far = guess / (1 + (step if near == guess else 2 * (guess / near - 1)))
            root = secant_root(held(before), held(near)) if before is not None else None
            if root is not None and (root > near if not bead else root < near):
                # just past the zero that the last two points point to
                far = max(root * (1 + 0.5 * rel_tol), near * (1 + rel_tol)) if not bead else \
                    min(root / (1 + 0.5 * rel_tol), near / (1 + rel_tol))
            far = min(far, hi) if not bead else max(far, lo)
            at_far = decide(far)
            steps += 1
            if at_far != bead:
                lo, hi = (near, far) if not bead else (far, near)
                break
            if far in (lo, hi):
                # the trip lies outside the window: that end is a bound
                return far, steps, ("above" if not bead else "below"), (far, far)
            before, near = near, far
    halved = True
    while (hi - lo) > rel_tol * 0.5 * (hi + lo):
        width = hi - lo
        root = secant_root(held(lo), held(hi)) if margin and halved else None
        if root is not None and lo < root < hi and width > 4 * rel_tol * 0.5 * (hi + lo):
            # just below and just above the zero, each while it still narrows the bracket
            # a probe within a tenth of rel_tol of an end would decide that end again
            for probe in (root / (1 + 0.5 * rel_tol), root * (1 + 0.5 * rel_tol)):
                inside = lo * (1 + 0.1 * rel_tol) < probe < hi / (1 + 0.1 * rel_tol)
                if inside and (hi - lo) > rel_tol * 0.5 * (hi + lo):
                    if decide(probe):
                        hi = probe
                    else:
                        lo = probe
                    steps += 1
        else:
            mid = 0.5 * (lo + hi)
            if decide(mid):
                hi = mid
            else:
                lo = mid
            steps += 1
        halved = (hi - lo) <= 0.5 * width

    # both ends of the last bracket are decided again, and a reversal fails the run
    again = redecide or decide
    again_lo = again(lo)
    again_hi = again(hi)
    steps += 2
    if again_lo or not again_hi:
        message = (f"decided again, the last bracket reversed: bead = {int(again_lo)} at "
                   f"{lo:.6g} Ohm, bead = {int(again_hi)} at {hi:.6g} Ohm")
        if again_lo and not again_hi:
            raise ChannelRunError(message)
        raise BracketReversed(message, lo if again_lo else hi, steps)
    return 0.5 * (lo + hi), steps, "inside", (lo, hi)


# ring periods of the fine-step windows, each deciding again the last bracket of the one before
FINE_PERIODS = ("0.9n", "0.45n", "0.225n")


def bisect_trip_refined(decide_at, lo, hi, rel_tol, guess=None, periods=FINE_PERIODS,
                        margins=False):
    """bisect_trip with decide_at(r, period), its last bracket decided again at the next shorter
    period. An end that reverses lies within the longer period's resolution of the trip, so the
    search starts again from it at the shorter period; a reversal at the last pair fails.
    With margins, decide_at returns (bead, held margin) and the margins guide the search."""
    known = {}

    def run(r, period):
        if (r, period) not in known:
            out = decide_at(r, period)
            if margins:
                bead, held = out
                known[(r, period)] = (bool(bead), float(held))
            else:
                known[(r, period)] = (bool(out), None)
        return known[(r, period)]

    steps = 0
    first_step = None
    for coarse, fine in zip(periods, periods[1:]):
        try:
            rtrip, used, verdict, bracket = bisect_trip(
                lambda r, p=coarse: run(r, p)[0], lo, hi, rel_tol,
                redecide=lambda r, p=fine: run(r, p)[0], guess=guess, first_step=first_step,
                margin=(lambda r, p=coarse: run(r, p)[1]) if margins else None)
            return rtrip, steps + used, verdict, bracket
        except BracketReversed as e:
            steps += e.steps
            last = e
            print(f"{e}; searching again from {e.end:.6g} Ohm at {fine}", file=sys.stderr)
            # the trip lies within the last bracket's width of the end that reversed
            guess = e.end if lo < e.end < hi else None
            first_step = rel_tol
    raise ChannelRunError(f"{last} at the shortest period, {periods[-1]}")


def bracket_pct(bracket):
    """Width of a bracket (lo, hi) in percent of its middle; 0 for a bound (lo == hi)."""
    lo, hi = bracket
    if lo <= 0 or hi < lo:
        raise ValueError("need 0 < lo <= hi")
    return 100.0 * (hi - lo) / (0.5 * (hi + lo))


def ngspice_faults(text):
    """The lines of an ngspice log that void its figures: failed measures and errors."""
    return [line.strip() for line in text.splitlines()
            if line.rstrip().endswith("failed!") or line.lstrip().startswith("Error")]


def run_ngspice(deck, folder, timeout_s):
    """stdout of `ngspice -b deck`, its log written beside it; any fault fails the run."""
    deck = Path(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ChannelRunError(f"{deck.name}: ngspice timed out after {timeout_s} s")
    log = deck.with_suffix(".log")
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ChannelRunError(f"{deck.name}: ngspice exit {proc.returncode}; see {log}")
    # a failed measure exits 0 and leaves the variables of a loop at their last values
    faults = ngspice_faults(proc.stdout + proc.stderr)
    if faults:
        raise ChannelRunError(f"{deck.name}: {faults[0]} ({len(faults)} in all); see {log}")
    return proc.stdout


def trip_error_pct(rtrip, rref):
    """Trip error in percent of Rref, positive above it."""
    if rref <= 0:
        raise ValueError("Rref must be positive")
    return 100.0 * (rtrip / rref - 1.0)


def code_of(bits):
    """The trim code from its bits, least significant first (tr0..tr4)."""
    return sum((1 << i) for i, b in enumerate(bits) if b)


def check_strobe_step(run):
    # a decision taken across a coarse step in the comparator's regeneration is not trusted,
    # nor one the latch had not reached when the fine window closed
    if run["strobe_dt_ns"] > STROBE_DT_NS:
        raise ChannelRunError(f"time step {run['strobe_dt_ns']:.3g} ns after a strobe edge, "
                              f"more than {STROBE_DT_NS} ns")
    if run["unresolved"] != 0:
        raise ChannelRunError(f"the latch had not decided when the fine window closed after "
                              f"{run['unresolved']:g} strobe edge(s)")


def bench_main(main, name):
    try:
        sys.exit(main())
    except ChannelRunError as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ChannelRunError(f"${name} is not set: run this bench through signoff")
    return value


def spice_number(text):
    """A SPICE value with an engineering suffix ('7p', '141k', '2.5meg') as a float."""
    m = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*([a-z]*)\s*", text.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = m.group(2)
    if suffix not in scale:
        raise ValueError(f"unknown suffix in {text!r}")
    return float(m.group(1)) * scale[suffix]


WAKE_DECK = """* {title}
.include {header}
{overrides}
.include {netlist}
.include {root}/spice/baize_logic_cosim.spice
.include {root}/spice/baize_channel.spice
.param rsol={rsol} cox={cox} skip={skip} code={code}
.include {root}/benches/wake.inc
.include {root}/benches/{steps}
.param tpoint_period={tpoint_period}
{window}
.option num_threads=1
.include {root}/benches/solver.inc
.tran 10n {stop}u 0 {max_step}
.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]
let points = length(time)
meas tran t_en    when v(en) = vmid rise=1
meas tran t_valid when v(valid) = vmid rise=1
meas tran t_strobe_last when v(xch.c_strobe) = vmid rise=last
let t_look = t_valid + 0.2u
let t_held = t_strobe_last - 0.1u
meas tran v_bead find v(bead) at=t_look
meas tran v_held find v(xch.vbuf) at=t_held
meas tran v_thr find v(xch.vth) at=t_held
meas tran v_t0 find v(tr0) at=t_look
meas tran v_t1 find v(tr1) at=t_look
meas tran v_t2 find v(tr2) at=t_look
meas tran v_t3 find v(tr3) at=t_look
meas tran v_t4 find v(tr4) at=t_look
let bead = v_bead gt vmid
let code = (v_t0 gt vmid) + 2*(v_t1 gt vmid) + 4*(v_t2 gt vmid) + 8*(v_t3 gt vmid) + 16*(v_t4 gt vmid)
let t_valid_us = (t_valid - t_en)*1e6

.include {root}/benches/strobe_check.ctl
echo "bead = $&bead"
echo "code = $&code"
echo "t_valid_us = $&t_valid_us"
echo "vhold = $&v_held"
echo "vthr = $&v_thr"
echo "strobe_dt_ns = $&strobe_dt_ns"
echo "unresolved = $&unresolved"
echo "t_dec_ns = $&t_dec_ns"
echo "points = $&points"
.endc
.end
"""

SCAN_DECK = """* {title}
.include {header}
{overrides}
.include {netlist}
.include {root}/spice/baize_logic_cosim.spice
.include {root}/spice/baize_channel.spice
.param cox={cox} code={code}
.include {root}/benches/strobe_steps.inc
.param tpoint_period={tpoint_period}
.option num_threads=1
.include {root}/benches/solver.inc
vsup vdd 0 {{vdd}}
ven  en_s  0 pwl(0 0 1u 0 1.002u {{vdd}})
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {{vdd}} 0.25u 2n 2n 248n 500n)
rclk clk_s clk 1k
vhi hi_s 0 {{vdd}}
rscan hi_s scan 1k
rskip hi_s cal_skip 1k
vti0 ti0_s 0 {{vdd*floor(code - 2*floor(code/2))}}
vti1 ti1_s 0 {{vdd*floor(floor(code/2) - 2*floor(code/4))}}
vti2 ti2_s 0 {{vdd*floor(floor(code/4) - 2*floor(code/8))}}
vti3 ti3_s 0 {{vdd*floor(floor(code/8) - 2*floor(code/16))}}
vti4 ti4_s 0 {{vdd*floor(floor(code/16) - 2*floor(code/32))}}
rti0 ti0_s ti0 1k
rti1 ti1_s ti1 1k
rti2 ti2_s ti2 1k
rti3 ti3_s ti3 1k
rti4 ti4_s ti4 1k
{electrodes}
xch vdd 0 en clk e0 e1 e2 e3 e4 e5 e6 e7 scan cal_skip ti0 ti1 ti2 ti3 ti4
+ bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4 baize_channel
.tran 10n {stop}u 0 {max_step}
.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]
meas tran t_rise when v(xch.c_strobe) = vmid rise={k}
meas tran t_fall when v(xch.c_strobe) = vmid fall={k}
let t_look = t_fall + 0.2u
let t_held = t_rise - 0.1u
meas tran v_bead find v(bead{index}) at=t_look
meas tran v_held find v(xch.vbuf) at=t_held
meas tran v_thr find v(xch.vth) at=t_held
let bead = v_bead gt vmid

.include {root}/benches/strobe_check.ctl
echo "bead = $&bead"
echo "vhold = $&v_held"
echo "vthr = $&v_thr"
echo "strobe_dt_ns = $&strobe_dt_ns"
echo "unresolved = $&unresolved"
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
"""

# a stored-code scan wake reaches electrode k's strobe this long after the start
SCAN_FIRST_STOP_US = 22.5
SCAN_CONV_US = 7.0


def electrode_lines(rsol, cox):
    """Deck lines of the eight electrodes: rsol[k] in Ohm, None for an open one."""
    if len(rsol) != 8:
        raise ValueError("eight electrodes")
    lines = []
    for k, r in enumerate(rsol):
        if r is None:
            lines.append(f"* e{k} open")
            continue
        if r <= 0:
            raise ValueError(f"e{k}: resistance must be positive")
        lines.append(f"r{k} e{k} 0 {r:.6g}")
        lines.append(f"c{k} e{k} 0 {{cox}}")
    return "\n".join(lines)


REFZ_DECK = """* refz: Rref at the corner
.include {header}
{overrides}
.include {netlist}
.option num_threads=1
* Cref is open at dc, and 0.35 V is the level at which calibration uses Rref
vp p 0 0.35
xr p 0 baize_refz
.control
set num_threads=1
op
let rref = 0.35 / (-i(vp))
echo "rref = $&rref"
.endc
.end
"""


def overrides(vdd=None, temp=None):
    """Deck lines that replace the header's supply and temperature (ngspice keeps the last)."""
    lines = ["* supply and temperature of the corner unless replaced below"]
    if vdd is not None:
        lines.append(f".param vdd={vdd:.6g}")
    if temp is not None:
        lines.append(f".temp {temp:.6g}")
    return "\n".join(lines)


class Channel:
    """Runs of the whole channel at the corner that signoff set for this command."""

    def __init__(self, folder=None, timeout_s=3600):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.folder = Path(folder or env("SIGNOFF_DIR"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout_s = timeout_s
        self.count = 0

    def _run(self, text, names, tag):
        self.count += 1
        deck = self.folder / f"{self.count:02d}_{tag}.sp"
        deck.write_text(text)
        return parse_figures(run_ngspice(deck, self.folder, self.timeout_s), names)

    def wake(self, rsol, cox, skip=0, code=0, stop_us=WAKE_STOP_US, vdd=None, temp=None,
             tpoint_period="0.9n", max_step=MAX_STEP, window=None, steps="strobe_steps.inc"):
        """bead, code, t_valid_us, vhold and the threshold vthr (0.1 us before the last strobe),
        the step checks and
        the points; window in place of strobe_steps.inc's own where given, steps another file
        of fine windows in benches/."""
        text = WAKE_DECK.format(title=f"wake rsol={rsol:.6g} skip={skip} code={code}",
                                header=self.header, overrides=overrides(vdd, temp),
                                netlist=self.netlist, root=ROOT,
                                rsol=f"{rsol:.6g}", cox=cox, skip=skip, code=code,
                                tpoint_period=tpoint_period, stop=stop_us, max_step=max_step,
                                steps=steps,
                                window=f".param tpoint_window={window}" if window else "")
        names = ["bead", "code", "t_valid_us", "vhold", "vthr", "strobe_dt_ns", "unresolved",
                 "points"]
        run = self._run(text, names, f"wake_s{skip}")
        check_strobe_step(run)
        return run

    def scan_wake(self, rsol, cox, code, index, tpoint_period="0.9n"):
        """bead, vhold, vthr and the step checks of electrode `index` in a stored-code scan wake."""
        if not 0 <= index < 8:
            raise ValueError("electrode index 0 to 7")
        stop = SCAN_FIRST_STOP_US + SCAN_CONV_US * index
        text = SCAN_DECK.format(title=f"scan wake e{index} code={code}", header=self.header,
                                overrides=overrides(), netlist=self.netlist, root=ROOT,
                                cox=cox, code=code, tpoint_period=tpoint_period,
                                electrodes=electrode_lines(rsol, cox), stop=f"{stop:g}",
                                k=index + 1, index=index, max_step=MAX_STEP)
        run = self._run(text, ["bead", "vhold", "vthr", "strobe_dt_ns", "unresolved"],
                        f"scan_e{index}")
        check_strobe_step(run)
        return run

    def rref(self, temp=None):
        text = REFZ_DECK.format(header=self.header, overrides=overrides(None, temp),
                                netlist=self.netlist)
        return self._run(text, ["rref"], "rref")["rref"]
