import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import baize  # noqa: E402
import model  # noqa: E402
from chanrun import parse_figures  # noqa: E402
from spice_run import run_ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
BASE = dict(vdd=1.8, stub_ib=1e-6, stub_delay="3u", stub_fc=1, stub_fo=1, stub_iu=77e-9,
            stub_n0=21, stub_msb=0, stub_gout=0, stub_isup=6e-6, stub_ipd=1e-9, stub_tdec="10n",
            stub_cmpoff=0, stub_off=0, stub_offk=0, stub_leak=0, stub_leakk=0, stub_ped=0,
            stub_slope=0, **{f"stub_ron{k}": 2e3 for k in range(8)})
LOADS = model.wire_loads(model.CHANNEL.read_text())


def run_block(name, tmp_path, stub, params=None, loads=(), core="stub_model_core.spice"):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([".temp 27"] + [f".param {k}={v}" for k, v in stub.items()]
                                + [f".include {CASES / 'stub_model_refz.spice'}",
                                   f".include {CASES / core}",
                                   f".include {CASES / 'stub_mux.spice'}"]) + "\n")
    text = model.block_deck((model.BLOCKS / f"{name}.sp").read_text(), header,
                            CASES / "stub_blocks.spice", params, loads)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    proc, _ = run_ngspice(deck, tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout


@pytest.mark.parametrize("msb", [0, 0.3])
def test_isrc_currents_a_code(tmp_path, msb):
    out = run_block("isrc", tmp_path, dict(BASE, stub_msb=msb), {"lev": 0.35})
    names = [f"i_{p}_c{c}" for p in ("ref", "dec") for c in range(32)]
    f = parse_figures(out, names)
    for c in range(32):
        code = c + (msb if c >= 16 else 0)
        assert f[f"i_ref_c{c}"] == pytest.approx(77e-9 * (21 + code), rel=1e-4)
        assert f[f"i_dec_c{c}"] == pytest.approx(77e-9 * (21 + code + 0.5), rel=1e-4)


def test_refz_known_impedance_and_noise(tmp_path):
    f = parse_figures(run_block("refz", tmp_path, BASE, {"lev": 0.35}),
                      ["rref", "cref", "vn2_100hz"])
    assert f["rref"] == pytest.approx(141e3, rel=1e-4)
    assert f["cref"] == pytest.approx(6.5e-12, rel=1e-3)
    assert f["vn2_100hz"] == pytest.approx(baize.thermal_density(141e3, 27), rel=0.01)


def test_node_capacitance(tmp_path):
    names = ["inode_ref1", "inode_ref2", "inode_el1", "inode_el2", "icore_ref1", "icore_ref2"]
    f = parse_figures(run_block("node", tmp_path, BASE, None, LOADS), names)
    s1, s2 = (s * 1e6 for s in model.SLOPES)
    # the stub's sense pin is not switched to the force nodes: Cref and the wire loads alone,
    # each pin with both of its mux's wires behind the selected slice
    c_ref = model.capacitance(f["inode_ref1"], f["inode_ref2"], s1, s2)
    c_el = model.capacitance(f["inode_el1"], f["inode_el2"], s1, s2)
    c_core = model.capacitance(f["icore_ref1"], f["icore_ref2"], s1, s2)
    assert c_ref == pytest.approx(6.5e-12 + 30e-15 + 2 * 250e-15, rel=0.01)
    assert c_el == pytest.approx(60e-15 + 2 * 250e-15, rel=0.02)
    assert c_core == pytest.approx(1e-12, rel=0.01)


@pytest.mark.parametrize("ped,leak,off", [(-0.7e-3, 100e-12, 0.004), (0.4e-3, -50e-12, -0.009)])
def test_core_pedestal_droop_offset(tmp_path, ped, leak, off):
    stub = dict(BASE, stub_ped=ped, stub_leak=leak, stub_off=off)
    f = parse_figures(run_block("core", tmp_path, stub, {"lev": 0.35}),
                      ["v_in", "pedestal", "droop", "buf_offset"])
    assert f["pedestal"] == pytest.approx(ped, abs=20e-6)
    # the leak drains the stub's 1 pF from 50 ns after the switch opens to 10 ns before the strobe
    assert f["droop"] == pytest.approx(-leak * 0.44e-6 / 1e-12, rel=0.02)
    assert f["buf_offset"] == pytest.approx(off, abs=1e-6)
    assert f["v_in"] == pytest.approx(0.35 * (1 - math.exp(-5e-6 / (141e3 * 7.54e-12))), rel=2e-3)


@pytest.mark.parametrize("cmpoff", [5e-3, -12e-3])
def test_cmp_finds_the_stub_offset(tmp_path, cmpoff):
    f = parse_figures(run_block("cmp", tmp_path, dict(BASE, stub_cmpoff=cmpoff), {"lev": 0.35}),
                      ["bracket_ok", "vth_v", "offset_mv"])
    assert f["bracket_ok"] == 1
    assert f["vth_v"] == pytest.approx(1.8 * 7 / 36, abs=1e-4)
    # the decision turns where vbuf - vth = -cmpoff
    # the stub decides continuously, so its kick-back on vth, not yet settled, reads as 0.15 mV
    assert f["offset_mv"] == pytest.approx(-cmpoff * 1e3, abs=0.2)


def test_cmp_outside_its_bracket_fails(tmp_path):
    f = parse_figures(run_block("cmp", tmp_path, dict(BASE, stub_cmpoff=80e-3), {"lev": 0.35}),
                      ["bracket_ok", "vth_v", "offset_mv"])
    assert f["bracket_ok"] == 0
    with pytest.raises(model.ChannelRunError):
        fig = {"cmp": f}
        model.params_from_blocks(dict(_blocks_for(fig)), 1.8)


def _blocks_for(fig):
    from test_model import block_figures
    blocks = block_figures()
    blocks.update(fig)
    return blocks


def test_noise_of_the_stub_sampler(tmp_path):
    out = run_block("noise", tmp_path, BASE, None, LOADS, core="stub_model_core_track.spice")
    total, groups = model.noise_groups(out)
    # the stub's sense pin: 1 MOhm into the 1 pF hold capacitor and 40 fF of wire, from 1 kHz
    c = 1e-12 + 40e-15
    assert total == pytest.approx(baize.ktc_noise(c, 27), rel=0.05)
    assert groups["xisrc"] / total ** 2 > 0.95


@pytest.mark.parametrize("err_ref,err_dec,lsb", [
    ([0.1e-9, -0.4e-9], [0.2e-9], 0.005),   # the largest is negative, in the reference's list
    ([0.1e-9], [0.2e-9, -0.05e-9], 0.0025),  # the largest is in the decision's list
])
def test_params_figures_trim_error_in_lsb(err_ref, err_dec, lsb):
    p = baize.Params(iu=80e-9, n0=21.0, h=0.5, err_ref=err_ref, err_dec=err_dec, rref=141e3,
                     cref=6.5e-12, c_ref=0.3e-12, c_el=0.3e-12, t_charge=5e-6, pedestal=1e-3,
                     droop=1e-6, buf_offset=0.5e-3, cmp_offset=2e-3, vth_ratio=7 / 36, vdd=1.8)
    fig = dict(model.params_figures(p))
    # in units of the 80 nA unit current
    assert fig["trim_err_max_lsb"] == pytest.approx(lsb)
    assert fig["iu_na"] == pytest.approx(80.0)
    assert fig["n0"] == 21.0
