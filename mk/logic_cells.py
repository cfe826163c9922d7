#!/usr/bin/env python3
import json
import re
import sys

TOP = "baize_ctrl"
# subckt port, baize_ctrl port, bit
INPUTS = [("clk", "clk", 0), ("rst_n", "rst_n", 0), ("cmp", "cmp", 0), ("cal_skip", "cal_skip", 0)] + [
    (f"ti{i}", "trim_in", i) for i in range(5)] + [("scan", "scan", 0)]
OUTPUTS = [("chg", "chg", 0), ("dis", "dis", 0), ("sel", "sel", 0)] + [(f"t{i}", "trim", i) for i in range(5)] + [
    ("half", "half", 0), ("smp", "smp", 0), ("strobe", "strobe", 0)] + [(f"es{i}", "esel", i) for i in range(8)] + [
    (f"bead{i}", "bead", i) for i in range(8)] + [("valid", "valid", 0)]
SUPPLY = {"VPWR": "vdd_d", "VPB": "vdd_d", "VGND": "vss", "VNB": "vss"}
BUF = "sky130_fd_sc_hd__buf_2"
# clk and rst_n reach the flip-flops through a buffer, because the bench's edges (ns, through
# 1 kOhm) are slower than the slews that the kit's Liberty covers
INPUT_BUFFERS = {"clk": "sky130_fd_sc_hd__clkbuf_4", "rst_n": "sky130_fd_sc_hd__buf_4"}


def fail(message):
    sys.exit(f"logic_cells.py: {message}")


def kit_pins(path, wanted):
    """Pin order of the wanted subcircuits in the kit's SPICE library."""
    pins, name = {}, None
    with open(path) as kit:
        for line in kit:
            if line.startswith("+") and name:
                pins[name] += line[1:].split()
                continue
            name = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in wanted:
                name = words[1]
                pins[name] = [word for word in words[2:] if "=" not in word]
    missing = sorted(set(wanted) - set(pins))
    if missing:
        fail(f"not in {path}: {' '.join(missing)}")
    return pins


def main():
    if len(sys.argv) != 4:
        fail("usage: logic_cells.py NETLIST.json KIT_CELLS.spice OUT.spice")
    netlist_path, kit_path, out_path = sys.argv[1:]
    with open(netlist_path) as handle:
        modules = json.load(handle)["modules"]
    if TOP not in modules:
        fail(f"no module {TOP} in {netlist_path}")
    top = modules[TOP]
    ports = top["ports"]
    cells = top["cells"]

    # input bits take their port names, other bits n<id>
    names = {}
    for port, name, index in INPUTS:
        if name not in ports or ports[name]["direction"] != "input" or index >= len(ports[name]["bits"]):
            fail(f"input {name}[{index}] missing from the netlist")
        names[ports[name]["bits"][index]] = f"{port}_buf" if port in INPUT_BUFFERS else port
    declared = {name for _, name, _ in INPUTS + OUTPUTS}
    if set(ports) != declared:
        fail(f"ports differ: netlist {sorted(ports)}, expected {sorted(declared)}")
    for name in declared:
        listed = sorted(index for _, port, index in INPUTS + OUTPUTS if port == name)
        if listed != list(range(len(ports[name]["bits"]))):
            fail(f"{name} is {len(ports[name]['bits'])} bits wide, bits {listed} are listed")

    def net(bit):
        if isinstance(bit, str):
            fail(f"constant '{bit}' in the netlist: map constants to cells (hilomap)")
        return names.get(bit, f"n{bit}")

    types = sorted({cell["type"] for cell in cells.values()} | {BUF} | set(INPUT_BUFFERS.values()))
    for kind in types:
        if not re.fullmatch(r"sky130_fd_sc_hd__\w+", kind):
            fail(f"cell {kind} is not a kit cell")
    pins = kit_pins(kit_path, types)

    driven = set(names)
    lines = []
    for port, kind in INPUT_BUFFERS.items():
        wiring = dict(SUPPLY, A=port, X=f"{port}_buf")
        if set(pins[kind]) != set(wiring):
            fail(f"{kind} pins {pins[kind]}")
        lines.append(f"xi_{port} {' '.join(wiring[pin] for pin in pins[kind])} {kind}")
    for number, (name, cell) in enumerate(cells.items(), 1):
        kind, connections = cell["type"], cell["connections"]
        extra = set(connections) - set(pins[kind])
        if extra:
            fail(f"{name}: pins {sorted(extra)} not on {kind}")
        words = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                words.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail(f"{name}.{pin} is {len(bits)} bits wide")
                words.append(net(bits[0]))
                if cell.get("port_directions", {}).get(pin) == "output":
                    driven.add(bits[0])
            else:
                words.append(f"nc{number}_{pin}")  # unused output
        lines.append(f"x{number} {' '.join(words)} {kind}")

    for port, name, index in OUTPUTS:
        bit = ports[name]["bits"][index]
        if bit not in driven:
            fail(f"output {name}[{index}] has no driver")
        wiring = dict(SUPPLY, A=net(bit), X=port)
        if set(pins[BUF]) != set(wiring):
            fail(f"{BUF} pins {pins[BUF]}")
        lines.append(f"xo_{port} {' '.join(wiring[pin] for pin in pins[BUF])} {BUF}")

    order = ["vdd_d", "vss"] + [port for port, _, _ in INPUTS] + [port for port, _, _ in OUTPUTS]
    with open(out_path, "w") as out:
        out.write("* written by mk/logic_cells.py from the synthesised baize_ctrl, do not edit\n")
        out.write(f"* cells used: {' '.join(types)}\n")
        out.write(f".subckt baize_logic {' '.join(order)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(".ends baize_logic\n")


if __name__ == "__main__":
    main()
