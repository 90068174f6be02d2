"""A drawn block's netlist for the benches: Magic's extraction with each device's parallel fingers merged.

    python3 -m lugsail.fingers MAGIC.spice OUT.spice

Magic writes every finger of a multi-finger transistor as a device of its own (the unit's 155 transistor
fingers are 52 devices, the cmfb's 55 are 20). Fingers of one model, length and finger
width whose gate, bulk and the pair of source and drain nets are the same are one device: it becomes one
instance with ng fingers, w their sum, and the junction areas and perimeters of each side summed, a
finger drawn the other way round adding its drain to the first one's drain side. This is the netlist that
the kit's model takes for a multi-finger device (w the total, nf = ng, as/ad/ps/pd given). Every other
line (resistor stripes, wiring capacitors, the float ties) is kept as Magic wrote it.
Exit status 1 on a file that can't be read as such a netlist.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(?:lv|hv)_[np]mos$")
# Size keys that the merged device sums; the others must be the same on every finger
SUMMED_AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """A netlist that is not one flat extracted subcircuit."""


def value(text):
    """A SPICE number with an optional scale letter (1.36p, 8.68u, 4e-06)."""
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def joined(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, [d, g, s, b], model, {key: number}) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or not MOS.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{words[0]}: {word!r} is no key=value")
        sizes[key.lower()] = value(text)
    for key in ("w", "l", *SUMMED_AREAS):
        if key not in sizes:
            raise NetlistError(f"{words[0]} has no {key}")
    if sizes.get("ng", 1) != 1 or sizes.get("m", 1) != 1:
        raise NetlistError(f"{words[0]} is already more than one finger")
    return words[0], words[1:5], words[5], sizes


def merge(text):
    """The netlist text with parallel fingers merged; raises NetlistError on a netlist it can't read."""
    lines = joined(text)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the file holds no single .subckt ... .ends")
    groups, kept = {}, []
    for line in lines:
        found = transistor(line)
        if found is None:
            kept.append(line)
            continue
        name, (d, g, s, b), model, sizes = found
        others = tuple(sorted((key, number) for key, number in sizes.items() if key not in ("w", *SUMMED_AREAS)))
        key = (model.lower(), g, b, frozenset((d, s)), round(sizes["w"] * 1e9), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (d, g, s, b), "model": model, "others": others,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(key)
        device = groups[key]
        same_way = d == device["nodes"][0]
        device["w"] += sizes["w"]
        device["ng"] += 1
        device["ad"] += sizes["ad"] if same_way else sizes["as"]
        device["as"] += sizes["as"] if same_way else sizes["ad"]
        device["pd"] += sizes["pd"] if same_way else sizes["ps"]
        device["ps"] += sizes["ps"] if same_way else sizes["pd"]
    if not groups:
        raise NetlistError("the file holds no transistor")
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = groups[item]
        sizes = [f"w={device['w']:.6g}", f"ng={device['ng']}",
                 *(f"{key}={device[key]:.6g}" for key in SUMMED_AREAS),
                 *(f"{key}={number:.6g}" for key, number in device["others"])]
        out.append(" ".join([device["name"], *device["nodes"], device["model"], *sizes]))
    return "\n".join(out) + "\n", sum(device["ng"] for device in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lugsail.fingers MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    title = (f"* {source.stem}: Magic's extraction with parallel fingers merged ({fingers} fingers as {devices} "
             f"devices), written by lugsail/fingers.py from {source.name}\n")
    target.write_text(title + text)
    print(f"{source.stem}: {fingers} transistor fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
