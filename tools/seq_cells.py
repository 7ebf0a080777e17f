#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_cells.py        Routed sequencer as kit cell transistors
# ---------------------------------------------------------------------------
"""Usage: seq_cells.py NETLIST KIT_SPICE OUTPUT

NETLIST is the flow's powered gate-level netlist. OUTPUT holds the kit's
subcircuit of every cell it uses and a subcircuit seq with vdd and vss pins.
"""
import re
import sys
from collections import Counter
from pathlib import Path

PORTS  = ["vdd", "vss", "clk", "rst_n", "en", "bias_en", "precharge", "bypass", "ready"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS  = {"VDD": "vdd", "VSS": "vss"}
DEVICE = re.compile(r"^x\S*\s.*\s(sky130_fd_pr__\w+)\s", re.I)


def fail(message):
    raise SystemExit(f"seq_cells: {message}")


def identifier(text):
    """A Verilog name, escaped or plain, without its escape."""
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_netlist(text):
    """Ports and instances (cell, name, {pin: net}) of the one module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        fail(f"expected one module, found {len(modules)}")
    name, _, body = modules[0]
    if identifier(name) != "seq":
        fail(f"module is {name}, not seq")

    ports, instances = {}, []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word in ("input", "output", "inout"):
            for port in statement[len(word):].split(","):
                ports[identifier(port)] = word
        elif word == "wire":
            continue
        elif word.startswith("sky130_fd_sc_hd__"):
            match = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$", statement, re.S)
            if not match:
                fail(f"cannot read instance '{statement[:60]}'")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3)):
                if re.search(r"'[bhd]", net):
                    fail(f"{identifier(match.group(2))}.{pin} is tied to a constant {net.strip()}")
                pins[pin] = identifier(net) if net.strip() else None
            instances.append((match.group(1), identifier(match.group(2)), pins))
        else:
            fail(f"cannot read statement '{statement[:60]}'")
    return ports, instances


def read_kit(text, cells):
    """Each needed cell's pins and its subcircuit text, from the kit's SPICE."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*$", text, re.S | re.M | re.I):
        if match.group(1) in cells:
            found[match.group(1)] = (match.group(2).split(), match.group(0))
    missing = sorted(set(cells) - set(found))
    if missing:
        fail(f"the kit's SPICE has no {', '.join(missing)}")
    return found


def node_of(net, used):
    if net in RAILS:
        return RAILS[net]
    node = spice_name(net)
    owner = used.setdefault(node.lower(), net)
    if owner != net:
        fail(f"nets {owner} and {net} both become node {node}")
    return node


def generate(netlist_text, kit_text, source):
    ports, instances = read_netlist(netlist_text)
    expected = {port for port in PORTS if port not in ("vdd", "vss")} | set(RAILS)
    if set(ports) != expected:
        fail(f"ports are {sorted(ports)}, expected {sorted(expected)}")

    cells = Counter(cell for cell, _, _ in instances)
    kit = read_kit(kit_text, cells)
    devices = {cell: sum(1 for line in body.splitlines() if DEVICE.match(line))
               for cell, (_, body) in kit.items()}

    used = {port: port for port in PORTS}
    names = Counter(spice_name(name).lower() for _, name, _ in instances)
    twice = sorted(name for name, count in names.items() if count > 1)
    if twice:
        fail(f"instances share the name {', '.join(twice)}")
    lines, open_pins = [], []
    for cell, name, pins in instances:
        kit_pins = kit[cell][0]
        unknown = sorted(set(pins) - set(kit_pins))
        if unknown:
            fail(f"{name}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in kit_pins:
            net = pins.get(pin)
            if pin in SUPPLY:
                if net is not None and RAILS.get(net) != SUPPLY[pin]:
                    fail(f"{name}.{pin} is on {net}, not on {SUPPLY[pin]}")
                nodes.append(SUPPLY[pin])
            elif net is None:
                nodes.append(node_of(f"{name}_{pin}_open", used))
                open_pins.append(f"{name}.{pin}")
            else:
                nodes.append(node_of(net, used))
        lines.append(f"x{spice_name(name)} {' '.join(nodes)} {cell}")

    empty = sorted(cell for cell in cells if devices[cell] == 0)
    header = [
        "* " + "-" * 75,
        "* seq_cells.spice     Generated by tools/seq_cells.py, do not edit",
        "* " + "-" * 75,
        f"* From {source}: {len(instances)} instances of {len(cells)} kit cells,",
        f"* {sum(cells[cell] * devices[cell] for cell in cells)} devices in all.",
        f"* Cells with no device: {', '.join(f'{cells[c]} {c}' for c in empty) or 'none'}.",
        f"* Pins left open: {', '.join(open_pins) or 'none'}.",
        "",
    ]
    subckts = [kit[cell][1] + "\n" for cell in sorted(cells)]
    top = [f".subckt seq {' '.join(PORTS)}", *lines, ".ends seq", ""]
    return "\n".join(header) + "\n".join(subckts) + "\n" + "\n".join(top)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip())
    netlist, kit, output = (Path(arg) for arg in argv[1:])
    text = generate(netlist.read_text(), kit.read_text(), netlist.name)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
