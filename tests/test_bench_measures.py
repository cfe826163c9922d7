import re
from pathlib import Path

import pytest
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_channel.spice"


def run_deck(deck_name, tmp_path, params, drop=(), extra=()):
    text = (ROOT / "benches" / deck_name).read_text()
    text = text.replace(".include spice/baize_logic_cosim.spice", "")
    text = text.replace(".include spice/baize_logic_cells.spice", "")
    text = text.replace(".include spice/baize_channel.spice", f".include {STUB}")
    for name in ("wake.inc", "strobe_steps.inc", "strobe_check.ctl", "solver.inc"):
        text = text.replace(f".include benches/{name}", f".include {ROOT / 'benches' / name}")
    for line in drop:
        text = text.replace(line, "")
    head = ".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n"
    lines = text.splitlines()
    deck = tmp_path / deck_name
    deck.write_text("\n".join([lines[0], head, *extra] + lines[1:]) + "\n")
    return run_ngspice(deck, tmp_path)


BASE = dict(vdd=1.8, cox="7p", stub_valid_us=40, stub_code=19, stub_iload=100e-6,
            stub_pd_na=0, stub_pd_tail=0, stub_pd_tau=1e-6, stub_tr_mid=0, stub_smp_pd=0,
            stub_strobe_us=30, stub_latch_ns=10, stub_beads=0, stub_es_pd=0, stub_e_pd=0)


@pytest.mark.parametrize("rsol,bead,ok", [("400k", 1, 1), ("50k", 0, 1), ("400k", 0, 0),
                                          ("50k", 1, 0)])
def test_decide_figures(tmp_path, rsol, bead, ok):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol=rsol, stub_bead=bead))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ok"] == ok
    # en crosses 50% at 1.001 us, valid at 40.001 us
    assert f["t_decide_us"] == pytest.approx(39.0, abs=0.05)
    # 100 uA from a 1.8 V supply
    assert f["p_uw"] == pytest.approx(180.0, rel=0.01)
    assert f["code"] == 19


def test_decide_without_valid_fails_the_run(tmp_path):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_valid_us=80))
    # the measure of t_valid fails (signoff voids such a run) and no figure is printed
    assert re.search(r"meas tran t_valid .* failed", proc.stdout + proc.stderr)
    assert "ok" not in f and "t_decide_us" not in f


@pytest.mark.parametrize("es,e_open,off", [(0.3, 0.0, 300.0), (0.0, 0.12, 120.0),
                                            (0.02, 0.07, 70.0), (0.07, 0.02, 70.0)])
def test_pd_mux_nets(tmp_path, es, e_open, off):
    proc, f = run_deck("pd.sp", tmp_path, dict(BASE, rsol="141k", stub_bead=0, stub_es_pd=es,
                                                stub_e_pd=e_open))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["es_mv"] == pytest.approx(es * 1e3, abs=0.5)
    assert f["e_open_mv"] == pytest.approx(e_open * 1e3, abs=0.5)
    assert f["off_rail_mv"] == pytest.approx(off, abs=0.5)


@pytest.mark.parametrize("pd_na,smp,off", [(120, 0.0, 0.0), (35, 0.7, 700.0), (35, 1.75, 50.0)])
def test_pd_figures(tmp_path, pd_na, smp, off):
    proc, f = run_deck("pd.sp", tmp_path, dict(BASE, rsol="141k", stub_bead=0, stub_pd_na=pd_na,
                                                stub_smp_pd=smp))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["i_na"] == pytest.approx(pd_na, rel=0.01)
    assert f["smp_mv"] == pytest.approx(smp * 1e3, abs=0.5)
    assert f["off_rail_mv"] == pytest.approx(off, abs=0.5)
    assert f["settle_pct"] == pytest.approx(0.0, abs=0.01)


# a 100 nA tail from en's fall at 3 us: with tau 5 us on a 10 nA floor the windows 47 to 49 and
# 49 to 51 us read 10.012 and 10.008 nA (0.04%); with tau 10 us on 0.5 nA, 1.613 and 1.411 (14.3%)
@pytest.mark.parametrize("floor,tau,i_na,pct", [(10, 5e-6, 10.008, 0.04), (0.5, 10e-6, 1.411, 14.3)])
def test_pd_settling(tmp_path, floor, tau, i_na, pct):
    proc, f = run_deck("pd.sp", tmp_path, dict(BASE, rsol="141k", stub_bead=0, stub_pd_na=floor,
                                                stub_pd_tail=100, stub_pd_tau=tau))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    # the figure is the later window
    assert f["i_na"] == pytest.approx(i_na, rel=0.005)
    assert f["i_prev_na"] > f["i_na"]
    assert f["settle_pct"] == pytest.approx(pct, rel=0.05, abs=0.01)


@pytest.mark.parametrize("bead,mid,off", [(0.5, 0, 900.0), (0, 0.6, 600.0), (1, 0, 0.0)])
def test_pd_outputs_at_rails(tmp_path, bead, mid, off):
    proc, f = run_deck("pd.sp", tmp_path, dict(BASE, rsol="141k", stub_bead=bead, stub_pd_na=35,
                                                stub_tr_mid=mid))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["off_rail_mv"] == pytest.approx(off, abs=0.5)


@pytest.mark.parametrize("case,valid_us,bead,ok,early", [
    (2, 78, 1, 1, 0),   # valid after the restart's full sequence, bead right
    (2, 40, 1, 0, 1),   # valid 20 us after the glitch, too early and high inside the window
    (3, 60, 0, 1, 0),   # shorted electrode, no bead
    (3, 60, 1, 0, 0),   # shorted electrode read as a bead
])
def test_wake_faults_figures(tmp_path, case, valid_us, bead, ok, early):
    proc, f = run_deck("wake_faults.sp", tmp_path, dict(BASE, case=case, stub_valid_us=valid_us,
                                                         stub_bead=bead))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ok"] == ok
    assert f["early"] == early


# the scan pattern's beads as bits 1 to 7 of stub_beads, bead0 from stub_bead
SCAN_RIGHT = 2 + 4 + 32 + 128


@pytest.mark.parametrize("bead0,beads,right", [(0, SCAN_RIGHT, 8), (1, SCAN_RIGHT, 7),
                                               (0, SCAN_RIGHT - 4, 7), (1, 255 - SCAN_RIGHT, 0),
                                               (1, 0, 3)])
def test_scan_figures(tmp_path, bead0, beads, right):
    proc, f = run_deck("scan.sp", tmp_path, dict(BASE, stub_bead=bead0, stub_beads=beads))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["right"] == right
    assert f["ok"] == (1 if right == 8 else 0)
    assert f["beads"] == bead0 + (beads & 0xFE)
    assert f["t_valid_us"] == pytest.approx(39.0, abs=0.05)
    # 100 uA at 1.8 V for 39 us over eight decisions
    assert f["e_dec_nj"] == pytest.approx(100e-6 * 1.8 * 39e-6 / 8 * 1e9, rel=0.01)
    assert f["strobes"] == 1


def test_scan_without_valid_fails_the_run(tmp_path):
    proc, f = run_deck("scan.sp", tmp_path, dict(BASE, stub_bead=0, stub_beads=SCAN_RIGHT,
                                                  stub_valid_us=120))
    assert re.search(r"meas tran t_valid .* failed", proc.stdout + proc.stderr)
    assert "ok" not in f and "e_dec_nj" not in f
