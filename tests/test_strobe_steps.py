import pytest

from test_bench_measures import BASE, ROOT, run_deck

STEPS = f".include {ROOT / 'benches' / 'strobe_steps.inc'}"
DECKS = [("decide.sp", dict(rsol="400k", stub_bead=1)),
         ("wake_faults.sp", dict(case=3, stub_valid_us=60, stub_bead=0))]


@pytest.mark.parametrize("deck,params", DECKS)
def test_step_held_after_strobe_edges(tmp_path, deck, params):
    proc, f = run_deck(deck, tmp_path, dict(BASE, **params))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert 0.2 < f["strobe_dt_ns"] <= 0.5
    assert f["ok"] == 1


@pytest.mark.parametrize("deck,params", DECKS)
def test_coarse_step_after_strobe_fails_the_decision(tmp_path, deck, params):
    # the ring left out, the window node kept
    proc, f = run_deck(deck, tmp_path, dict(BASE, **params), drop=[STEPS],
                       extra=["vtpwin tpoint_win 0 100n"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["strobe_dt_ns"] > 2
    assert f["ok"] == 0


def test_deck_without_the_window_fails(tmp_path):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1), drop=[STEPS])
    assert "Error" in proc.stdout + proc.stderr
    assert f["strobe_dt_ns"] == 1e3
    assert f["ok"] == 0


def test_no_strobe_edge_in_the_run(tmp_path):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_strobe_us=70))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["strobe_dt_ns"] == 0
    assert f["ok"] == 1


# the fine window is at most 100 ns: a latch that parts at 80 ns has decided inside it, at 130 ns not
@pytest.mark.parametrize("deck,params", DECKS)
@pytest.mark.parametrize("latch_ns,unresolved", [(80, 0), (130, 1)])
def test_latch_undecided_when_the_window_closes(tmp_path, deck, params, latch_ns, unresolved):
    proc, f = run_deck(deck, tmp_path, dict(BASE, stub_latch_ns=latch_ns, **params))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["unresolved"] == unresolved
    assert f["ok"] == 1 - unresolved


# decide runs to 58 us: a strobe at 57.9 us whose latch parts 150 ns later is still undecided
# when the run ends, one that parts after 10 ns has decided
@pytest.mark.parametrize("latch_ns,unresolved", [(150, 1), (10, 0)])
def test_strobe_too_late_for_its_latch_counts_as_undecided(tmp_path, latch_ns, unresolved):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_strobe_us=57.9, stub_latch_ns=latch_ns))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["unresolved"] == unresolved
    assert f["ok"] == 1 - unresolved


# the stub's op rises over 1 ns from stub_latch_ns after the strobe, so it passes half the
# supply 0.5 ns later, read to within the 0.5 ns step
@pytest.mark.parametrize("latch_ns", [20, 80])
def test_slowest_decision_printed(tmp_path, latch_ns):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_latch_ns=latch_ns))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["t_dec_ns"] == pytest.approx(latch_ns + 0.5, abs=0.6)


def test_no_decision_time_without_a_strobe(tmp_path):
    proc, f = run_deck("decide.sp", tmp_path, dict(BASE, rsol="400k", stub_bead=1,
                                                    stub_strobe_us=70))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f["t_dec_ns"] == 0
