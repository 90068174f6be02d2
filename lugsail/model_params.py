"""The channel model's parameters from what the block runs print: netlist counts, harmonics, fits."""

import re
import numpy as np

from lugsail.model import ModelError

UNIT = "transconductor"


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt_body(text, name):
    """The lines of one subcircuit."""
    body, inside = [], False
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(words)
    raise ModelError(f"no subcircuit {name} in the netlist")


def shaper_nodes(text, node1=("inp", "inn"), node2=("outp", "outn")):
    """What loads each node of the shaper, read from its netlist.

    Returns {node: {"outputs": units driving it, "inputs": units sensing it, "cmfb": cmfbs sensing it,
    "mim": {side: [cap_cmim parameter text]}, "fixed": {side: farads of plain capacitors}}}, for
    node in (1, 2); a unit counts once per node pair it touches with both of its inputs or outputs."""
    _, body = subckt_body(text, "shaper")
    nodes = {}
    for number, pair in ((1, node1), (2, node2)):
        found = {"outputs": 0, "inputs": 0, "cmfb": 0, "mim": {side: [] for side in pair},
                 "fixed": {side: 0.0 for side in pair}}
        for words in body:
            kind = words[-1] if "=" not in words[-1] else None
            if words[0].lower().startswith("x") and UNIT in words:
                cell = words.index(UNIT)
                ports = words[1:cell]
                if len(ports) != 11:
                    raise ModelError(f"{words[0]}: a unit needs 11 ports, found {len(ports)}")
                if set(ports[2:4]) == set(pair):
                    found["inputs"] += 1
                if set(ports[4:6]) == set(pair):
                    found["outputs"] += 1
            elif words[0].lower().startswith("x") and kind == "cmfb":
                if set(words[3:5]) == set(pair):
                    found["cmfb"] += 1
            elif words[0].lower().startswith("x") and "cap_cmim" in words:
                if words[1] in pair and words[2] == "vss":
                    found["mim"][words[1]].append(" ".join(words[words.index("cap_cmim") + 1:]))
            elif words[0].lower().startswith("c") and len(words) >= 4:
                if words[1] in pair and words[2] == "vss":
                    found["fixed"][words[1]] += spice_number(words[3])
        if found["outputs"] == 0 or found["inputs"] == 0:
            raise ModelError(f"node {number}: no unit drives or senses {pair}")
        nodes[number] = found
    return nodes


def shaper_units(text, node1=("inp", "inn"), node2=("outp", "outn")):
    """(G12, G21, G22) as unit counts: node 2 onto node 1, node 1 onto node 2, node 2 onto itself."""
    _, body = subckt_body(text, "shaper")
    counts = {(2, 1): 0, (1, 2): 0, (2, 2): 0}
    pairs = {1: set(node1), 2: set(node2)}
    for words in body:
        if words[0].lower().startswith("x") and UNIT in words:
            ports = words[1:words.index(UNIT)]
            if len(ports) != 11:
                raise ModelError(f"{words[0]}: a unit needs 11 ports, found {len(ports)}")
            source = next((k for k, pair in pairs.items() if set(ports[2:4]) == pair), None)
            drain = next((k for k, pair in pairs.items() if set(ports[4:6]) == pair), None)
            if (source, drain) in counts:
                counts[(source, drain)] += 1
    if not all(counts.values()):
        raise ModelError(f"the shaper lacks one of G12, G21, G22: {counts}")
    return counts[(2, 1)], counts[(1, 2)], counts[(2, 2)]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (100f, 1.5meg, 2e-12)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def cubic_from_record(time, current, f0, amplitude):
    """The unit's a3 in f(v) = v - a3 v^3 from its output current under v = A sin(w t): least squares
    of the record on sin and cos at f0 and 3 f0 over whole periods, then with b1, b3 the sine parts,
    b3 / b1 = r = (a3 A^2 / 4) / (1 - 3 a3 A^2 / 4), so a3 = 4 r / ((1 + 3 r) A^2), r taken as the
    third's size over the fundamental's with the sign of its in-phase part. Returns (a3, HD3 dBc)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 16 or not np.all(np.isfinite(current)):
        raise ModelError("the HD3 record is empty, short or not finite")
    period = 1 / f0
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 1:
        raise ModelError("the HD3 record holds no whole period")
    keep = time >= time[-1] - periods * period - 1e-15
    t, y = time[keep], current[keep]
    w = 2 * np.pi * f0
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.sin(3 * w * t), np.cos(3 * w * t),
                             np.ones_like(t)])
    (b1, c1, b3, c3, _), *_ = np.linalg.lstsq(basis, y, rcond=None)
    first = np.hypot(b1, c1)
    if first == 0:
        raise ModelError("no fundamental in the HD3 record")
    # the third's size, with its sign against the fundamental's: the sign of its part in phase with
    # sin(3 (w t + phase)), which a delay through the unit turns only a little
    phase = np.arctan2(c1, b1)
    third = b3 * np.cos(3 * phase) + c3 * np.sin(3 * phase)
    ratio = np.copysign(np.hypot(b3, c3), third) / first
    a3 = 4 * ratio / ((1 + 3 * ratio) * amplitude ** 2)
    return float(a3), float(20 * np.log10(max(np.hypot(b3, c3), 1e-30) / first))


def replica_line(gms, helds):
    """held = -Vth_eff + K Gu through the replica's runs at two codes or more: (K, Vth_eff)."""
    gms = np.asarray(gms, dtype=float)
    helds = np.asarray(helds, dtype=float)
    if gms.size < 2 or gms.size != helds.size or np.ptp(gms) <= 0:
        raise ModelError("the replica's line needs two codes of different Gm")
    slope, intercept = np.polyfit(gms, helds, 1)
    if slope <= 0:
        raise ModelError("the replica's held voltage does not grow with Gm")
    return float(slope), float(-intercept)
