import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chanrun  # noqa: E402
from chanrun import (ChannelRunError, bisect_trip, bracket_pct, check_strobe_step, code_of,  # noqa: E402
                     ngspice_faults, parse_figures, run_ngspice, spice_number, trip_error_pct)


def test_parse_figures_reads_named_values():
    text = "Note: stuff\nbead = 1\n code = 19 \nt_valid_us = 5.4e+01\n"
    got = parse_figures(text, ["bead", "code", "t_valid_us"])
    assert got == {"bead": 1.0, "code": 19.0, "t_valid_us": 54.0}


def test_parse_figures_missing_fails():
    with pytest.raises(ChannelRunError):
        parse_figures("bead = 1\n", ["bead", "code"])


@pytest.mark.parametrize("bad", ["code = nan\n", "code = abc\n", "code = inf\n", "code =\n"])
def test_parse_figures_garbled_fails(bad):
    with pytest.raises(ChannelRunError):
        parse_figures(bad, ["code"])


def test_bisect_finds_known_trip_within_tolerance():
    true_trip = 152.3e3
    trip, steps, verdict, (lo, hi) = bisect_trip(lambda r: r > true_trip, 105e3, 176e3, 0.005)
    assert verdict == "inside"
    assert abs(trip / true_trip - 1) < 0.005
    assert lo < true_trip < hi and (hi - lo) <= 0.005 * trip
    assert steps <= 14


def test_bisect_decides_both_ends_again():
    seen = []

    def again(r):
        seen.append(r)
        return r > 152.3e3
    _, _, verdict, bracket = bisect_trip(lambda r: r > 152.3e3, 105e3, 176e3, 0.005,
                                         redecide=again)
    assert verdict == "inside"
    assert seen == list(bracket)


@pytest.mark.parametrize("flip_low", [True, False])
def test_bisect_reversal_fails(flip_low):
    # decided again, one end of the last bracket reads the other way (a decision that hangs
    # on the time step)
    def again(r):
        above = r > 152.3e3
        return (not above) if (above != flip_low) else above
    with pytest.raises(ChannelRunError, match="reversed"):
        bisect_trip(lambda r: r > 152.3e3, 105e3, 176e3, 0.005, redecide=again)


def test_bisect_direction_matters():
    # a decision that is true below the trip (a swapped sense) is reported as a bound, never
    # as a trip inside the window
    trip, _, verdict, _ = bisect_trip(lambda r: r < 140e3, 105e3, 176e3, 0.005)
    assert verdict == "below" and trip == 105e3


def test_bisect_outside_window_gives_bound():
    assert bisect_trip(lambda r: r > 300e3, 105e3, 176e3, 0.005)[2] == "above"
    assert bisect_trip(lambda r: r > 50e3, 105e3, 176e3, 0.005)[2] == "below"


def test_strobe_step_limit():
    check_strobe_step({"strobe_dt_ns": 0.48, "unresolved": 0})
    check_strobe_step({"strobe_dt_ns": 0.0, "unresolved": 0})
    with pytest.raises(ChannelRunError):
        check_strobe_step({"strobe_dt_ns": 0.96, "unresolved": 0})


def test_latch_undecided_in_its_window_fails():
    with pytest.raises(ChannelRunError, match="latch"):
        check_strobe_step({"strobe_dt_ns": 0.3, "unresolved": 1})


def test_trip_error_sign_and_scale():
    assert trip_error_pct(155.1e3, 141e3) == pytest.approx(10.0, abs=1e-9)
    assert trip_error_pct(126.9e3, 141e3) == pytest.approx(-10.0, abs=1e-9)
    with pytest.raises(ValueError):
        trip_error_pct(1.0, 0.0)


def test_code_of_bit_order():
    assert code_of([1, 0, 0, 0, 0]) == 1
    assert code_of([0, 0, 0, 0, 1]) == 16
    assert code_of([1, 1, 0, 0, 1]) == 19


def test_spice_number():
    assert spice_number("7p") == pytest.approx(7e-12)
    assert spice_number("141k") == pytest.approx(141e3)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(ValueError):
        spice_number("7x")


def test_channel_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ChannelRunError):
        chanrun.Channel()


def test_overrides_replace_supply_and_temperature():
    assert chanrun.overrides() .splitlines()[1:] == []
    lines = chanrun.overrides(vdd=1.746, temp=37).splitlines()
    assert ".param vdd=1.746" in lines and ".temp 37" in lines
    assert ".param vdd" not in chanrun.overrides(temp=10)


def test_bench_main_exit_codes():
    def fails():
        raise ChannelRunError("no figure")
    with pytest.raises(SystemExit) as e:
        chanrun.bench_main(fails, "t")
    assert e.value.code == 1
    with pytest.raises(SystemExit) as e:
        chanrun.bench_main(lambda: 0, "t")
    assert e.value.code == 0


def test_a_failed_measure_voids_the_run(tmp_path):
    deck = tmp_path / "m.sp"
    deck.write_text("* failed measure\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                    "meas tran vb find v(a) at=20n\necho \"vb = 1\"\n.endc\n.end\n")
    with pytest.raises(ChannelRunError, match="failed"):
        run_ngspice(deck, tmp_path, 60)
    assert (tmp_path / "m.log").exists()


def test_a_clean_run_gives_its_figures(tmp_path):
    deck = tmp_path / "c.sp"
    deck.write_text("* clean\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                    "meas tran va find v(a) at=5n\necho \"va = $&va\"\n.endc\n.end\n")
    assert parse_figures(run_ngspice(deck, tmp_path, 60), ["va"])["va"] == pytest.approx(1.0)


def test_fault_lines_found_and_warnings_left():
    log = "No. of Data Rows : 59\n meas tran vb find v(a) at=20n failed!\nError: &d: no such variable.\n"
    assert len(ngspice_faults(log)) == 2
    assert ngspice_faults("Error: x\n meas tran y failed!\n") == ["Error: x", "meas tran y failed!"]
    assert ngspice_faults("Warning: vector vb is not available\nall = 1\n") == []


@pytest.mark.parametrize("true_trip", [141.4e3, 138.1e3, 152.3e3, 126.0e3])
def test_search_from_guess_finds_known_trip(true_trip):
    # trips above and below the guess, near and far
    seen = []

    def decide(r):
        seen.append(r)
        return r > true_trip
    trip, steps, verdict, (lo, hi) = bisect_trip(decide, 105e3, 176e3, 0.005, guess=141e3)
    assert verdict == "inside"
    assert lo < true_trip < hi and (hi - lo) <= 0.005 * trip
    assert abs(trip / true_trip - 1) < 0.005
    assert steps == len(seen)


def test_search_from_guess_takes_fewer_steps_near_the_guess():
    near = bisect_trip(lambda r: r > 142.0e3, 105e3, 176e3, 0.005, guess=141e3)[1]
    ends = bisect_trip(lambda r: r > 142.0e3, 105e3, 176e3, 0.005)[1]
    assert near <= 6 and ends >= 10


def test_search_first_step_and_doubling():
    seen = []

    def decide(r):
        seen.append(r)
        return r > 150e3
    bisect_trip(decide, 105e3, 176e3, 0.005, guess=100e3 * 1.41, first_step=0.01)
    assert seen[:4] == pytest.approx([141e3, 141e3 * 1.01, 141e3 * 1.02, 141e3 * 1.04])
    assert seen[4] == pytest.approx(141e3 * 1.08)


@pytest.mark.parametrize("decide,verdict,bound", [
    (lambda r: r > 300e3, "above", 176e3),
    (lambda r: r > 50e3, "below", 105e3),
    (lambda r: r < 140e3, "above", 176e3),
    (lambda r: r < 145e3, "below", 105e3),
])
def test_search_outside_window_or_swapped_gives_bound(decide, verdict, bound):
    # a swapped sense never gives a trip inside the window, whichever side of the guess
    trip, _, got, _ = bisect_trip(decide, 105e3, 176e3, 0.005, guess=141e3)
    assert got == verdict and trip == bound


def test_search_decides_again_and_fails_a_reversal():
    seen = []

    def again(r):
        seen.append(r)
        return r > 143.7e3
    _, _, _, bracket = bisect_trip(lambda r: r > 143.7e3, 105e3, 176e3, 0.005, guess=141e3,
                                   redecide=again)
    assert seen == list(bracket)
    with pytest.raises(ChannelRunError, match="reversed"):
        bisect_trip(lambda r: r > 143.7e3, 105e3, 176e3, 0.005, guess=141e3,
                    redecide=lambda r: r < 143.7e3)


@pytest.mark.parametrize("guess", [105e3, 176e3, 90e3, 200e3])
def test_search_guess_outside_window_fails(guess):
    with pytest.raises(ValueError):
        bisect_trip(lambda r: r > 141e3, 105e3, 176e3, 0.005, guess=guess)


def test_bracket_pct():
    assert bracket_pct((100e3, 101e3)) == pytest.approx(0.995, abs=1e-3)
    assert bracket_pct((141e3, 141e3)) == 0.0
    # a bracket from a search: its width in percent of its middle
    _, _, _, bracket = bisect_trip(lambda r: r > 143.7e3, 105e3, 176e3, 0.005, guess=141e3)
    assert 0 < bracket_pct(bracket) <= 0.5


@pytest.mark.parametrize("bad", [(101e3, 100e3), (0.0, 1e3), (-1e3, 1e3)])
def test_bracket_pct_fails_on_a_bad_bracket(bad):
    with pytest.raises(ValueError):
        bracket_pct(bad)


def period_trip(trips, seen=None):
    def decide_at(r, period):
        if seen is not None:
            seen.append(period)
        return r > trips[period]
    return decide_at


def test_refined_search_without_reversal_stays_at_the_first_period():
    seen = []
    trips = {"0.9n": 140e3, "0.45n": 140e3, "0.225n": 140e3}
    trip, _, verdict, bracket = chanrun.bisect_trip_refined(
        period_trip(trips, seen), 105e3, 176e3, 0.005, guess=141e3)
    assert verdict == "inside" and bracket[0] < 140e3 < bracket[1]
    assert trip == pytest.approx(140e3, rel=0.005)
    assert "0.225n" not in seen


@pytest.mark.parametrize("fine", [139.3e3, 140.7e3])
def test_refined_search_follows_the_shorter_period_on_either_side(fine):
    seen = []
    trips = {"0.9n": 140e3, "0.45n": fine, "0.225n": fine}
    trip, _, verdict, bracket = chanrun.bisect_trip_refined(
        period_trip(trips, seen), 105e3, 176e3, 0.005, guess=141e3)
    assert verdict == "inside" and bracket[0] < fine < bracket[1]
    assert trip == pytest.approx(fine, rel=0.005)
    assert "0.225n" in seen


def test_refined_search_fails_when_the_shortest_pair_reverses():
    trips = {"0.9n": 140e3, "0.45n": 139e3, "0.225n": 138e3}
    with pytest.raises(ChannelRunError, match="shortest period"):
        chanrun.bisect_trip_refined(period_trip(trips), 105e3, 176e3, 0.005, guess=141e3)


def test_both_ends_reversed_fails_at_once():
    def decide_at(r, period):
        return r > 140e3 if period == "0.9n" else r < 140e3
    with pytest.raises(ChannelRunError) as caught:
        chanrun.bisect_trip_refined(decide_at, 105e3, 176e3, 0.005, guess=141e3)
    assert not isinstance(caught.value, chanrun.BracketReversed)


@pytest.mark.parametrize("fine,side", [(139.3e3, 0), (140.7e3, 1)])
def test_reversal_names_the_end_that_reversed(fine, side):
    with pytest.raises(chanrun.BracketReversed) as caught:
        bisect_trip(lambda r: r > 140e3, 105e3, 176e3, 0.005, redecide=lambda r: r > fine,
                    guess=141e3)
    lo, hi = 140e3 * (1 - 0.004), 140e3 * (1 + 0.004)
    end = caught.value.end
    assert (lo < end < 140e3) if side == 0 else (140e3 < end < hi)


def test_refined_search_decides_no_point_twice():
    seen = []

    def decide_at(r, period):
        seen.append((r, period))
        return r > {"0.9n": 140e3, "0.45n": 139.3e3, "0.225n": 139.3e3}[period]
    chanrun.bisect_trip_refined(decide_at, 105e3, 176e3, 0.005, guess=141e3)
    assert len(seen) == len(set(seen))


def held_channel(trip, offset_v=0.0, slope=2.12e-6, seen=None):
    """decide and margin of a channel whose held voltage rises slope V/Ohm through the
    threshold at trip, with a comparator offset_v that moves its decisions."""
    def decide(r):
        if seen is not None:
            seen.append(r)
        return slope * (r - trip) > offset_v

    def margin(r):
        return slope * (r - trip)
    return decide, margin


@pytest.mark.parametrize("trip", [138.6e3, 143.4e3])
def test_margins_find_the_bisection_trip_in_fewer_steps(trip):
    decide, margin = held_channel(trip)
    plain = bisect_trip(decide, 129.7e3, 152.3e3, 0.001, guess=141e3)
    held = bisect_trip(decide, 129.7e3, 152.3e3, 0.001, guess=141e3, margin=margin)
    for _, _, verdict, (lo, hi) in (plain, held):
        assert verdict == "inside" and lo < trip < hi
        assert (hi - lo) <= 0.001 * 0.5 * (hi + lo) * 1.0001
    assert held[1] <= 6 < plain[1]


@pytest.mark.parametrize("offset_mv", [-20.0, -3.0, 3.0, 20.0])
def test_margins_with_an_offset_still_give_the_decisions_trip(offset_mv):
    # the decisions' trip lies offset / slope from the margin's zero
    decide, margin = held_channel(143.4e3, offset_mv * 1e-3)
    true_trip = 143.4e3 + offset_mv * 1e-3 / 2.12e-6
    trip, steps, verdict, (lo, hi) = bisect_trip(decide, 105e3, 176e3, 0.005, guess=141e3,
                                                 margin=margin)
    assert verdict == "inside" and lo < true_trip < hi
    assert (hi - lo) <= 0.005 * 0.5 * (hi + lo) * 1.0001
    plain = bisect_trip(decide, 105e3, 176e3, 0.005, guess=141e3)[1]
    assert steps <= plain + 3


def test_margins_that_fall_with_r_are_not_followed():
    decide, _ = held_channel(143.4e3)
    trip, _, verdict, (lo, hi) = bisect_trip(decide, 105e3, 176e3, 0.005, guess=141e3,
                                             margin=lambda r: -2.12e-6 * (r - 143.4e3))
    assert verdict == "inside" and lo < 143.4e3 < hi


def test_secant_root_known_and_refused():
    assert chanrun.secant_root((140e3, -0.002), (142e3, 0.002)) == pytest.approx(141e3)
    assert chanrun.secant_root((142e3, 0.002), (140e3, -0.002)) == pytest.approx(141e3)
    assert chanrun.secant_root((140e3, 0.002), (142e3, -0.002)) is None
    assert chanrun.secant_root((140e3, 0.002), (140e3, 0.003)) is None
    assert chanrun.secant_root((140e3, None), (142e3, 0.002)) is None


def test_refined_search_passes_the_margins():
    seen = []

    def decide_at(r, period):
        seen.append(r)
        return r > 143.4e3, 2.12e-6 * (r - 143.4e3)
    trip, steps, verdict, (lo, hi) = chanrun.bisect_trip_refined(
        decide_at, 129.7e3, 152.3e3, 0.001, guess=141e3, margins=True)
    assert verdict == "inside" and lo < 143.4e3 < hi
    assert steps == len(seen) <= 6
