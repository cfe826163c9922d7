import pytest

from test_bench_measures import BASE, ROOT, run_deck

STEPS = f".include {ROOT / 'benches' / 'strobe_steps.inc'}"


@pytest.mark.parametrize("deck,params", [
    ("decide.sp", dict(rsol="400k", stub_bead=1)),
    ("wake_faults.sp", dict(case=3, stub_valid_us=60, stub_bead=0)),
])
def test_step_held_after_strobe_edges(tmp_path, deck, params):
    proc, f = run_deck(deck, tmp_path, dict(BASE, **params))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert 0.2 < f["strobe_dt_ns"] <= 0.5
    assert f["ok"] == 1


@pytest.mark.parametrize("deck,params", [
    ("decide.sp", dict(rsol="400k", stub_bead=1)),
    ("wake_faults.sp", dict(case=3, stub_valid_us=60, stub_bead=0)),
])
def test_coarse_step_after_strobe_fails_the_decision(tmp_path, deck, params):
    proc, f = run_deck(deck, tmp_path, dict(BASE, **params), drop=[STEPS])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["strobe_dt_ns"] > 5
    assert f["ok"] == 0


def test_no_strobe_edge_in_the_run(tmp_path):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_strobe_us=70))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["strobe_dt_ns"] == 0
    assert f["ok"] == 1
