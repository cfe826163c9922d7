import math
from pathlib import Path

import pytest
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BASE = dict(vdd=1.8, stub_ib=1e-6, stub_delay="3u", stub_fc=1, stub_fo=1, stub_iu=77e-9,
            stub_n0=21, stub_msb=0, stub_gout=0, stub_isup=6e-6, stub_ipd=1e-9, stub_slope=0,
            **{f"stub_ron{k}": 2e3 for k in range(8)})


def run_deck(tmp_path, params):
    lines = (ROOT / "benches" / "mux_ron.sp").read_text().splitlines()
    head = [f".include {CASES / 'stub_blocks.spice'}", f".include {CASES / 'stub_mux.spice'}",
            ".param " + " ".join(f"{k}={v}" for k, v in params.items())]
    deck = tmp_path / "mux_ron.sp"
    deck.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    return run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("worst", [2, 5])
def test_ron_takes_the_worst_slice_at_the_top_of_the_range(tmp_path, worst):
    # 2 kOhm everywhere, one slice at 4 kOhm, each rising by half at 1 V: the worst is at 0.6 V
    params = dict(BASE, stub_slope=0.5, **{f"stub_ron{worst}": 4e3})
    proc, f = run_deck(tmp_path, params)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ron_kohm"] == pytest.approx(4.0 * 1.3, rel=0.01)


def test_open_ratio_of_an_ideal_charge(tmp_path):
    proc, f = run_deck(tmp_path, BASE)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    # code 31 and the half unit into 400 kOhm with 8 pF, the pad's 60 fF and both buses' 40 fF
    i = 77e-9 * (21 + 31 + 0.5)
    tau = 400e3 * (8e-12 + 60e-15 + 2 * 40e-15)
    v_end = i * 400e3 * (1 - math.exp(-5e-6 / tau))
    assert f["open_ratio"] == pytest.approx(v_end / (2 * 7 / 36 * 1.8), rel=0.01)


def test_open_ratio_scales_with_the_current(tmp_path):
    _, low = run_deck(tmp_path, dict(BASE, stub_iu=38.5e-9))
    _, high = run_deck(tmp_path, BASE)
    assert high["open_ratio"] / low["open_ratio"] == pytest.approx(2.0, rel=0.01)


def test_without_the_mux_the_run_gives_no_passing_figure(tmp_path):
    lines = (ROOT / "benches" / "mux_ron.sp").read_text().splitlines()
    head = [f".include {CASES / 'stub_blocks.spice'}",
            ".param " + " ".join(f"{k}={v}" for k, v in BASE.items())]
    deck = tmp_path / "mux_ron.sp"
    deck.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    proc, f = run_ngspice(deck, tmp_path)
    assert f.get("ron_kohm", 1e6) > 10 and f.get("open_ratio", 0) < 1
