import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress_post  # noqa: E402

NETLIST = """.subckt baize_bsw vdd vss en smp vin vh
XMa sb smp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ps=1 pd=1
XMb vss sb vh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XCb sb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
"""

NAMES = ["time", "v(vdd)", "v(en)", "v(smp)", "v(vin)", "v(xcore.vh)", "v(xcore.xx1.sb)",
         "v(xcore.xx1.vg)", "v(xcore.xx1.ctop)"]


def waveform(sb_peak, vh_peak, smp_dip=0.0):
    """sb, vh and smp ramp over 1 ns from 2 ns, hold 2 ns, and ramp back over 1 ns."""
    rows = []
    for i in range(101):
        t = i * 0.1e-9
        shape = min(max((t - 2e-9) / 1e-9, 0), 1) - min(max((t - 5e-9) / 1e-9, 0), 1)
        sb = 1.8 + (sb_peak - 1.8) * shape
        vh = vh_peak * shape
        rows.append([t, 1.8, 1.8, -smp_dip * shape, 0.0, vh, sb, 3.0, 3.1])
    lines = [" ".join(NAMES)] + [" ".join(f"{x:.9e}" for x in r) for r in rows]
    return "\n".join(lines) + "\n"


def test_devices_skips_capacitors_and_reads_continuations():
    assert stress_post.devices(NETLIST) == [
        ("ma", "p", "sb", "smp", "vdd", "vdd"), ("mb", "n", "vss", "sb", "vh", "vss")]


def test_device_of_unknown_kind_fails():
    with pytest.raises(stress_post.StressError, match="neither"):
        stress_post.devices(".subckt s a b\nXM1 a b a b sky130_fd_pr__xfet_01v8 W=1\n.ends\n")


@pytest.mark.parametrize("vh_peak,smp_dip", [(-0.1, 0.3), (-0.3, 0.1)])
def test_worst_device_either_order(vh_peak, smp_dip):
    nets = stress_post.read_nets(waveform(2.0, vh_peak, smp_dip))
    f = stress_post.judge(nets, stress_post.devices(NETLIST))
    # largest for ma is |vd - vg| = sb - smp
    assert f["v_ma_v"] == pytest.approx(2.0 + smp_dip, abs=1e-6)
    # largest for mb is |vg - vs| = sb - vh
    assert f["v_mb_v"] == pytest.approx(2.0 - vh_peak, abs=1e-6)
    assert f["vmax_v"] == pytest.approx(2.0 + max(smp_dip, -vh_peak), abs=1e-6)
    assert f["vg_max_v"] == pytest.approx(3.0)
    assert f["ctop_max_v"] == pytest.approx(3.1)


def test_excursion_duration():
    # mb sees sb - vh = 1.8 + 0.6 * shape, over 1.981 V from shape 0.30183 for 3.397 ns
    nets = stress_post.read_nets(waveform(2.2, -0.2))
    f = stress_post.judge(nets, stress_post.devices(NETLIST))
    over = 1.981
    rise = (over - 1.8) / 0.6
    expected = (5e-9 + 1e-9 - rise * 1e-9) - (2e-9 + rise * 1e-9)
    assert f["over_longest_ns"] == pytest.approx(expected * 1e9, abs=1e-3)
    # ma (sb alone, 1.8 + 0.4 * shape) adds its own shorter excursion
    rise_a = (over - 1.8) / 0.4
    expected_a = (6e-9 - rise_a * 1e-9) - (2e-9 + rise_a * 1e-9)
    assert f["over_total_ns"] == pytest.approx((expected + expected_a) * 1e9, abs=1e-3)


def test_missing_net_fails():
    text = waveform(2.0, 0.0).replace("v(xcore.xx1.sb)", "v(xcore.xx1.other)")
    with pytest.raises(stress_post.StressError, match="sb"):
        stress_post.judge(stress_post.read_nets(text), stress_post.devices(NETLIST))


def test_garbled_data_fails():
    text = waveform(2.0, 0.0).replace("1.800000000e+00", "1.8OO", 1)
    with pytest.raises(stress_post.StressError):
        stress_post.read_nets(text)


def test_missing_file_fails(tmp_path):
    net = tmp_path / "bsw.spice"
    net.write_text(NETLIST)
    assert stress_post.main(["stress_post", str(tmp_path), str(net)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    net = tmp_path / "bsw.spice"
    net.write_text(NETLIST)
    mux = tmp_path / "mux.spice"
    mux.write_text(MUX_NETLIST)
    (tmp_path / "stress_nets.txt").write_text(waveform(2.2, -0.1))
    (tmp_path / "stress_mux_nets.txt").write_text(mux_waveform(-0.2, 1.9))
    assert stress_post.main(["stress_post", str(tmp_path), str(net), str(mux)]) == 0
    out = capsys.readouterr().out
    # the sampler's figure stays its own
    assert "\nvmax_v = 2.3\n" in out
    assert "mux_vmax_v = 2\n" in out
    assert "worst mux device: mip0" in out


def test_main_fails_without_mux_data(tmp_path):
    net = tmp_path / "bsw.spice"
    net.write_text(NETLIST)
    mux = tmp_path / "mux.spice"
    mux.write_text(MUX_NETLIST)
    (tmp_path / "stress_nets.txt").write_text(waveform(2.2, -0.1))
    assert stress_post.main(["stress_post", str(tmp_path), str(net), str(mux)]) == 1


def test_extracted_names():
    text = waveform(2.2, -0.1).replace("v(xcore.xx1.", "v(xcore.xx1_")
    f = stress_post.judge(stress_post.read_nets(text), stress_post.devices(NETLIST))
    assert f["vmax_v"] == pytest.approx(2.3, abs=1e-6)


MUX_NETLIST = """.subckt baize_mux vdd vss s0 s1 s2 s3 s4 s5 s6 s7 fel kel e0 e1 e2 e3 e4 e5 e6 e7
XRA0 in0 s0 vss sky130_fd_pr__res_high_po W=0.35 L=199 mult=1 m=1
XCA0 in0 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XMIP0 inv0 in0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1
+ ps=1 pd=1
XMFN0 fel gn0 e0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMH0 e0 gp0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
.ends
"""

MUX_NAMES = ["time", "v(vdd)", "v(s0)", "v(fel)", "v(e0)", "v(xmux.in0)", "v(xmux.inv0)",
             "v(xmux.gn0)", "v(xmux.gp0)"]


def mux_waveform(inv_dip, gp_peak):
    """inv dips below vss and gp rises above 1.8 V by 1 ns ramps from 2 ns, held 2 ns."""
    rows = []
    for i in range(101):
        t = i * 0.1e-9
        shape = min(max((t - 2e-9) / 1e-9, 0), 1) - min(max((t - 5e-9) / 1e-9, 0), 1)
        gp = 1.8 + (gp_peak - 1.8) * shape
        rows.append([t, 1.8, 1.8, 0.0, 0.0, 0.0, inv_dip * shape, 0.0, gp])
    lines = [" ".join(MUX_NAMES)] + [" ".join(f"{x:.9e}" for x in r) for r in rows]
    return "\n".join(lines) + "\n"


def test_mux_devices_skip_resistors_and_capacitors():
    assert stress_post.devices(MUX_NETLIST) == [
        ("mip0", "p", "inv0", "in0", "vdd", "vdd"), ("mfn0", "n", "fel", "gn0", "e0", "vss"),
        ("mh0", "n", "e0", "gp0", "vss", "vss")]


def test_mux_known_answer():
    # mip0: vdd - inv = 1.8 + 0.05; mh0: gp - vss = 1.9
    nets = stress_post.read_nets(mux_waveform(-0.05, 1.9))
    f, (device, at) = stress_post.judge_mux(nets, stress_post.devices(MUX_NETLIST))
    assert f["mux_vmax_v"] == pytest.approx(1.9, abs=1e-6)
    assert device == "mh0"
    assert 2e-9 < at < 6e-9


@pytest.mark.parametrize("inv_dip,gp_peak,worst,device", [
    (-0.30, 1.90, 2.10, "mip0"),
    (-0.05, 2.00, 2.00, "mh0"),
])
def test_mux_worst_either_order(inv_dip, gp_peak, worst, device):
    nets = stress_post.read_nets(mux_waveform(inv_dip, gp_peak))
    f, (name, _) = stress_post.judge_mux(nets, stress_post.devices(MUX_NETLIST))
    assert f["mux_vmax_v"] == pytest.approx(worst, abs=1e-6)
    assert name == device


def test_mux_excursion_duration():
    # mh0 sees gp = 1.8 + 0.4 * shape, over 1.981 V from shape 0.4525 for 2.095 ns
    nets = stress_post.read_nets(mux_waveform(0.0, 2.2))
    f, _ = stress_post.judge_mux(nets, stress_post.devices(MUX_NETLIST))
    rise = (1.981 - 1.8) / 0.4
    assert f["mux_over_longest_ns"] == pytest.approx(6 - 2 * rise - 2, abs=1e-3)
    assert f["mux_over_total_ns"] == pytest.approx(f["mux_over_longest_ns"], abs=1e-9)


def test_mux_missing_net_fails():
    text = mux_waveform(-0.02, 1.9).replace("v(xmux.gp0)", "v(xmux.other)")
    with pytest.raises(stress_post.StressError, match="gp0"):
        stress_post.judge_mux(stress_post.read_nets(text), stress_post.devices(MUX_NETLIST))


def test_mux_garbled_data_fails():
    text = mux_waveform(-0.02, 1.9).replace("1.800000000e+00", "1.8e+0x", 1)
    with pytest.raises(stress_post.StressError):
        stress_post.read_nets(text)


def test_mux_nan_fails():
    text = mux_waveform(-0.02, 1.9).replace("1.800000000e+00", "nan", 1)
    with pytest.raises(stress_post.StressError, match="finite"):
        stress_post.read_nets(text)


def test_mux_netlist_without_transistors_fails():
    with pytest.raises(stress_post.StressError, match="mux"):
        stress_post.devices(".subckt baize_mux a b\nR1 a b 1k\n.ends\n", "the mux")


def test_mux_extracted_names():
    text = mux_waveform(-0.05, 1.9).replace("v(xmux.", "v(xmux_")
    f, _ = stress_post.judge_mux(stress_post.read_nets(text), stress_post.devices(MUX_NETLIST))
    assert f["mux_vmax_v"] == pytest.approx(1.9, abs=1e-6)


def test_mux_junctions_and_fel_dip():
    # every well here sits on vdd (1.8 V); fel dips 0.5 mV under the hold's held slice
    text = mux_waveform(-0.05, 1.9)
    nets = stress_post.read_nets(text)
    nets["v(fel)"] = [-0.0005 if 2e-9 < t < 3e-9 else 0.0 for t in nets["time"]]
    f, _ = stress_post.judge_mux(nets, stress_post.devices(MUX_NETLIST))
    assert f["mux_vj_max_v"] == pytest.approx(1.85, abs=1e-6)
    assert f["fel_min_mv"] == pytest.approx(-0.5, abs=1e-9)


# gate to bulk, counted only while a device is off
BULK_NETLIST = """.subckt baize_bsw vdd vss en smp vin vh
XMs vin vg vh vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1
XMw ctop z pp well sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
.ends
"""

BULK_NETS = {"vin": "v(vin)", "vh": "v(xcore.vh)", "vg": "v(xcore.xx1.vg)",
             "ctop": "v(xcore.xx1.ctop)", "pp": "v(xcore.xx1.pp)", "z": "v(xcore.xx1.z)",
             "well": "v(xcore.xx1.well)"}


def levels(**held):
    """Every net flat over 5 ns at its level (0 V unless given), vdd at 1.8 V; vh follows vin."""
    held.setdefault("vh", held.get("vin", 0.0))
    names = ["time", "v(vdd)", "v(en)", "v(smp)"] + list(BULK_NETS.values())
    lines = [" ".join(names)]
    for i in range(6):
        row = [i * 1e-9, 1.8, 1.8, 0.0] + [held.get(net, 0.0) for net in BULK_NETS]
        lines.append(" ".join(f"{x:.9e}" for x in row))
    return "\n".join(lines) + "\n"


def bulk_judge(text):
    return stress_post.judge(stress_post.read_nets(text), stress_post.devices(BULK_NETLIST))


def test_gate_to_bulk_caught_while_off():
    # ms: gate 2.2 V over a channel at 2.0 V, a drive of 0.2 V, off: gate to bulk counts
    f = bulk_judge(levels(vin=2.0, vg=2.2))
    assert f["v_ms_v"] == pytest.approx(2.2, abs=1e-6)
    assert f["vmax_v"] > stress_post.RATING_V


def test_gate_to_bulk_not_counted_while_on():
    # the same 2.2 V from gate to bulk with the channel at 1.0 V: on, so gate to source counts
    f = bulk_judge(levels(vin=1.0, vg=2.2))
    assert f["v_ms_v"] == pytest.approx(1.2, abs=1e-6)
    assert f["vmax_v"] < stress_post.RATING_V


@pytest.mark.parametrize("vin,on", [(2.2 - 0.29, False), (2.2 - 0.31, True)])
def test_off_threshold_of_an_nfet(vin, on):
    f = bulk_judge(levels(vin=vin, vg=2.2))
    assert f["v_ms_v"] == pytest.approx(2.2 - vin if on else 2.2, abs=1e-6)


@pytest.mark.parametrize("z,on", [(0.5 - 0.29, False), (0.5 - 0.31, True)])
def test_off_threshold_of_a_pfet_in_a_raised_well(z, on):
    # mw: drain and source at 0.5 V, well at 2.5 V; off while its gate is within 0.3 V of them
    f = bulk_judge(levels(ctop=0.5, pp=0.5, well=2.5, z=z))
    assert f["v_mw_v"] == pytest.approx(0.5 - z if on else 2.5 - z, abs=1e-6)


@pytest.mark.parametrize("vg,mw_level,worst,device", [
    (2.2, 2.1, 2.2, "ms"),
    (2.1, 2.2, 2.2, "mw"),
])
def test_worst_of_gate_to_bulk_and_gate_to_source_either_order(vg, mw_level, worst, device):
    # ms off, its gate vg over a channel at 2.0 V; mw on, its gate at 0 V under mw_level
    f = bulk_judge(levels(vin=2.0, vg=vg, ctop=mw_level, pp=mw_level, well=mw_level))
    assert f["vmax_v"] == pytest.approx(worst, abs=1e-6)
    assert max((v, k) for k, v in f.items() if k.startswith("v_m"))[1] == f"v_{device}_v"


@pytest.mark.parametrize("vin,well,vj", [(2.0, 1.5, 2.0), (1.0, 2.4, 2.4)])
def test_junctions_either_order_and_apart_from_vmax(vin, well, vj):
    # ms on with 0.5 V of drive, its drain and source at vin over the substrate; mw off, all of
    # it at its well's level over the substrate
    f = bulk_judge(levels(vin=vin, vg=vin + 0.5, ctop=well, pp=well, z=well, well=well))
    assert f["vj_max_v"] == pytest.approx(vj, abs=1e-6)
    assert f["vmax_v"] == pytest.approx(0.5, abs=1e-6)


def test_missing_bulk_net_fails():
    text = levels(vin=1.0, vg=2.2).replace("v(xcore.xx1.well)", "v(xcore.xx1.other)")
    with pytest.raises(stress_post.StressError, match="well"):
        bulk_judge(text)


def test_garbled_bulk_data_fails():
    lines = levels(vin=1.0, vg=2.2).splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    with pytest.raises(stress_post.StressError, match="columns"):
        bulk_judge("\n".join(lines) + "\n")
