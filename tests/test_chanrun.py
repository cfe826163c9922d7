"""Tests of the measurements that the command benches make (benches/chanrun.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chanrun  # noqa: E402
from chanrun import ChannelRunError, bisect_trip, code_of, parse_figures, spice_number, trip_error_pct  # noqa: E402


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
    trip, steps, verdict = bisect_trip(lambda r: r > true_trip, 105e3, 176e3, 0.005)
    assert verdict == "inside"
    assert abs(trip / true_trip - 1) < 0.005
    assert steps <= 12


def test_bisect_direction_matters():
    # a decision that is true below the trip (a swapped sense) is reported as a bound, never
    # as a trip inside the window
    trip, _, verdict = bisect_trip(lambda r: r < 140e3, 105e3, 176e3, 0.005)
    assert verdict == "below" and trip == 105e3


def test_bisect_outside_window_gives_bound():
    assert bisect_trip(lambda r: r > 300e3, 105e3, 176e3, 0.005)[2] == "above"
    assert bisect_trip(lambda r: r > 50e3, 105e3, 176e3, 0.005)[2] == "below"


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
