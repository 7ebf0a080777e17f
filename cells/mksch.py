#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mksch.py            Types an xschem leaf from its device table
# ---------------------------------------------------------------------------
"""Write cells/NAME.sch from cells/NAME.cell.

A .cell file is the leaf's device table in SPICE order, one device a line,
with the reason for its size after a semicolon:

    .subckt ota vdd vss inp inn outp outn
    XM1 d g s b pfet_01v8 W=8 L=1 nf=4 ; input pair, gm/Id near 18
    XC1 a b cap_mim_m3_1 W=10 L=10      ; divider bypass
    XR1 p m b res_high_po W=0.35 L=500  ; divider segment, 0.5 Mohm
    C1  n vss 5f                        ; estimated wire load
    .ends

The schematic places every device on a grid with a labelled stub on each
pin, so xschem joins nets by name. Devices keep the kit's symbols and their
junction-area expressions.
"""
import re
import sys
from pathlib import Path

# symbol, pin order and pin offsets
SYMBOLS = {
    "nfet_01v8":    ("sky130_fd_pr/nfet_01v8.sym",    ["D", "G", "S", "B"], {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet_01v8":    ("sky130_fd_pr/pfet_01v8.sym",    ["D", "G", "S", "B"], {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", ["c0", "c1"],         {"c0": (0, -30), "c1": (0, 30)}),
    "res_high_po":  ("sky130_fd_pr/res_high_po.sym",  ["P", "M", "B"],      {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "capa":         ("capa.sym",                      ["p", "m"],           {"p": (0, -30), "m": (0, 30)}),
}
STUB = {"D": (0, -20), "S": (0, 20), "G": (-20, 0), "B": (20, 0),
        "c0": (0, -20), "c1": (0, 20), "P": (0, -20), "M": (0, 20),
        "p": (0, -20), "m": (0, 20)}
DEFAULTS = {"nfet_01v8": {"nf": "1", "mult": "1"}, "pfet_01v8": {"nf": "1", "mult": "1"},
            "cap_mim_m3_1": {"MF": "1"}, "res_high_po": {"mult": "1"}}
FET_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PITCH_X, PITCH_Y, PER_ROW = 260, 200, 6


def parse(text):
    name, ports, devices = None, [], []
    for raw in text.splitlines():
        line, _, comment = raw.partition(";")
        line, comment = line.strip(), comment.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif name is None:
            raise SystemExit(f"mksch: device before .subckt: {raw}")
        else:
            inst = words[0]
            kind = "capa" if inst[0] in "Cc" else next((w for w in words[1:] if w in SYMBOLS), None)
            if kind is None:
                raise SystemExit(f"mksch: no known device on line: {raw}")
            symbol, pins, _ = SYMBOLS[kind]
            if kind == "capa":
                nets, params = words[1:3], {"value": words[3]}
                if len(words) != 4:
                    raise SystemExit(f"mksch: a wire load takes two nets and a value: {raw}")
            else:
                at = words.index(kind)
                nets = words[1:at]
                params = dict(DEFAULTS.get(kind, {}))
                for word in words[at + 1:]:
                    key, equals, value = word.partition("=")
                    if not equals:
                        raise SystemExit(f"mksch: parameter without a value: {raw}")
                    params[key] = value
            if len(nets) != len(pins):
                raise SystemExit(f"mksch: {inst} needs {len(pins)} nets, has {len(nets)}")
            devices.append((inst, kind, nets, params, comment))
    if name is None:
        raise SystemExit("mksch: no .subckt line")
    return name, ports, devices


def attributes(inst, kind, params):
    if kind == "capa":
        return f"name={inst} value={params['value']} m=1"
    name = inst[1:] if inst[0] in "Xx" else inst
    body = " ".join(f"{k}={v}" for k, v in params.items())
    extra = f" {FET_AREAS}" if kind.endswith("fet_01v8") else ""
    return f"name={name} {body}{extra} model={kind} spiceprefix=X"


def write(name, ports, devices, source):
    out = ["v {xschem version=3.4.7 file_version=1.2}",
           "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{name}: typed out by cells/mksch.py from {source}, edit the table and rerun}} 0 -160 0 0 0.3 0.3 {{}}"]
    for number, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -200 {number * 20} 0 0 {{name=p{number + 1} lab={port}}}")
    for index, (inst, kind, nets, params, comment) in enumerate(devices):
        x = (index % PER_ROW) * PITCH_X
        y = (index // PER_ROW) * PITCH_Y
        symbol, pins, offsets = SYMBOLS[kind]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(inst, kind, params)}}}")
        for pin, net in zip(pins, nets):
            px, py = x + offsets[pin][0], y + offsets[pin][1]
            lx, ly = px + STUB[pin][0], py + STUB[pin][1]
            out.append(f"N {px} {py} {lx} {ly} {{lab={net}}}")
            out.append(f"C {{lab_pin.sym}} {lx} {ly} 0 {0 if pin != 'G' else 1} {{name=l{index}_{pin} lab={net}}}")
        if comment:
            out.append(f"T {{{comment.replace('{', '(').replace('}', ')')}}} {x - 30} {y + 45} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mksch.py CELL.cell OUT.sch")
    source = Path(sys.argv[1])
    name, ports, devices = parse(source.read_text())
    Path(sys.argv[2]).write_text(write(name, ports, devices, source.name))


if __name__ == "__main__":
    main()
