#!/usr/bin/env python3
"""Writes build/extracted/CELL_named.spice: each drawn block's extraction with its schematic's device names."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("core", "input_stage", "out_buffer")

# TERMINALS
# Terminal count of each device, and the terminals that may swap (resistor ends, MOS source and drain).
DEVICES = {"npn13g2": (4, ()), "rppd": (3, (0, 1)), "cap_cmim": (2, ()),
           "sg13_hv_nmos": (4, (0, 2)), "sg13_hv_pmos": (4, (0, 2))}


def devices(lines):
    """(line number, name, model, net key) of every kit device instance."""
    found = []
    for number, line in enumerate(lines):
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1].lower() not in DEVICES:
            continue
        model = plain[-1].lower()
        count, swap = DEVICES[model]
        nets = [word.lower() for word in plain[:count]]
        if swap:
            first, second = swap
            nets[first], nets[second] = sorted((nets[first], nets[second]))
        found.append((number, words[0], model, (model, tuple(nets))))
    return found


def thermal_settings(lines):
    """selft settings of the schematic's npn13G2, by name."""
    settings = {}
    for number, name, model, _ in devices(lines):
        if model == "npn13g2":
            words = lines[number].split("$")[0].split()
            settings[name.upper()] = [word for word in words if word.lower().startswith("selft=")]
    return settings


def rename(schematic, extracted):
    """The extracted lines with each device named after a schematic device on the same nets.

    Every schematic device must be found. Further fingers of one device take its name with a
    suffix, and devices that the schematic lacks (dummies on one net) keep their numbers.
    """
    wanted = defaultdict(list)
    for _, name, _, key in devices(schematic):
        wanted[key].append(name.upper())
    lines = list(extracted)
    drawn = devices(lines)

    bipolars = [key for _, _, model, key in drawn if model == "npn13g2"]
    expected = sum(len(names) for key, names in wanted.items() if key[0] == "npn13g2")
    if len(bipolars) != expected:
        sys.exit(f"{len(bipolars)} npn13G2 extracted against {expected} in the schematic")

    # Signoff already names a device that is alone on its nets; the others take the names left over, in order.
    taken = {name.upper() for _, name, _, _ in drawn}
    left = {key: [name for name in names if name not in taken] for key, names in wanted.items()}
    fingers = defaultdict(int)
    for number, name, model, key in drawn:
        if name.upper() in wanted.get(key, []):
            fingers[name.upper()] += 1
            continue
        if not re.fullmatch(r"X\d+", name):
            sys.exit(f"{name} is named but sits on {' '.join(key[1])}, where the schematic has no such device")
        if left.get(key):
            new = left[key].pop(0)
        elif wanted.get(key):
            new = wanted[key][0]
        elif len(set(key[1])) == 1:
            continue
        else:
            sys.exit(f"{name} ({model} on {' '.join(key[1])}) has no schematic device on the same nets")
        fingers[new] += 1
        if fingers[new] > 1:
            new = f"{new}_{fingers[new]}"
        lines[number] = new + lines[number][len(name):]

    missing = sorted(name for names in wanted.values() for name in names if not fingers[name])
    if missing:
        sys.exit(f"no extracted device for {', '.join(missing)}")

    # Magic's netlist drops instance parameters, so a cell whose self-heating is off in the
    # schematic gets selft back here. It is a model switch, not geometry.
    settings = thermal_settings(schematic)
    for number, name, model, _ in devices(lines):
        extra = settings.get(name.upper(), [])
        if model == "npn13g2" and extra and "selft=" not in lines[number].lower():
            lines[number] = lines[number].rstrip() + " " + " ".join(extra)
    return lines


def merge_fingers(lines):
    """MOS fingers of one device that are alike on the same nets, as one line with m.

    Each finger is its own instance in the extraction, so a mirror drawn as unit devices would
    put hundreds of MOS in every bench. Alike fingers in parallel are one device times m.
    """
    groups, order = defaultdict(list), []
    for number, name, model, _ in devices(lines):
        if not model.startswith("sg13_hv_"):
            continue
        words = lines[number].split()
        nets, settings = words[1:5], dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if nets[0].lower() > nets[2].lower():
            nets[0], nets[2] = nets[2], nets[0]
            swapped = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
            settings = {swapped.get(setting, setting): value for setting, value in settings.items()}
        count = float(settings.pop("m", 1))
        key = (model, tuple(net.lower() for net in nets), tuple(sorted(settings.items())))
        if key not in groups:
            order.append(key)
        groups[key].append((number, re.sub(r"_\d+$", "", name), nets, words[5], count))

    merged, used = list(lines), defaultdict(int)
    for key in order:
        members = groups[key]
        if len(members) == 1:
            continue
        number, name, nets, model, _ = members[0]
        used[name] += 1
        if used[name] > 1:
            name = f"{name}_{used[name]}"
        settings = " ".join(f"{setting}={value}" for setting, value in key[2])
        total = sum(member[4] for member in members)
        merged[number] = f"{name} {' '.join(nets)} {model} {settings} m={total:g}"
        for member in members[1:]:
            merged[member[0]] = None
    return [line for line in merged if line is not None]


def main():
    for cell in sys.argv[1:] or CELLS:
        schematic = re.sub(r"\n\+", " ", (ROOT / "circuit" / f"{cell}.spice").read_text()).splitlines()
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        named = ROOT / "build" / "extracted" / f"{cell}_named.spice"
        lines = merge_fingers(rename(schematic, extracted.read_text().splitlines()))
        named.write_text("\n".join(lines) + "\n")
        print(f"wrote {named.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
