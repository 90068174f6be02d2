"""Whole channel, in two runs of benches/channel.sp at the corner that the sign-off run sets.

0. The front end alone (CSA, servo, shaper, DAC at the reset code 32), the ENC bench's circuit and
   its ways to a DC operating point: the whole channel's own stepping falls into the CSA's railed
   state (input near 0 V), which a supply ramp also reaches.
1. The operating point of the whole channel with the search left out (logic = 0) and its outputs at
   the reset state, from the front end's node voltages and the bench's guesses for the replica.
2. The start-up calibration and the test charges (logic = 1, the search through d_cosim), with every
   node of run 1 as a .nodeset. Without it each of the logic's event passes at time zero starts the
   whole channel's operating point again from scratch, and none converges.

The figures come from lugsail.channel_post, on the channel.txt and decisions.txt that run 2 writes.
"""

import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import channel_post, ngspice, tuning

import enc  # the front end and its operating-point guesses (benches/enc.py)
from lugsail.measure import MeasureError

DECK = Path(__file__).resolve().parent / "channel.sp"

# Each run's time limit; the sign-off run's own limit (the bench's minutes) holds the two together
OP_MINUTES = 15
TRAN_MINUTES = 100


def body(corner, logic):
    """The bench deck at this corner: the project's files that it includes typed in (so that the logic's
    $ROOT path is seen in them too) after the corner's preamble, the logic's switch set, and the
    bench's load parameter from the sign-off run where one is given."""
    lines = DECK.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            kept += ["* " + line, *(corner.root / line.split()[1]).read_text().splitlines()]
        else:
            kept.append(line)
    deck = "\n".join([lines[0], corner.preamble(stdcells=True), *kept])
    # ngspice lowercases the netlist, quoted paths too, so each $ROOT file (the compiled logic) is
    # copied into the run folder and named there without a directory
    files = re.findall(r"\$ROOT/([^\s\"\]]+)", deck)
    if not files:
        raise ngspice.SimulationError("the channel deck names no $ROOT file for its logic")
    for name in files:
        source = corner.root / name
        if Path(name).name != Path(name).name.lower():
            raise ngspice.SimulationError(f"{name}: ngspice would read its name in lower case")
        shutil.copyfile(source, corner.folder / Path(name).name)
        deck = deck.replace(f"$ROOT/{name}", Path(name).name)
    deck, count = re.subn(r"(?m)^\.param logic\s*=\s*\d+\s*$", f".param logic={logic}", deck)
    if count != 1:
        raise ngspice.SimulationError("the channel deck sets no .param logic")
    cdet = os.environ.get("SIGNOFF_CDET")
    if cdet:
        deck, count = re.subn(r"(?m)^\.param cdet\s*=\s*\S+\s*$", f".param cdet={cdet}", deck)
        if count != 1:
            raise ngspice.SimulationError("the channel deck sets no .param cdet")
    return deck


def control(deck, lines):
    """The deck with its .control block replaced by these lines."""
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < start:
        raise ngspice.SimulationError("the channel deck has no .control block")
    return deck[:start] + "\n".join([".control", *lines, ".endc"]) + deck[end + len(".endc"):]


# A .nodeset line with its continuation lines
NODESET = re.compile(r"(?m)^\.nodeset.*\n(?:\+.*\n)*")

# The reset code, and the lowest CSA output that is its working state (the railed one is near 0.1 V)
RESET_CODE = 32
CSA_OUT_MIN = 0.3

# Front-end nodes whose channel counterpart is not the same node under xchannel: the bench's own, the
# DAC's bits (the buffered code) and the front-end deck's stand-ins for the replica and comparator
TOP_LEVEL = ("in", "outp", "outn", "iref", "refsup", "vdd", "sub_en")
SKIPPED = ("hold1", "hold2", "ib_replica", "ib_cmp")


def channel_node(node):
    """The channel's name of a front-end deck's node, or None where the channel has no counterpart."""
    if node in SKIPPED or node.startswith("xload_"):
        return None
    if node in TOP_LEVEL or node.startswith("xdet."):
        return node
    bit = re.fullmatch(r"d([0-5])", node)
    if bit:
        return f"code{bit.group(1)}"
    return f"xchannel.{node}"


def under_channel(nodes, skipped=()):
    """{node: volts} of a block's deck under the channel's names, less the nodes it has no counterpart of."""
    renamed = {}
    for node, value in nodes.items():
        name = channel_node(node)
        if name and node not in skipped:
            renamed[name] = value
    return renamed


def front_end_nodes(corner):
    """Node voltages of the front end alone at the reset code (the ENC bench's circuit, from the first
    of its ways that reaches a DC operating point), under the channel's names."""
    _, nodes = enc.converging_front_end(corner, RESET_CODE, "op_fe")
    return under_channel(nodes)


def replica_nodes(corner):
    """Node voltages of the replica and comparator alone in reset (code 32, the replica's reset switch
    closed, sample and strobe low), under the channel's names."""
    bits = "\n".join(f"vd{bit} d{bit} 0 {corner.vdd if RESET_CODE >> bit & 1 else 0}" for bit in range(6))
    deck = "\n".join([
        corner.preamble("spice/replica.sp", stdcells=True),
        tuning.bias_block({"ib_replica", "ib_dac", "ib_cmp"}), bits,
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac",
        "xreplica vdd 0 vtune sub_en vcm2 vrefp vrefn vthp vthn rep_rst rep_int rep_chop ib_replica "
        "rep_outp rep_outn vdref replica",
        "xcmp vdd 0 rep_outp rep_outn vcm2 sample strobe cmp_outp cmp_outn ib_cmp comparator",
        "vsub sub_en 0 {vdd}", "vrst rep_rst 0 {vdd}", "vint rep_int 0 0", "vchop rep_chop 0 0",
        "vsmp sample 0 0", "vstb strobe 0 0", ".options reltol=1e-4 rshunt=1e12 klu",
        ".nodeset v(rep_outp)=0.30 v(rep_outn)=0.50"])
    nodes = enc.op_nodes(corner, deck, "channel_rep")
    if nodes is None:
        raise ngspice.SimulationError("no DC operating point of the replica alone in reset")
    return under_channel(nodes, skipped=("ib_csa", "ib_servo", "ib_shaper", "sample", "strobe"))


def bench_guesses(deck):
    """The bench deck's own .nodeset guesses, as {node: volts}."""
    found = {}
    for block in NODESET.findall(deck):
        found.update((node, float(value)) for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)", block))
    if not found:
        raise ngspice.SimulationError("the channel deck has no .nodeset guesses")
    return found


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    front = front_end_nodes(corner)
    op = re.sub(r"(?m)^\.save.*\n(?:\+.*\n)*", "", body(corner, 0))  # every node saved
    guesses = {**bench_guesses(op), **replica_nodes(corner), **front}
    op = NODESET.sub("", op)
    op = op.replace(".control", enc.nodeset(guesses, "the bench's guesses, then the front end alone") + "\n.control", 1)
    op = control(op, ["op", "set filetype=ascii", "write channel_op.raw"])
    ngspice.run(op, folder, "channel_op", minutes=OP_MINUTES)
    nodes = ngspice.node_voltages(folder / "channel_op.raw")
    if nodes["xchannel.csa_out"] < CSA_OUT_MIN:
        raise ngspice.SimulationError(f"the channel's operating point has the CSA railed "
                                      f"(csa_out {nodes['xchannel.csa_out']:.3f} V)")
    for node in ("in", "xchannel.csa_out", "outp", "outn", "xchannel.rep_outp", "xchannel.rep_outn",
                 "xchannel.vtune"):
        print(f"op_{node.replace('xchannel.', '')}_v = {nodes[node]:.4f}")
    (folder / "channel_nodeset.inc").write_text(enc.nodeset(nodes, "operating point at the reset state, from channel_op") + "\n")
    deck = body(corner, 1)
    deck = NODESET.sub("", deck)  # the bench's own guesses, superseded
    deck = deck.replace(".control", ".include channel_nodeset.inc\n.control", 1)
    ngspice.run(deck, folder, "channel", minutes=TRAN_MINUTES)
    print(channel_post.report(channel_post.figures(folder / "channel.txt", corner.vdd),
                              channel_post.decisions(folder / "decisions.txt", corner.vdd)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
