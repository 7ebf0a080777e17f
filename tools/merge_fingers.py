#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py    Extracted fingers merged into the schematic's devices
# ---------------------------------------------------------------------------
"""Usage: merge_fingers.py EXTRACTED SCHEMATIC OUTPUT

Magic writes one transistor for every finger. Each finger is folded into the
schematic device with the same model, gate, body, length and channel nets,
oriented as that device, so widths, junction areas and perimeters add and nf
counts the fingers. Schematic devices in parallel with the same length share
the fingers in their order, each up to its own nf. Shorted dummies are kept,
one device for each net, and a shorted dummy capacitor or resistor each under
a name of its own. A subcircuit of passives alone (a capacitor array) is read
too.
Every other line (wiring capacitors, resistors, MIM capacitors) is copied,
and resistors and capacitors take their schematic names from their nets.
"""
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """SPICE lines with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def split(card):
    """Name, nets, model and parameters of an X card."""
    words = card.split()
    at = next((index for index, word in enumerate(words) if "=" in word), len(words))
    params = {}
    for word in words[at:]:
        key, _, value = word.partition("=")
        params[key.lower()] = value.strip("'")
    return words[0], words[1:at - 1], words[at - 1], params


def kind(model):
    for name in ("pfet", "nfet", "res", "cap"):
        if f"__{name}" in model:
            return name
    raise ValueError(f"unknown model {model}")


def schematic_devices(text):
    devices = []
    for card in cards(text):
        if card.lower().startswith("x"):
            name, nets, model, params = split(card)
            devices.append((name, nets, kind(model), params))
    if not devices:
        raise ValueError("the schematic holds no devices")
    return devices


def fet_key(nets, model, length):
    drain, gate, source, body = nets
    return (model, gate, body, frozenset((drain, source)), round(length, 4))


def merge(extracted, schematic):
    devices = schematic_devices(schematic)
    fets = {}
    passives = {}
    for name, nets, device, params in devices:
        if device in ("pfet", "nfet"):
            fets.setdefault(fet_key(nets, device, number(params["l"])), []).append(
                (name, nets, number(params.get("nf", "1"))))
        elif device in ("res", "cap"):
            passives.setdefault((device, frozenset(nets[:2])), []).append(name)

    header, body, merged = None, [], OrderedDict()
    dummies = passive_count = 0
    for card in cards(extracted):
        word = card.split()[0].lower()
        if word == ".subckt":
            header = card
        elif word == ".ends":
            break
        elif header is None:
            continue
        elif word.startswith("x"):
            name, nets, model, params = split(card)
            device = kind(model)
            if device in ("res", "cap"):
                if nets[0] == nets[1]:
                    dummies += 1
                    body.append(" ".join([f"xdummy_{nets[0]}_{device}{dummies}"] + card.split()[1:]))
                    continue
                names = passives.get((device, frozenset(nets[:2])))
                if not names:
                    raise ValueError(f"no schematic {device} on {' '.join(nets[:2])}")
                body.append(" ".join([names.pop(0)] + card.split()[1:]))
                passive_count += 1
                continue
            length = number(params["l"])
            candidates = fets.get(fet_key(nets, device, length))
            if candidates is None:
                if len(set(nets[:3])) != 1:
                    raise ValueError(f"finger {name} on {' '.join(nets)} is in no schematic device")
                match = (f"xdummy_{nets[0]}_{device}", nets)
            else:
                # parallel twins take their fingers in turn, each up to its own nf
                match = next((candidate for candidate in candidates
                              if candidate[0] not in merged or merged[candidate[0]]["nf"] < candidate[2]),
                             candidates[-1])[:2]
            drain = nets[0] == match[1][0]
            values = {key: number(params.get(key, "0")) for key in SUMMED}
            if not drain:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            entry = merged.setdefault(match[0], {"nets": match[1], "model": model, "l": length,
                                                 "nf": 0, **{key: 0.0 for key in SUMMED}})
            entry["nf"] += 1
            for key in SUMMED:
                entry[key] += values[key]
        else:
            body.append(card)
    if header is None or not (merged or passive_count):
        raise ValueError("the extracted netlist holds no subcircuit with devices")

    lines = [header]
    for name, entry in merged.items():
        sizes = " ".join(f"{key}={entry[key]:.6g}" for key in SUMMED)
        lines.append(f"{name} {' '.join(entry['nets'])} {entry['model']} l={entry['l']:g} "
                     f"nf={entry['nf']} {sizes}")
    return "\n".join(lines + body + [".ends"]) + "\n"


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    extracted, schematic, output = sys.argv[1:]
    try:
        text = merge(open(extracted).read(), open(schematic).read())
    except (ValueError, KeyError) as error:
        raise SystemExit(f"merge_fingers: {extracted}: {error}")
    note = f"* Generated by tools/merge_fingers.py from {extracted} and {schematic}\n"
    with open(output, "w") as file:
        file.write(note + text)


if __name__ == "__main__":
    main()
