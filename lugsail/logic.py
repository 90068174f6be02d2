"""The search's Icarus benches: comparator answers from the channel model's replica, and their counts."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lugsail.model import BITS, CODES, Replica, search

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar.sv"

# The replica as the architecture sizes it: one unit into Cr, dVref 67 mV, Vth 200 mV, six 2 MHz cycles
UNITS = 1
DVREF = 0.067
VTH = 0.2
T_INT = 3e-6
CR_VALUES = (2.4e-12, 2.16e-12, 2.64e-12)   # nominal, cap bcs, cap wcs
GU_NOMINAL = VTH * 2.4e-12 / (UNITS * DVREF * T_INT)

# Leak and comparator offset, taken in turn by the boundary cases with the Cr values
TAUS = (np.inf, 40e-6, 15e-6)
OFFSETS = (0.0, 0.5e-3, -0.65e-3)

# Boundary targets: this share of the step above code m - 1's Gm, and the same below code m's
EDGE = 0.02

NOISY_CASES = 24
NOISE_SIGMA = 1e-3      # comparator noise, V rms: a few DAC steps of the held voltage
SEED = 20261225

LIMIT = 4096            # cases the bench's table holds


class BenchError(RuntimeError):
    """An Icarus bench that did not compile or run, or printed no count or a garbled one."""


def gm_curves():
    """Unit Gm against code, S: several DAC shapes around the nominal Gu."""
    code = np.arange(CODES)
    graded = GU_NOMINAL * 1.0141 ** (code - 32)
    linear = GU_NOMINAL * (0.72 + 0.0088 * code)
    bowed = GU_NOMINAL * (0.70 + 0.75 * -np.expm1(-code / 40))
    # the two top bits' segments 3.5% and 2% short: Gm falls from 15 to 16, 31 to 32 and 47 to 48
    carry = graded * (1 - 0.035 * (code >> 5 & 1) - 0.02 * (code >> 4 & 1))
    return {"graded": graded, "linear": linear, "bowed": bowed, "carry": carry}


@dataclass
class Case:
    name: str
    answers: list       # crossed at each code
    result: int
    trials: list


def precharge_for(target, cr, tau, offset):
    """The precharge Vth at which the replica crosses at this unit Gm."""
    probe = Replica(np.ones(CODES), cr, DVREF, VTH, T_INT, units=UNITS, tau=tau, offset=offset)
    return target * UNITS * DVREF * probe.integral_time() / cr - offset


def case_of(name, replica, noise=None):
    """The comparator's answer at every code, and the model's result and trial codes."""
    noise = np.zeros(CODES) if noise is None else noise
    answers = [replica.crossed(code, noise[code]) for code in range(CODES)]
    result, trials = search(lambda code: answers[code])
    return Case(name, answers, result, trials)


def replica_at(gm, target, turn=0):
    """A replica that crosses at this unit Gm; turn picks Cr, leak and offset, so that the boundary
    cases take every combination."""
    tau, offset = TAUS[turn % 3], OFFSETS[turn // 3 % 3]
    cr = CR_VALUES[turn // 9 % 3]
    return Replica(gm, cr, DVREF, precharge_for(target, cr, tau, offset), T_INT, units=UNITS, tau=tau,
                   offset=offset)


def cases():
    """Every case the bench runs: both ends, every boundary of every curve, nominal and noisy cases."""
    built = []
    rng = np.random.default_rng(SEED)
    curves = gm_curves()
    for curve, gm in curves.items():
        built.append(case_of(f"{curve}, target below code 0", replica_at(gm, gm[0] * 0.95)))
        built.append(case_of(f"{curve}, target above code 63", replica_at(gm, gm[-1] * 1.05, 1)))
        for cr in CR_VALUES:
            built.append(case_of(f"{curve}, Vth 200 mV, Cr {cr * 1e12:.2f} pF",
                                 Replica(gm, cr, DVREF, VTH, T_INT, units=UNITS)))
        for m in range(1, CODES):
            low, high = gm[m - 1], gm[m]
            for near, share in ((m - 1, EDGE), (m, 1 - EDGE)):
                built.append(case_of(f"{curve}, target between codes {m - 1} and {m}, near {near}",
                                     replica_at(gm, low + share * (high - low), m + near)))
        for turn in range(NOISY_CASES // len(curves)):
            target = gm[rng.integers(4, CODES - 4)]
            built.append(case_of(f"{curve}, comparator noise {NOISE_SIGMA * 1e3:g} mV, seed turn {turn}",
                                 replica_at(gm, target, turn), rng.normal(0, NOISE_SIGMA, CODES)))
    return built


def table_line(case):
    """One case as the bench reads it (hex): answers at codes 63 to 0, result, the six trial codes."""
    answers = sum(1 << code for code, crossed in enumerate(case.answers) if crossed)
    return f"{answers:016x}{case.result:02x}" + "".join(f"{trial:02x}" for trial in case.trials)


def write_table(built, path):
    if not 0 < len(built) <= LIMIT:
        raise BenchError(f"{len(built)} cases; the bench holds 1 to {LIMIT}")
    if any(len(case.trials) != BITS for case in built):
        raise BenchError("a case without six trial codes")
    lines = ["// answers[63:0] result trial5 .. trial0, one case a line"]
    lines += [table_line(case) for case in built]
    Path(path).write_text("\n".join(lines) + "\n")


def count(log, name):
    """The one 'name = N' line of a bench's log, N a whole number; raises on none, two or a garbled one."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"the bench printed no {name} count")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} {name} lines")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled count: {lines[0]!r}")
    return int(found.group(1))


def checked(log, what):
    """N from the bench's closing 'checked N WHAT' line; raises when it is missing."""
    found = re.findall(rf"(?m)^checked (\d+) {re.escape(what)}$", log)
    if len(found) != 1:
        raise BenchError(f"the bench did not say how many {what} it checked")
    return int(found[0])


def icarus(bench, folder, plusargs=(), minutes=5):
    """Compile rtl/sar.sv with this bench in folder and run it; returns vvp's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(bench).stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                             cwd=folder, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran over {minutes} minutes") from None
    log = ran.stdout + ran.stderr
    (folder / "vvp.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n{log[-2000:]}")
    return log


def bench_lines(log, names):
    """The bench's own lines, without its count, each failure with its case's name."""
    shown = []
    for line in log.splitlines():
        if re.match(r"\s*(failures|unknown_outputs)\b", line):
            continue
        case = re.match(r"FAIL case (\d+)", line)
        if case and int(case.group(1)) < len(names):
            line += f" [{names[int(case.group(1))]}]"
        shown.append(line)
    return shown
