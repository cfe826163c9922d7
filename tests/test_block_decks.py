import math
from pathlib import Path

import pytest
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BLOCKS = CASES / "stub_blocks.spice"
LOOP = CASES / "stub_core_ac.spice"
HOLD = CASES / "stub_core_hold.spice"


def run_deck(deck_name, tmp_path, params, core=LOOP):
    text = (ROOT / "benches" / deck_name).read_text()
    lines = text.replace(".include benches/", f".include {ROOT / 'benches'}/").splitlines()
    head = [f".include {BLOCKS}", f".include {core}",
            ".param " + " ".join(f"{k}={v}" for k, v in params.items())]
    deck = tmp_path / deck_name
    deck.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    return run_ngspice(deck, tmp_path)


def two_pole(a0, f1, f2):
    def gain(f):
        return a0 / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))

    lo, hi = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if gain(mid) > 1 else (lo, mid)
    fu = math.sqrt(lo * hi)
    pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return 20 * math.log10(a0), fu, pm


# ota_ac

BASE = dict(vdd=1.8, stub_ib=1e-6, stub_delay="3u", stub_fc=1, stub_fo=1, stub_a0=1000, stub_k=0,
            stub_f1=1e3, stub_f2=2e6, stub_iu=77e-9, stub_n0=21, stub_msb=0, stub_gout=0,
            stub_isup=6e-6, stub_ipd=1e-9, stub_tdec="10n", stub_cmpoff=0)
OTA = BASE


@pytest.mark.parametrize("k", [1.0, -1.0])
def test_ota_ac_known_loop(tmp_path, k):
    proc, f = run_deck("ota_ac.sp", tmp_path, dict(OTA, stub_k=k))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    pms = []
    for tag in (100, 350, 600):
        a0_db, fu, pm = two_pole(OTA["stub_a0"] * (1 + k * tag / 1000), OTA["stub_f1"],
                                 OTA["stub_f2"])
        assert f[f"a0_db_mv{tag}"] == pytest.approx(a0_db, abs=0.05)
        assert f[f"gbw_mhz_mv{tag}"] == pytest.approx(fu / 1e6, rel=0.02)
        assert f[f"pm_deg_mv{tag}"] == pytest.approx(pm, abs=0.5)
        pms.append(pm)
    # the worst is the smallest margin, whichever end of the range it sits at
    assert f["pm_deg"] == pytest.approx(min(pms), abs=0.5)
    assert f["levels_measured"] == 3


def test_ota_ac_without_crossover_fails(tmp_path):
    proc, f = run_deck("ota_ac.sp", tmp_path, dict(OTA, stub_a0=0.5, stub_k=0))
    assert f["levels_measured"] == 0
    assert f["pm_deg"] < 60
    assert f["a0_db_mv100"] < 50


# ref_start

REF = BASE


@pytest.mark.parametrize("delay", [3, 9])
def test_ref_start_settling(tmp_path, delay):
    proc, f = run_deck("ref_start.sp", tmp_path, dict(REF, stub_delay=f"{delay}u"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ib_design_ua"] == pytest.approx(1.0, rel=1e-3)
    assert f["final_err_pct"] == pytest.approx(0, abs=0.01)
    for name in ("t_en_us", "t_ramp_us", "t_preset_us", "t_us"):
        assert f[name] == pytest.approx(delay, abs=0.05), name


@pytest.mark.parametrize("fc,fo,err", [(0.85, 1, 15), (1, 0.85, 15), (1.05, 1, 5), (1, 1.05, 5)])
def test_ref_start_final_current(tmp_path, fc, fo, err):
    proc, f = run_deck("ref_start.sp", tmp_path, dict(REF, stub_fc=fc, stub_fo=fo))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["final_err_pct"] == pytest.approx(err, abs=0.01)
    # off its design point by more than 10%, the settling time is forced to fail
    assert f["t_us"] == (1000 if err > 10 else pytest.approx(3, abs=0.05))


def test_ref_start_bias_that_never_starts(tmp_path):
    proc, f = run_deck("ref_start.sp", tmp_path, dict(REF, stub_fc=0, stub_fo=0))
    assert f.get("t_us", 1000) > 10


# sample_err and droop

PEDESTAL_MV = -0.7
HELD = dict(BASE, stub_off=0, stub_offk=0, stub_leak=0, stub_leakk=0, stub_ped=PEDESTAL_MV / 1e3)


@pytest.mark.parametrize("deck", ["sample_err.sp", "core_err.sp"])
@pytest.mark.parametrize("off,offk", [(0, 0.01), (0.006, -0.01)])
def test_sampled_error_worst_level(tmp_path, deck, off, offk):
    proc, f = run_deck(deck, tmp_path, dict(HELD, stub_off=off, stub_offk=offk), core=HOLD)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    errors = []
    for tag in (100, 200, 350, 500, 600):
        held = tag / 1000 + PEDESTAL_MV / 1e3
        expected = PEDESTAL_MV + (off + offk * held) * 1e3
        assert f[f"err_mv_lv{tag}"] == pytest.approx(expected, abs=0.02)
        assert f[f"pedestal_mv_lv{tag}"] == pytest.approx(PEDESTAL_MV, abs=0.02)
        errors.append(abs(expected))
    assert f["max_abs_mv"] == pytest.approx(max(errors), abs=0.02)
    assert f["pedestal_mv"] == pytest.approx(PEDESTAL_MV, abs=0.02)


@pytest.mark.parametrize("leakk", [1.0, -1.0])
def test_droop_worst_level(tmp_path, leakk):
    proc, f = run_deck("droop.sp", tmp_path, dict(HELD, stub_leak=100e-12, stub_leakk=leakk),
                       core=HOLD)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    droops = []
    for tag in (100, 350, 600):
        expected = -100e-12 * (1 + leakk * tag / 1000) * 5e-6 / 1e-12 * 1e3
        assert f[f"droop_mv_lv{tag}"] == pytest.approx(expected, rel=0.02)
        droops.append(abs(expected))
    assert f["droop_mv"] == pytest.approx(max(droops), rel=0.02)


# isrc_dc and isrc_step


def trim_lsb(msb, iu=77e-9):
    return iu * (31 + msb) / 31


def check_trim_steps(f, msb, iu=77e-9):
    """The steps in LSB of the stub's 32 codes, once its unit, offset and worst step are checked."""
    current = [iu * (21 + c + (msb if c >= 16 else 0)) for c in range(32)]
    lsb = (current[31] - current[0]) / 31
    steps = [(current[c + 1] - current[c]) / lsb - 1 for c in range(31)]
    assert f["iu_na"] == pytest.approx(lsb * 1e9, rel=1e-4)
    assert f["n0_eff"] == pytest.approx(current[0] / lsb, rel=1e-4)
    assert f["dnl_lsb"] == pytest.approx(max(abs(x) for x in steps), abs=1e-4)
    return steps


@pytest.mark.parametrize("deck", ["isrc_dc.sp", "isrc_alone.sp"])
@pytest.mark.parametrize("msb", [0.3, -0.2])
def test_isrc_dc_figures(tmp_path, msb, deck):
    proc, f = run_deck(deck, tmp_path, dict(BASE, stub_msb=msb, stub_gout=0.01))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    check_trim_steps(f, msb)
    assert f["half_lsb"] == pytest.approx(0.5 * 77e-9 / trim_lsb(msb), rel=1e-4)
    assert f["el_ref_pct"] == pytest.approx(0, abs=1e-6)
    # the electrode held at vdd - 0.5 V and vdd - 0.3 V instead of 0.35 V
    assert f["compl_err_pct"] == pytest.approx(-0.01 * (1.8 - 0.5 - 0.35) * 100, abs=1e-4)
    assert f["compl_err_open_pct"] == pytest.approx(-0.01 * (1.8 - 0.3 - 0.35) * 100, abs=1e-4)
    assert f["dump_out_na"] == pytest.approx(0, abs=1e-6)
    assert f["i_supply_ua"] == pytest.approx(6.0, rel=1e-3)
    assert f["i_pd_na"] == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("msb", [0.3, -0.2])
def test_isrc_step_figures(tmp_path, msb):
    proc, f = run_deck("isrc_step.sp", tmp_path, dict(HELD, stub_msb=msb), core=HOLD)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    steps = check_trim_steps(f, msb)
    assert f["carry_lsb"] == pytest.approx(steps[15], abs=1e-4)
    assert f["half_lsb"] == pytest.approx(0.5 * 77e-9 / trim_lsb(msb), rel=1e-4)


# cmp_tran


@pytest.mark.parametrize("tdec", [10, 30])
def test_cmp_tran_figures(tmp_path, tdec):
    proc, f = run_deck("cmp_tran.sp", tmp_path, dict(BASE, stub_tdec=f"{tdec}n"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ok"] == 1
    assert f["vth_v"] == pytest.approx(1.8 * 7 / 36, abs=1e-4)
    # the clock crosses half the supply 1 ns into its 2 ns edge, the comparator starts there
    assert f["t_dec_ns"] == pytest.approx(tdec, rel=0.05)
    assert f["t_dec4_ns"] == pytest.approx(tdec, rel=0.05)
    # 1.8 V through 1 fF onto 1 pF, draining through 50 kOhm (50 ns) during the 2 ns edge
    assert f["kick_mv"] == pytest.approx(1.8 * 1e-15 / 1.001e-12 * 1e3, rel=0.05)
    assert f["settle_uv"] == pytest.approx(0, abs=0.5)
    assert f["i_vth_ua"] == pytest.approx(2.5, rel=1e-3)
    assert f["i_vth_pd_na"] == pytest.approx(1.0, rel=1e-2)
    assert f["i_act_ua"] == pytest.approx(1.5, rel=1e-2)
    assert f["i_pd_na"] == pytest.approx(0.5, rel=1e-2)


def test_cmp_tran_wrong_decision(tmp_path):
    # an offset past the 2 mV steps makes every decision high
    params = dict(BASE, stub_cmpoff=5e-3)
    proc, f = run_deck("cmp_tran.sp", tmp_path, params)
    assert f["ok"] == 0


# core_offset


@pytest.mark.parametrize("ped,off,offk", [(-0.7, 0.004, 0.01), (0.4, -0.009, -0.02)])
def test_core_offset_figures(tmp_path, ped, off, offk):
    params = dict(HELD, stub_ped=ped / 1e3, stub_off=off, stub_offk=offk)
    proc, f = run_deck("core_offset.sp", tmp_path, params, core=HOLD)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    held = 0.35 + ped / 1e3
    assert f["pedestal_mv"] == pytest.approx(ped, abs=0.02)
    assert f["buf_offset_mv"] == pytest.approx((off + offk * held) * 1e3, abs=0.02)
    assert f["err_mv"] == pytest.approx(ped + (off + offk * held) * 1e3, abs=0.02)


# cmp_offset


@pytest.mark.parametrize("cmpoff", [5e-3, -12e-3])
def test_cmp_offset_finds_the_stub_offset(tmp_path, cmpoff):
    proc, f = run_deck("cmp_offset.sp", tmp_path, dict(BASE, stub_cmpoff=cmpoff))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["vth_v"] == pytest.approx(1.8 * 7 / 36, abs=1e-4)
    # the decision turns where inp - vth = -cmpoff
    assert f["offset_mv"] == pytest.approx(-cmpoff * 1e3, abs=0.05)


def test_cmp_offset_outside_the_bracket_fails(tmp_path):
    proc, f = run_deck("cmp_offset.sp", tmp_path, dict(BASE, stub_cmpoff=80e-3))
    assert f["offset_mv"] == 1000

