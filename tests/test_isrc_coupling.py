import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import isrc_coupling  # noqa: E402


def run(netlist):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "isrc_coupling.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figure(out, name="max_ff"):
    for line in out.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {out!r}")


def test_known_answer_sums_the_pair_and_skips_other_cells():
    # vpg to t4b is 0.3 + 0.2 fF, more than vcas to halfb (0.45 fF); the 9 fF sits in another
    # subcircuit and vpg to ug4 is a unit's own node
    r = run(CASES / "isrc_coupling_known.spice")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout) == pytest.approx(0.5, abs=1e-4)
    assert "largest pair: t4b to vpg" in r.stdout


def test_pair_in_either_order_and_exponent_values():
    r = run(CASES / "isrc_coupling_order.spice")
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout) == pytest.approx(1.5, abs=1e-4)
    assert "largest pair: ge to vcas" in r.stdout


@pytest.mark.parametrize("first,second", [("vcas ge", "dis vpg"), ("ge vcas", "vpg dis")])
def test_worst_is_found_whichever_net_comes_first(first, second):
    body = [f"C1 {first} 0.7f", f"C2 {second} 0.9f", f"C3 {second} 0.2f"]
    pairs, nets = isrc_coupling.couplings(body)
    nets.update(isrc_coupling.SWITCHED)
    c, s, b = isrc_coupling.worst(pairs, nets)
    assert (s, b) == ("dis", "vpg")
    assert c == pytest.approx(1.1e-15)


@pytest.mark.parametrize("word,farads", [
    ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("1.5e-15", 1.5e-15), ("2p", 2e-12),
    ("3meg", 3e6), ("0.25F", 0.25e-15), (".5f", 0.5e-15)])
def test_values(word, farads):
    assert isrc_coupling.value(word) == pytest.approx(farads)


def test_garbled_value_fails():
    with pytest.raises(isrc_coupling.CouplingError):
        isrc_coupling.value("f1.5")


def test_missing_file_fails(tmp_path):
    r = run(tmp_path / "none.spice")
    assert r.returncode != 0
    assert "max_ff" not in r.stdout


def test_missing_subcircuit_fails(tmp_path):
    p = tmp_path / "other.spice"
    p.write_text(".subckt baize_bias vdd vss vpg t4b\nC0 vpg t4b 9f\n.ends\n")
    r = run(p)
    assert r.returncode != 0
    assert "no complete subcircuit" in r.stderr


def test_unterminated_subcircuit_fails(tmp_path):
    p = tmp_path / "cut.spice"
    p.write_text(".subckt baize_isrc vdd vss\nC0 vpg t4b 0.1f\n")
    assert run(p).returncode != 0


def test_missing_bias_line_fails():
    r = run(CASES / "isrc_coupling_no_vpg.spice")
    assert r.returncode != 0
    assert "vpg" in r.stderr


def test_merged_switched_net_fails():
    # t0b shorted into vpg leaves no t0b node, and its coupling would read as none
    body = [f"X{i} {n} vdd vss vss nfet" for i, n in enumerate(isrc_coupling.SWITCHED)
            if n != "t0b"] + ["XMU vpg vpg sg0 vdd pfet", "XMC sum vcas ug0 vdd pfet"]
    pairs, nets = isrc_coupling.couplings(body)
    with pytest.raises(isrc_coupling.CouplingError, match="t0b"):
        isrc_coupling.worst(pairs, nets)
