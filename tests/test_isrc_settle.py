import math
from pathlib import Path

import pytest
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_isrc_settle.spice"


def run_settle(tmp_path, tau, rise=1):
    lines = (ROOT / "benches" / "isrc_settle.sp").read_text().splitlines()
    head = [f".include {STUB}", f".param vdd=1.8 stub_tau={tau} stub_rise={rise}"]
    deck = tmp_path / "isrc_settle.sp"
    deck.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    return run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("tau", [0.2e-6, 0.15e-6])
def test_known_pole(tmp_path, tau):
    # the current is 77 nA (21 + code) with the code behind one pole: 1 us after a step of
    # d codes to c, it is off by -d exp(-1 us / tau) / (21 + c)
    proc, f = run_settle(tmp_path, tau)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    left = math.exp(-1e-6 / tau)
    assert f["err_0to31_pct"] == pytest.approx(-31 * left / 52 * 100, rel=0.03)
    assert f["err_31to0_pct"] == pytest.approx(31 * left / 21 * 100, rel=0.03)
    assert f["err_15to16_pct"] == pytest.approx(-left / 37 * 100, rel=0.03)
    assert f["err_16to15_pct"] == pytest.approx(left / 36 * 100, rel=0.03)
    # the worst is the step down, whichever sign it has
    assert f["err_pct"] == pytest.approx(31 * left / 21 * 100, rel=0.03)
    assert f["vpg_step_mv"] == pytest.approx(31000 * (1 - math.exp(-15e-6 / tau)), rel=1e-3)


def test_worst_found_in_the_first_step(tmp_path):
    # falling with the code, the step from 0 to 31 leaves 31 codes' worth above 21 units
    tau = 0.2e-6
    proc, f = run_settle(tmp_path, tau, rise=0)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    left = math.exp(-1e-6 / tau)
    assert f["err_0to31_pct"] == pytest.approx(31 * left / 21 * 100, rel=0.03)
    assert f["err_31to0_pct"] == pytest.approx(-31 * left / 52 * 100, rel=0.03)
    assert f["err_pct"] == pytest.approx(31 * left / 21 * 100, rel=0.03)


def test_settled_source_reads_near_zero(tmp_path):
    proc, f = run_settle(tmp_path, 1e-9)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert abs(f["err_pct"]) < 1e-3
