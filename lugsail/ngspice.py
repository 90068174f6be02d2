"""Running ngspice from the command benches, at the corner that the sign-off run sets."""

import os
import re
import subprocess
from pathlib import Path

# Lines of an ngspice log that void a run
# A "Warning: singular matrix" or a failed gmin stepping during an operating point's first tries is not
# fatal when a later stepping converges; an operating point that never converges ends with "simulation(s)
# aborted" or "too many iterations", and a singular matrix that ends a run is not marked as a warning.
# A co-simulated logic whose file is missing says only "Unable to open input file" and the run goes on.
FATAL = re.compile(r"(?im)^(?:.*\berror\b.*|.*timestep too small.*|(?!\s*warning:).*singular matrix.*"
                   r"|.*measure.*failed.*|.*no such vector.*|.*simulation\(s\) aborted.*"
                   r"|.*too many iterations.*|.*iteration limit reached.*|.*unable to open.*)$")


# The options line of the unit-level decks: KLU, with which ngspice finds the extracted blocks' operating
# points in seconds where its default sparse solver took minutes. NOISE_OPTIONS is the same without KLU,
# for a deck with a .noise analysis, which ngspice does not run with KLU.
NOISE_OPTIONS = ".options method=gear reltol=1e-4"
OPTIONS = NOISE_OPTIONS + " klu"


class SimulationError(RuntimeError):
    """An ngspice run that failed or whose log reports an error."""


class Corner:
    """The corner of a command bench, read from the environment that the sign-off run gives it."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"not run by the sign-off tool: {missing} is unset") from None
        self.root = Path.cwd()

    def preamble(self, *parents, stdcells=False):
        """Model, corner and cell lines that every deck of this corner starts with; stdcells adds the
        kit's standard-cell netlists (the replica's inverters, the logic's buffers)."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if stdcells:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
            lines.append(f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
        lines += [f".include {self.root / parent}" for parent in parents]
        return "\n".join(lines)


def run(deck, folder, name, minutes=20):
    """Run one deck in batch mode in folder; returns the log text, raising on any failure."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    fatal = FATAL.search(text)
    if fatal:
        raise SimulationError(f"{name}: {fatal.group(0).strip()}; see {log}")
    return text


def values(text, *names):
    """Values that a deck printed as 'name = number', one per name (the last one printed)."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not matches:
            raise SimulationError(f"the deck printed no value of {name}")
        found[name] = float(matches[-1])
    return found


def node_voltages(raw):
    """Node voltages of an ascii ngspice raw file holding one operating point, as {node: volts}; branch
    currents and internal vectors are left out."""
    text = Path(raw).read_text()
    if "Variables:" not in text or "Values:" not in text:
        raise SimulationError(f"{raw}: not an ascii raw file")
    head, values = text.split("Values:", 1)
    head = head.split("Variables:", 1)[1]
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\w+)\s*$", head)
    declared = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", text)
    try:
        numbers = [float(word) for word in values.split()[1:]]  # the point's index first
    except ValueError:
        raise SimulationError(f"{raw}: a value is not a number") from None
    if not names or declared is None or int(declared.group(1)) != len(names) or len(numbers) != len(names):
        raise SimulationError(f"{raw}: {len(names)} variables read, {len(numbers)} values")
    found = {}
    for (name, kind), value in zip(names, numbers):
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if kind == "voltage" and "#" not in node and node != "all":
            found[node] = value
    if not found:
        raise SimulationError(f"{raw}: no node voltages")
    return found
