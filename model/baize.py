import math
from dataclasses import dataclass

K_BOLTZMANN = 1.380649e-23
BITS = 5
CODES = 1 << BITS


@dataclass
class Params:
    """Parameters of the channel at one corner, in SI units, each from a block run."""

    # charge source: I = Iu (N0 + code + h half) + e(code)
    iu: float
    n0: float
    h: float
    err_ref: list
    err_dec: list

    # reference impedance, and what else hangs on each force node while the sampler tracks
    rref: float
    cref: float
    c_ref: float
    c_el: float
    t_charge: float

    # sampler, buffer, threshold and comparator
    pedestal: float
    droop: float
    buf_offset: float
    cmp_offset: float
    vth_ratio: float
    vdd: float


# charge current

def current(iu, n0, code, half=0, h=0.5, err=0.0):
    """I = Iu (N0 + code + h half) + e, h being the half unit in LSB (1/2 by design)."""
    return iu * (n0 + code + h * half) + err


def fit_line(currents):
    """(Iu, N0) of the least-squares line I = Iu (N0 + code) through one current a code."""
    n = len(currents)
    if n < 2:
        raise ValueError("need the current at two codes at least")
    codes = range(n)
    mean_c = sum(codes) / n
    mean_i = sum(currents) / n
    sxx = sum((c - mean_c) ** 2 for c in codes)
    sxy = sum((c - mean_c) * (i - mean_i) for c, i in zip(codes, currents))
    iu = sxy / sxx
    if iu <= 0:
        raise ValueError("the current does not rise with the code")
    return iu, (mean_i - iu * mean_c) / iu


def trim_error(currents, iu, n0, half=0, h=0.5):
    """Measured current a code less the line Iu (N0 + code + h half), in amperes."""
    return [i - current(iu, n0, code, half, h) for code, i in enumerate(currents)]


def half_unit(i_dec, i_ref, iu):
    """The half unit in LSB: the decision's current over the calibration's, a code at a time."""
    if len(i_dec) != len(i_ref) or not i_ref:
        raise ValueError("need both currents at the same codes")
    return sum(d - r for d, r in zip(i_dec, i_ref)) / (len(i_ref) * iu)


def charge(params, code, half):
    """The charge current at `code`: calibration (half 0) or decision (half 1)."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    err = params.err_dec[code] if half else params.err_ref[code]
    return current(params.iu, params.n0, code, half, params.h, err)


# electrode and reference at the end of the charge

def settle(i, r, c, t):
    """V = I R (1 - exp(-t / (R C)))."""
    return i * r * (1.0 - math.exp(-t / (r * c)))


# threshold and decision

def threshold(vdd, ratio):
    return ratio * vdd


def trip_level(vth, cmp_offset, pedestal, droop, buf_offset):
    """The sensed voltage at which the comparator turns: vbuf = v + pedestal + droop + buffer
    offset against vth + comparator offset."""
    return vth + cmp_offset - pedestal - droop - buf_offset


def level(params):
    vth = threshold(params.vdd, params.vth_ratio)
    return trip_level(vth, params.cmp_offset, params.pedestal, params.droop, params.buf_offset)


# trim search

def sar(above, bits=BITS):
    """The code as the logic finds it: each trial bit is kept while above(code) is false
    (vbuf below vth), most significant bit first."""
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if not above(trial):
            code = trial
    return code


def v_ref(params, code):
    return settle(charge(params, code, 0), params.rref, params.cref + params.c_ref,
                  params.t_charge)


def calibrate(params):
    v = level(params)
    return sar(lambda code: v_ref(params, code) > v)


# trip resistance

def trip_resistance(i, c, t, v, rel_tol=1e-10):
    """Rsol for which settle(i, Rsol, c, t) = v."""
    if i <= 0 or c <= 0 or t <= 0 or v <= 0:
        raise ValueError("need positive current, capacitance, time and level")
    # as Rsol grows the charge only integrates: I t / C bounds the voltage
    if v >= i * t / c:
        raise ValueError(f"level {v:.4g} V is out of reach: I t / C = {i * t / c:.4g} V")
    lo = v / i
    hi = 2.0 * lo
    while settle(i, hi, c, t) < v:
        hi *= 2.0
    while hi - lo > rel_tol * lo:
        mid = 0.5 * (lo + hi)
        if settle(i, mid, c, t) < v:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def predict(params, cox, code=None):
    """(code, Rtrip) at Cox: the calibrated code, or the one given, held in the decision."""
    if code is None:
        code = calibrate(params)
    i = charge(params, code, 1)
    return code, trip_resistance(i, cox + params.c_el, params.t_charge, level(params))


# noise

def ktc_noise(c, temp_c):
    """sqrt(k T / C) in volts."""
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / c)


def thermal_density(r, temp_c):
    """4 k T R in V^2/Hz."""
    return 4.0 * K_BOLTZMANN * (temp_c + 273.15) * r


# agreement

def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("the transistors' trip must be positive")
    return 100.0 * abs(model - transistors) / transistors


def worst_error_pct(pairs):
    """The largest |model - transistors| / transistors in percent over (model, transistors)."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no pair to compare")
    return max(error_pct(m, t) for m, t in pairs)
