import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "mk"))
import wake_flops  # noqa: E402

HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "baize_ctrl" / "base" / "6_final.v"
INCLUDE = ROOT / "build" / "wake"
TB = ROOT / "tests" / "logic" / "baize_ctrl_wake_tb.sv"


def test_flops_with_escaped_names_and_set_or_reset():
    found = wake_flops.flops((CASES / "wake_netlist.v").read_text())
    assert found == [(r"\phase_q[0]$_DFF_PN1_", ["SET_B"]), ("_301_", ["RESET_B"])]
    text = wake_flops.include(found)
    assert "localparam int FLOPS = 2;" in text
    assert r"force dut.\phase_q[0]$_DFF_PN1_ .SET_B = 1'b1;" in text
    assert "force dut._301_ .D = flop_start[1];" in text
    assert "release dut._301_ .RESET_B;" in text


def test_netlist_without_flops_fails():
    with pytest.raises(wake_flops.NetlistError):
        wake_flops.flops("module m (a, y);\n sky130_fd_sc_hd__inv_1 u (.A(a), .Y(y));\nendmodule\n")


def gate_level_run(tmp_path, tb_text, netlist=None):
    if not NETLIST.exists() or not (INCLUDE / "wake_flops.vh").exists():
        pytest.fail("the flow's netlist is not built: run make first")
    if netlist is None:
        netlist = NETLIST.read_text()
    (tmp_path / "netlist.v").write_text(netlist)
    tb = tmp_path / "tb.sv"
    tb.write_text(tb_text)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{INCLUDE}",
                    "-o", str(vvp), str(HD / "primitives.v"), str(HD / "sky130_fd_sc_hd.v"),
                    str(tmp_path / "netlist.v"), str(tb)], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)


def bad_seeds(run):
    assert "wake tb finished" in run.stdout
    return int(run.stdout.split("bad_seeds = ")[1].split()[0])


def test_without_the_wake_reset_random_starts_show(tmp_path):
    text = TB.read_text()
    assert text.count("    rst_n = 1'b0;\n") == 1
    run = gate_level_run(tmp_path, text.replace("    rst_n = 1'b0;\n", "    rst_n = 1'b1;\n"))
    assert bad_seeds(run) > 32


def test_clean_netlist_passes(tmp_path):
    assert bad_seeds(gate_level_run(tmp_path, TB.read_text())) == 0


@pytest.mark.parametrize("flop", ["\\bead[0]$_DFFE_PN0P_ ", "\\esel[3]$_DFFE_PN0P_ "])
def test_one_flop_without_reset_shows(tmp_path, flop):
    netlist = NETLIST.read_text()
    start = netlist.index(flop)
    end = netlist.index(");", start)
    cell = netlist[start:end]
    assert cell.count(".RESET_B(") == 1
    unreset = re.sub(r"\.RESET_B\(\S+?\)", ".RESET_B(1'b1)", cell)
    bad = bad_seeds(gate_level_run(tmp_path, TB.read_text(), netlist[:start] + unreset + netlist[end:]))
    assert 0 < bad < 64


def test_bench_fails_when_no_seed_runs(tmp_path):
    text = TB.read_text()
    assert "localparam int  SEEDS      = 64;" in text
    run = gate_level_run(tmp_path, text.replace("SEEDS      = 64;", "SEEDS      = 0;"))
    assert "wake tb finished" not in run.stdout


def runner(tmp_path, printed):
    """benches/logic_wake.sh in a stand-in project whose bench prints the given lines."""
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic_wake.sh", tmp_path / "benches")
    (tmp_path / "build" / "wake").mkdir(parents=True)
    (tmp_path / "Makefile").write_text("build/wake/baize_ctrl_wake.vvp:\n\t@true\n")
    body = "".join(f'    $display("{line}");\n' for line in printed)
    src = tmp_path / "stub.v"
    src.write_text(f"module stub;\n  initial begin\n{body}    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "build" / "wake" / "baize_ctrl_wake.vvp"),
                    str(src)], check=True)
    return subprocess.run(["bash", str(tmp_path / "benches" / "logic_wake.sh")],
                          capture_output=True, text=True)


def test_runner_prints_both_counts(tmp_path):
    run = runner(tmp_path, ["seeds = 64", "bad_seeds = 3", "wake tb finished"])
    assert run.returncode == 0
    assert run.stdout == "seeds = 64\nbad_seeds = 3\n"


@pytest.mark.parametrize("printed", [
    ["seeds = 0", "bad_seeds = 0", "wake tb finished"],
    ["seeds = 64", "wake tb finished"],
    ["seeds = 64", "bad_seeds = x", "wake tb finished"],
    ["seeds = 64", "bad_seeds = 0"],
])
def test_runner_fails_without_a_figure(tmp_path, printed):
    run = runner(tmp_path, printed)
    assert run.returncode != 0
    assert run.stdout == ""


def test_trim_following_its_input_shows(tmp_path):
    netlist = NETLIST.read_text()
    for k in range(5):
        flop = f"\\trim[{k}]$_DFFE_PN0P_ "
        start = netlist.index(flop)
        end = netlist.index(");", start)
        cell = netlist[start:end]
        assert cell.count(".D(") == 1
        netlist = netlist[:start] + re.sub(r"\.D\(\S+?\)", f".D(trim_in[{k}])", cell) + netlist[end:]
    assert bad_seeds(gate_level_run(tmp_path, TB.read_text(), netlist)) == 64
