#!/usr/bin/env python3

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuit" / "core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
NAMED = ROOT / "build" / "extracted" / "core_named.spice"


def bipolars(lines):
    """(line number, name, (collector, base, emitter)) of every npn13G2 instance."""
    found = []
    for number, line in enumerate(lines):
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() == "npn13g2":
            found.append((number, words[0], tuple(word.lower() for word in words[1:4])))
    return found


def thermal_settings(lines):
    """selft settings of the schematic's npn13G2, by name."""
    settings = {}
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() == "npn13g2":
            settings[words[0].upper()] = [word for word in words[6:] if word.lower().startswith("selft=")]
    return settings


def rename(schematic, extracted):
    """The extracted lines with each npn13G2 named after a schematic device on the same three nets."""
    wanted = defaultdict(list)
    for _, name, nets in bipolars(schematic):
        wanted[nets].append(name.upper())
    lines = list(extracted)
    drawn = bipolars(lines)
    if len(drawn) != sum(map(len, wanted.values())):
        sys.exit(f"{len(drawn)} npn13G2 extracted against {sum(map(len, wanted.values()))} in the schematic")

    # Signoff already names a device that is alone on its nets; pairs take the names left over, in order.
    taken = {name.upper() for _, name, _ in drawn}
    for nets in wanted:
        wanted[nets] = [name for name in wanted[nets] if name not in taken]
    for number, name, nets in drawn:
        if not re.fullmatch(r"X\d+", name):
            continue
        if not wanted[nets]:
            sys.exit(f"{name} on {' '.join(nets)} has no schematic device left to take its name")
        lines[number] = wanted[nets].pop(0) + lines[number][len(name):]

    # Magic's netlist drops instance parameters, so a cell whose self-heating is off in the
    # schematic gets selft back here. It is a model switch, not geometry.
    settings = thermal_settings(schematic)
    for number, name, _ in bipolars(lines):
        extra = settings.get(name.upper(), [])
        if extra and "selft=" not in lines[number].lower():
            lines[number] = lines[number].rstrip() + " " + " ".join(extra)
    return lines


def main():
    schematic = re.sub(r"\n\+", " ", SCHEMATIC.read_text()).splitlines()
    lines = rename(schematic, EXTRACTED.read_text().splitlines())
    NAMED.write_text("\n".join(lines) + "\n")
    print(f"wrote {NAMED.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
