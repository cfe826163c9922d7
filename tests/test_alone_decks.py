from pathlib import Path

import pytest
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

MUX = dict(vdd=1.8, stub_slope=0, **{f"stub_ron{k}": 2e3 for k in range(8)})

# both clamps as conductances to vss, one each
CLAMP = """.subckt baize_clamp vdd vss dis disg fel fref
bce fel vss i = stub_ge*v(fel)
bcr fref vss i = stub_gr*v(fref)
rdis dis disg 199k
.ends baize_clamp
"""


def run_deck(name, tmp_path, params, stubs):
    lines = (ROOT / "benches" / name).read_text().splitlines()
    head = [f".include {s}" for s in stubs]
    head.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
    deck = tmp_path / name
    deck.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    return run_ngspice(deck, tmp_path)


# mux_alone

@pytest.mark.parametrize("worst", [1, 6])
def test_mux_takes_the_worst_slice_at_the_top_of_the_range(tmp_path, worst):
    # 2 kOhm everywhere but one slice at 4 kOhm, each rising by half a volt's worth at 1 V
    params = dict(MUX, stub_slope=0.5, **{f"stub_ron{worst}": 4e3})
    proc, f = run_deck("mux_alone.sp", tmp_path, params, [CASES / "stub_mux.spice"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["ron_kohm"] == pytest.approx(4.0 * 1.3, rel=0.01)
    assert f["ron_min_kohm"] == pytest.approx(2.0 * 1.3, rel=0.01)
    assert f["ron_slice"] == worst
    assert f["slices_measured"] == 8


def test_mux_with_a_dead_slice_fails(tmp_path):
    params = dict(MUX, stub_ron3=1e12)
    proc, f = run_deck("mux_alone.sp", tmp_path, params, [CASES / "stub_mux.spice"])
    assert f["ron_kohm"] > 10


def test_mux_with_a_negative_reading_gives_no_figure(tmp_path):
    # a slice that reads below zero (swapped test currents) leaves the failing value standing
    params = dict(MUX, stub_ron4=-2e3)
    proc, f = run_deck("mux_alone.sp", tmp_path, params, [CASES / "stub_mux.spice"])
    assert f.get("ron_kohm", 1e6) > 10
    assert f.get("slices_measured", 0) < 8


def test_mux_missing_gives_no_passing_figure(tmp_path):
    proc, f = run_deck("mux_alone.sp", tmp_path, MUX, [])
    assert f.get("ron_kohm", 1e6) > 10


# clamp_alone

@pytest.mark.parametrize("ge, gr", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_clamp_takes_the_leakier_clamp(tmp_path, ge, gr):
    stub = tmp_path / "stub_clamp.spice"
    stub.write_text(CLAMP)
    proc, f = run_deck("clamp_alone.sp", tmp_path, dict(vdd=1.8, stub_ge=ge, stub_gr=gr), [stub])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["leak_pct"] == pytest.approx(3e-10 * 0.6 / 0.7e-6 * 100, rel=0.01)
    assert f["leak_fel_na"] == pytest.approx(ge * 0.6 * 1e9, rel=0.01)
    assert f["leak_fref_na"] == pytest.approx(gr * 0.6 * 1e9, rel=0.01)


def test_clamp_level_where_it_takes_the_current(tmp_path):
    # 1 uS: 0.7 uA at 0.7 V, 6 uA beyond the sweep
    stub = tmp_path / "stub_clamp.spice"
    stub.write_text(CLAMP)
    proc, f = run_deck("clamp_alone.sp", tmp_path, dict(vdd=1.8, stub_ge=1e-6, stub_gr=1e-6), [stub])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["v_at_iref_v"] == pytest.approx(0.7, abs=0.004)
    assert f["v_at_6u_v"] == 0
    assert f["leak_pct"] == pytest.approx(0.6e-6 / 0.7e-6 * 100, rel=0.01)


def test_clamp_missing_gives_no_passing_figure(tmp_path):
    proc, f = run_deck("clamp_alone.sp", tmp_path, dict(vdd=1.8), [])
    assert f.get("leak_pct", 100) > 0.1
