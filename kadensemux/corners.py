# Corner table

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_PATH = ROOT / "signoff" / "kadensemux.limits.toml"

SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int
    run_by: str             # ci or temp-all
    binding: bool

    @property
    def section(self):
        return SECTIONS[self.process]

    @property
    def liberty(self):
        voltage = f"{self.vdd:.2f}".replace(".", "p")
        temperature = f"m{-self.temp}" if self.temp < 0 else f"{self.temp}"
        return f"kadensemux_{self.process}_{voltage}V_{temperature}C.lib"

    @property
    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp} C"


# The slow corner is timed at both ends of the range, because the thin-oxide
# devices at 1.08 V are slower at -40 C than at 125 C for most arcs.
TABLE = (
    Corner("tt", "tt", 1.20, 27, "ci", True),
    Corner("ss", "ss", 1.08, 125, "ci", True),
    Corner("ff", "ff", 1.32, -40, "temp-all", True),
    Corner("ff_hot", "ff", 1.32, 125, "temp-all", True),
    Corner("ss_cold", "ss", 1.08, -40, "temp-all", True),
    Corner("ss150", "ss", 1.08, 150, "temp-all", False),
    Corner("tt150", "tt", 1.20, 150, "temp-all", False),
)
CORNERS = {corner.name: corner for corner in TABLE}


def get(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CornerError(f"no corner '{name}' in the corner table") from None


def config_corners(path):
    """The [[corner]] entries of a signoff configuration or limits file, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")

    found = {}
    for index, entry in enumerate(entries):
        keys = {"name", "process", "vdd", "temp"}
        if not isinstance(entry, dict) or not keys <= set(entry):
            raise CornerError(f"{path}: corner {index + 1} lacks one of {', '.join(sorted(keys))}")
        if entry["name"] in found:
            raise CornerError(f"{path}: corner {entry['name']} is given twice")
        found[entry["name"]] = entry
    return found


def differences(path, run_by="ci"):
    """Every way in which the binding rows run by run_by and the corners of path differ."""
    given = config_corners(path)
    rows = {corner.name: corner for corner in TABLE if corner.binding and corner.run_by == run_by}
    lines = []
    for name in sorted(set(rows) - set(given)):
        lines.append(f"{name}: in the corner table, not in {path}")
    for name in sorted(set(given) - set(rows)):
        lines.append(f"{name}: in {path}, not a binding {run_by} row of the corner table")
    for name in sorted(set(rows) & set(given)):
        corner, entry = rows[name], given[name]
        for key, ours in (("process", corner.process), ("vdd", corner.vdd), ("temp", corner.temp)):
            theirs = entry[key]
            if key == "process":
                same = theirs == ours
            else:
                number = isinstance(theirs, (int, float)) and not isinstance(theirs, bool)
                same = number and abs(theirs - ours) < 1e-9
            if not same:
                lines.append(f"{name}: {key} is {ours!r} in the corner table and {theirs!r} in {path}")
    return lines
