# ngspice runs

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_FILE = "cornerMOSlv.lib"

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
MEASURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)")
MEASURE_VALUE = re.compile(rf"\s*({NUMBER})(?:\s+(?:targ|trig|at|from|to)=\s*{NUMBER})*\s*")

# The copied .spiceinit gets this line as well, so a deck that forgets its
# own num_threads still runs on one thread.
ONE_THREAD = "set num_threads=1"


class SpiceError(RuntimeError):
    pass


def fail(message):
    raise SpiceError(message)


@dataclass(frozen=True)
class Netlist:
    cell: str
    text: str
    ports: tuple
    source: str = "extracted"


@dataclass(frozen=True)
class KitFiles:
    spiceinit: Path
    models: Path


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    return Path(pdk_root) / KIT


def kit_files():
    """The kit's .spiceinit and MOSFET corner library, after checking ngspice and both files."""
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    ngspice = kit_folder() / "libs.tech" / "ngspice"
    files = KitFiles(ngspice / ".spiceinit", ngspice / "models" / MODEL_FILE)
    for path in (files.spiceinit, files.models):
        if not path.is_file():
            fail(f"the kit's file is missing: {path}")
    return files


def corner_lines(corner, models):
    """Model section, temperature and the parameter vdd of one row of the corner table."""
    return [f"* corner {corner.name}: {corner.section}, {corner.vdd:.2f} V, {corner.temp:g} C",
            f".lib {models} {corner.section}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def tran_end(print_step, stop, max_step):
    """The transient line and the one-thread control block that end a measure deck."""
    return ["",
            f".tran {print_step:.6g} {stop:.6g} 0 {max_step:.6g}",
            "",
            ".control",
            ONE_THREAD,
            ".endc",
            "",
            ".end"]


# netlists

def logical_lines(text):
    """Lines of a SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell, source):
    found = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(tuple(word for word in words[2:] if "=" not in word))
    if len(found) != 1:
        fail(f"{source}: expected one .subckt {cell}, found {len(found)}")
    return found[0]


def port_nodes(netlist, nodes):
    """Nodes in the netlist's port order, from nodes by port name in any case; every port must be given."""
    by_port = {}
    for name, node in nodes.items():
        matches = [port for port in netlist.ports if port.lower() == name.lower()]
        if len(matches) != 1:
            fail(f"{netlist.cell}: pin {name} is not a port of the netlist ({' '.join(netlist.ports)})")
        by_port[matches[0]] = node
    open_ports = [port for port in netlist.ports if port not in by_port]
    if open_ports:
        fail(f"{netlist.cell}: ports {' '.join(open_ports)} are left open")
    return [by_port[port] for port in netlist.ports]


# decks

RAMP_SHARE = 0.6            # share of a straight ramp's swing between 20 % and 80 %


def ramp_time(slew):
    """Whole rail-to-rail time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / RAMP_SHARE


# results

def read_measures(text, names, deck):
    """Values of the named measures in an ngspice log; any error line, failed,
    missing, repeated or unparsed measure fails with the deck's name."""
    names = [name.lower() for name in names]

    # reject errors and failed measures before reading any value
    for line in text.splitlines():
        if "failed" in line.lower() or line.lstrip().lower().startswith("error"):
            fail(f"{deck}: ngspice reports: {line.strip()}")

    # read each measure, one finite number with optional targ=, trig=, at=, from= or to=
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.fullmatch(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        value_match = MEASURE_VALUE.fullmatch(match.group(2))
        value = float(value_match.group(1)) if value_match else math.nan
        if not math.isfinite(value):
            fail(f"{deck}: unparsed measure line: {line.strip()}")
        if name in values:
            fail(f"{deck}: measure {name} given twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{deck}: measures missing: {' '.join(missing)}")
    return values


# runs

def run(folder, deck, text, measures, files=None, kit=None):
    """Run one deck in its own folder and return its measures by name.

    files maps a file name beside the deck to its text or to a path to copy.
    """
    kit = kit or kit_files()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write the deck, its files and the kit's .spiceinit side by side
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + f"\n\n* one thread a run\n{ONE_THREAD}\n")
    for name, content in (files or {}).items():
        if isinstance(content, Path):
            if not content.is_file():
                fail(f"{folder / deck}: file missing: {content}")
            shutil.copy(content, folder / name)
        else:
            (folder / name).write_text(content)
    (folder / deck).write_text(text)

    # run ngspice on one thread
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        fail(f"{folder / deck}: ngspice exited with {result.returncode}, see {log}")
    return read_measures(log.read_text(errors="replace"), measures, folder / deck)
