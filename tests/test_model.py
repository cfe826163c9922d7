import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import baize  # noqa: E402
import model  # noqa: E402
from chanrun import ChannelRunError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def params(**kw):
    base = dict(iu=100e-9, n0=20.0, h=0.5, err_ref=[0.0] * 32, err_dec=[0.0] * 32,
                rref=140e3, cref=6.5e-12, c_ref=2.9e-12, c_el=2.9e-12, t_charge=5e-6,
                pedestal=0.0, droop=0.0, buf_offset=0.0, cmp_offset=0.0, vth_ratio=0.2, vdd=1.8)
    base.update(kw)
    return baize.Params(**base)


# charge current

def test_current_known_answer():
    assert baize.current(100e-9, 21, 12) == pytest.approx(3.3e-6)
    # the half unit adds half a unit, not a whole one
    assert baize.current(100e-9, 21, 12, half=1) == pytest.approx(3.35e-6)
    assert baize.current(100e-9, 21, 12, half=1, h=0.52, err=1e-9) == pytest.approx(3.353e-6)


def test_fit_line_and_trim_error():
    iu, n0 = 76e-9, 21.0
    currents = [iu * (n0 + c) for c in range(32)]
    currents[16] += 0.3 * iu
    fit_iu, fit_n0 = baize.fit_line(currents)
    assert fit_iu == pytest.approx(iu, rel=2e-3)
    assert fit_n0 == pytest.approx(n0, abs=0.02)
    err = baize.trim_error(currents, fit_iu, fit_n0)
    assert err[16] / fit_iu == pytest.approx(0.3, abs=0.02)
    assert max(abs(e) for k, e in enumerate(err) if k != 16) / fit_iu < 0.02


def test_fit_line_needs_a_rising_current():
    with pytest.raises(ValueError):
        baize.fit_line([3e-6 - 1e-8 * c for c in range(32)])
    with pytest.raises(ValueError):
        baize.fit_line([1e-6])


def test_half_unit():
    i_ref = [1e-6 + 1e-7 * c for c in range(32)]
    assert baize.half_unit([i + 0.05e-6 for i in i_ref], i_ref, 1e-7) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        baize.half_unit(i_ref[:4], i_ref, 1e-7)


def test_charge_picks_the_path_and_its_error():
    p = params(err_ref=[1e-9] * 32, err_dec=[-2e-9] * 32)
    assert baize.charge(p, 12, 0) == pytest.approx(100e-9 * 32 + 1e-9)
    assert baize.charge(p, 12, 1) == pytest.approx(100e-9 * 32.5 - 2e-9)
    with pytest.raises(ValueError):
        baize.charge(p, 32, 0)


# settling

def test_settle_known_answers():
    i, r, c = 2.5e-6, 140e3, 9e-12
    # one time constant: 1 - 1/e of I R
    assert baize.settle(i, r, c, r * c) == pytest.approx(i * r * (1 - math.exp(-1)))
    assert baize.settle(i, r, c, 3 * r * c) == pytest.approx(0.35 * 0.950213, rel=1e-5)
    # long after: I R, and early on: I t / C
    assert baize.settle(i, r, c, 1e-3) == pytest.approx(i * r)
    assert baize.settle(i, r, c, 1e-9) == pytest.approx(i * 1e-9 / c, rel=1e-3)


# threshold and trip level

def test_trip_level_signs():
    vth = baize.threshold(1.8, 7 / 36)
    assert vth == pytest.approx(0.35)
    # vbuf = v + pedestal + droop + offset turns at vth + comparator offset
    got = baize.trip_level(vth, cmp_offset=2e-3, pedestal=-1e-3, droop=-0.1e-3, buf_offset=0.5e-3)
    assert got == pytest.approx(0.3526)


def test_level_of_params():
    p = params(vth_ratio=0.2, vdd=1.8, cmp_offset=1e-3, pedestal=-0.5e-3, droop=0, buf_offset=0)
    assert baize.level(p) == pytest.approx(0.3615)


# trim search

def test_sar_hand_worked():
    trials = []

    def above(code):
        trials.append(code)
        return 0.010 * code > 0.125

    assert baize.sar(above) == 12
    assert trials == [16, 8, 12, 14, 13]


def test_sar_ends():
    assert baize.sar(lambda code: False) == 31
    assert baize.sar(lambda code: True) == 0


def test_calibrate_is_the_largest_code_below_the_level():
    p = params()
    v = baize.level(p)
    code = baize.calibrate(p)
    assert baize.v_ref(p, code) <= v < baize.v_ref(p, code + 1)
    # a higher threshold needs more current
    assert baize.calibrate(params(vth_ratio=0.21)) > code


# trip solve

def test_trip_resistance_inverts_settle():
    i, c, t = 3.2e-6, 7.9e-12, 5e-6
    r = baize.trip_resistance(i, c, t, 0.35)
    assert baize.settle(i, r, c, t) == pytest.approx(0.35, rel=1e-9)
    # with a small capacitance the trip is V / I
    assert baize.trip_resistance(i, 1e-15, t, 0.35) == pytest.approx(0.35 / i, rel=1e-6)


def test_trip_resistance_out_of_reach():
    with pytest.raises(ValueError):
        baize.trip_resistance(1e-6, 10e-12, 5e-6, 0.6)
    with pytest.raises(ValueError):
        baize.trip_resistance(0.0, 10e-12, 5e-6, 0.3)


def test_predict_uses_the_half_unit_and_cox():
    p = params()
    code, r5 = baize.predict(p, 5e-12)
    i = 100e-9 * (20 + code + 0.5)
    assert r5 == pytest.approx(baize.trip_resistance(i, 5e-12 + 2.9e-12, 5e-6, baize.level(p)))
    _, r8 = baize.predict(p, 8e-12)
    assert r8 > r5
    # a code given is held
    assert baize.predict(p, 5e-12, code=code + 1)[1] < r5


# noise

def test_ktc_noise():
    assert baize.ktc_noise(2.5e-12, 27) == pytest.approx(40.7e-6, rel=2e-3)
    assert baize.thermal_density(141e3, 27) == pytest.approx(2.337e-15, rel=1e-3)


# agreement

def test_error_against_the_transistors():
    assert baize.error_pct(105, 100) == pytest.approx(5.0)
    assert baize.error_pct(100, 105) == pytest.approx(100 * 5 / 105)


@pytest.mark.parametrize("pairs", [[(100, 105), (100, 90)], [(100, 90), (100, 105)]])
def test_worst_error_either_order(pairs):
    assert baize.worst_error_pct(pairs) == pytest.approx(100 * 10 / 90)


def test_worst_error_needs_a_pair():
    with pytest.raises(ValueError):
        baize.worst_error_pct([])


# the bench's parsing

CHANNEL_TEXT = """xcore vdd vss en ib_ota c_smp sense vbuf baize_core
cw_sense sense vss 40f  $ sense mux
cw_kel   kel   vss 250f
cw_fel   fel   vss 240f
cw_frefi fref_i vss 230f
cw_krefi kref_i vss 220f
cw_fref  fref  vss 30f
cw_e0    e0    vss 60f
cw_e1    e1    vss 61f
cw_vbuf  vbuf  vss 20f  $ to the comparator
cw_vth   vth   vss 20f
"""


def test_wire_loads():
    got = model.wire_loads(CHANNEL_TEXT)
    assert got == ["cw_sense sense vss 40f", "cw_fel fel vss 240f", "cw_kel kel vss 250f",
                   "cw_frefi fref_i vss 230f", "cw_krefi kref_i vss 220f",
                   "cw_fref fref vss 30f", "cw_e0 e0 vss 60f", "cw_vbuf vbuf vss 20f"]
    with pytest.raises(ChannelRunError):
        model.wire_loads(CHANNEL_TEXT.replace("cw_e0", "* cw_e0"))


def test_wire_loads_of_the_channel():
    assert len(model.wire_loads(model.CHANNEL.read_text())) == len(model.WIRE_NETS)


def test_block_deck_assembly():
    body = "* title\nv1 a 0 1\n.param lev=0.35\n.control\nop\n.endc\n.end\n"
    lines = model.block_deck(body, "/h.spice", "/n.spice", {"lev": 0.3}, ["cw x vss 1f"]).split("\n")
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    # the value set again comes after the deck's own, so ngspice keeps it
    assert lines.index(".param lev=0.3") > lines.index(".param lev=0.35")
    assert lines.index("cw x vss 1f") < lines.index(".control")
    with pytest.raises(ChannelRunError):
        model.block_deck("v1 a 0 1\n.control\n.endc\n", "h", "n")
    with pytest.raises(ChannelRunError):
        model.block_deck("* t\nv1 a 0 1\n.end\n", "h", "n")


def test_capacitance_from_two_slopes():
    c, i0 = 9.3e-12, 2.5e-6
    s1, s2 = 0.1e6, 0.2e6
    # current into the source's + pin: the node takes C s, the source current pushes i0 back
    i1, i2 = i0 - c * s1, i0 - c * s2
    assert model.capacitance(i1, i2, s1, s2) == pytest.approx(c)
    with pytest.raises(ChannelRunError):
        model.capacitance(i2, i1, s1, s2)
    with pytest.raises(ValueError):
        model.capacitance(i1, i2, s1, s1)


def test_noise_groups():
    total, groups = model.noise_groups((CASES / "model_noise.txt").read_text())
    assert total == pytest.approx(50e-6)
    assert groups["xcore"] == pytest.approx(30e-6 ** 2)
    assert groups["xrefz"] == pytest.approx(20e-6 ** 2 + 10e-6 ** 2)
    assert groups["xisrc"] == pytest.approx(30e-6 ** 2)
    assert groups["bench"] == pytest.approx(0.0)


@pytest.mark.parametrize("edit", [
    ("onoise_total = 5.000000e-05", "onoise_total = 6.000000e-05"),
    ("onoise_total = 5.000000e-05", ""),
    ("= 3.000000e-05", "= nan"),
    ("= 3.000000e-05", "= abc"),
])
def test_noise_groups_garbled_fails(edit):
    text = (CASES / "model_noise.txt").read_text().replace(*edit)
    with pytest.raises(ChannelRunError):
        model.noise_groups(text)


def block_figures():
    iu, n0 = 76e-9, 21.0
    isrc = {f"i_ref_c{c}": iu * (n0 + c) for c in range(32)}
    isrc.update({f"i_dec_c{c}": iu * (n0 + c + 0.52) for c in range(32)})
    # 9.4 pF on the reference node, 2.9 pF on the electrode node, 2.8 pF at the core
    node = {"inode_ref1": 2.5e-6 - 9.4e-12 * 1e5, "inode_ref2": 2.5e-6 - 9.4e-12 * 2e5,
            "inode_el1": 2.5e-6 - 2.9e-12 * 1e5, "inode_el2": 2.5e-6 - 2.9e-12 * 2e5,
            "icore_ref1": -2.8e-12 * 1e5, "icore_ref2": -2.8e-12 * 2e5}
    return {
        "isrc": isrc, "node": node,
        "refz": {"rref": 141e3, "cref": 6.5e-12, "vn2_100hz": 2.337e-15},
        "core": {"v_in": 0.35, "pedestal": -0.5e-3, "droop": -16e-6, "buf_offset": 50e-6},
        "cmp": {"bracket_ok": 1, "vth_v": 0.3547, "offset_mv": 0.12},
    }


def test_params_from_blocks():
    p = model.params_from_blocks(block_figures(), 1.8)
    assert p.iu == pytest.approx(76e-9)
    assert p.n0 == pytest.approx(21.0)
    assert p.h == pytest.approx(0.52)
    assert max(abs(e) for e in p.err_ref + p.err_dec) < 1e-15
    assert p.cref == pytest.approx(6.5e-12)
    assert p.c_ref == pytest.approx(2.9e-12)
    assert p.c_el == pytest.approx(2.9e-12)
    assert p.cmp_offset == pytest.approx(0.12e-3)
    assert p.vth_ratio == pytest.approx(0.3547 / 1.8)
    assert p.pedestal == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("block,name,value", [
    ("cmp", "bracket_ok", 0),
    ("refz", "rref", -1.0),
    ("node", "inode_el2", 2.5e-6),
])
def test_params_from_bad_blocks_fail(block, name, value):
    fig = block_figures()
    fig[block][name] = value
    with pytest.raises(ChannelRunError):
        model.params_from_blocks(fig, 1.8)


def test_params_without_half_unit_fail():
    fig = block_figures()
    fig["isrc"].update({f"i_dec_c{c}": fig["isrc"][f"i_ref_c{c}"] for c in range(32)})
    with pytest.raises(ChannelRunError):
        model.params_from_blocks(fig, 1.8)


def test_run_blocks_missing_or_garbled_figure_fails(tmp_path):
    runs = {"refz": ("* deck", ["rref", "cref", "vn2_100hz"])}
    good = "rref = 140996\ncref = 6.5e-12\nvn2_100hz = 2.337e-15\n"
    fig, _ = model.run_blocks(runs, tmp_path, runner=lambda deck, folder, tag: good)
    assert fig["refz"]["cref"] == pytest.approx(6.5e-12)
    for bad in (good.replace("cref = 6.5e-12\n", ""), good.replace("6.5e-12", "nan"),
                good.replace("6.5e-12", "")):
        with pytest.raises(ChannelRunError):
            model.run_blocks(runs, tmp_path, runner=lambda deck, folder, tag, b=bad: b)


def summary_of(trips):
    p = params()
    noise = (50e-6, {"xcore": 30e-6 ** 2, "xrefz": 20e-6 ** 2, "xisrc": 30e-6 ** 2})
    return dict(model.summary(p, 12, 12, trips, noise, 2.8e-12, 1.0, 27))


@pytest.mark.parametrize("order", [("5p", "8p"), ("8p", "5p")])
def test_summary_worst_of_either_cox(order):
    values = {"5p": (141e3, 141e3, 140e3), "8p": (150e3, 150e3, 144e3)}
    got = summary_of({k: values[k] for k in order})
    assert got["err_5p_pct"] == pytest.approx(100 / 140)
    assert got["err_8p_pct"] == pytest.approx(100 * 6 / 144)
    assert got["trip_err_pct"] == pytest.approx(100 * 6 / 144)
    assert got["ktc_uv"] == pytest.approx(math.sqrt(30 ** 2 + 20 ** 2))
    assert got["chg_noise_uv"] == pytest.approx(30)
    assert got["rtrip_tran_8p_k"] == pytest.approx(144)
