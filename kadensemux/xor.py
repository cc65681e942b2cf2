# XOR study of the device PCells against SG13_dev

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kadensemux import rules

KIT_LIBRARY = "SG13_dev"
PENDING_PREFIX = "kadensemux-xor:"
AREA_TOLERANCE = 1e-6

PARAMETERS = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "ntap1": ("w", "l"), "ptap1": ("w", "l")}

# Layers both cells of a set must draw, or the set is an error. Cont comes
# first because the known misses match on the message of a kit cell without it.
REQUIRED_LAYERS = {
    "nmos": ("Cont", "Activ", "GatPoly", "Metal1"),
    "pmos": ("Cont", "Activ", "GatPoly", "Metal1", "pSD", "NWell"),
    "ntap1": ("Cont", "Activ", "Metal1", "NWell"),
    "ptap1": ("Cont", "Activ", "Metal1", "pSD"),
}
EXAMPLE = {"device": "nmos", "w": 1.0, "l": 0.13, "ng": 4}

BEGIN = "xor-set-begin"
END = "xor-set-end"
ANSI = re.compile(r"\x1b\[[0-9;]*m")


class SweepError(ValueError):
    pass


class HarnessError(RuntimeError):
    pass


@dataclass(frozen=True)
class ParameterSet:
    device: str
    params: tuple                   # (name, value) pairs in the kit's order

    @property
    def name(self):
        return "_".join([self.device] + [f"{key}{value:g}" for key, value in self.params])

    def values(self):
        return dict(self.params)

    def kit_strings(self):
        """Parameters as the kit's PCells take them: lengths as strings in um."""
        return {key: (str(value) if key == "ng" else f"{value:g}u") for key, value in self.params}


@dataclass
class KnownMiss:
    name: str
    reason: str
    error: str = ""                 # a phrase of the set's error message
    differs: dict = field(default_factory=dict)     # layer -> XOR area in um2
    labels: dict = field(default_factory=dict)      # layer -> number of labels on one side only


@dataclass
class Sweep:
    sets: list
    misses: dict                    # set name -> KnownMiss


@dataclass
class SetResult:
    name: str
    status: str                     # match, miss or error
    differs: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    message: str = ""

    def describe(self):
        if self.status == "error":
            return f"error: {self.message}"
        if self.status == "match":
            return "match"
        return "differs: " + describe_differences(self.differs, self.labels)


def describe_differences(differs, labels):
    parts = [f"{layer} {area:.6f} um2" for layer, area in sorted(differs.items())]
    parts += [f"{layer} {count} label{'s' if count > 1 else ''}" for layer, count in sorted(labels.items())]
    return ", ".join(parts)


# Sweep file

def _parameter_set(entry, where):
    if not isinstance(entry, dict):
        raise SweepError(f"{where} is not a table")
    device = entry.get("device")
    if device not in PARAMETERS:
        raise SweepError(f"{where}: device {device!r} is not one of {', '.join(PARAMETERS)}")
    expected = set(PARAMETERS[device]) | {"device"}
    if set(entry) != expected:
        raise SweepError(f"{where}: {device} takes exactly {', '.join(PARAMETERS[device])}, got {', '.join(sorted(set(entry) - {'device'}))}")
    params = []
    for key in PARAMETERS[device]:
        value = entry[key]
        if key == "ng":
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise SweepError(f"{where}: ng = {value!r} is not a whole number of gates")
        elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SweepError(f"{where}: {key} = {value!r} is not a length in um")
        elif not rules.on_grid(value) or value >= 1000:
            raise SweepError(f"{where}: {key} = {value!r} um is off the {rules.GRID * 1000:.0f} nm grid or too large")
        else:
            value = float(value)
        params.append((key, value))
    return ParameterSet(device, tuple(params))


def _layer_table(table, kind, where):
    if not isinstance(table, dict):
        raise SweepError(f"{where} is not a table of layers")
    checked = {}
    for layer, value in table.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if layer not in rules.LAYERS or not number or value < 0 or (kind is int and value != int(value)):
            raise SweepError(f"{where} on {layer!r} by {value!r}, not a kit layer and a {'count' if kind is int else 'area in um2'}")
        checked[layer] = kind(value)
    return checked


def load_sweep(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{path}: no such sweep file") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    unknown = set(data) - {"sets", "miss"}
    if unknown:
        raise SweepError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    entries = data.get("sets")
    if not isinstance(entries, list) or not entries:
        raise SweepError(f"{path}: no sets")

    sets = [_parameter_set(entry, f"{path}: set {index + 1}") for index, entry in enumerate(entries)]
    if sets[0] != _parameter_set(EXAMPLE, "example"):
        raise SweepError(f"{path}: the first set must be the documented example nmos w=1.0 l=0.13 ng=4")
    names = [item.name for item in sets]
    for name in names:
        if names.count(name) > 1:
            raise SweepError(f"{path}: set {name} is listed twice")

    misses = {}
    for index, entry in enumerate(data.get("miss", [])):
        where = f"{path}: miss {index + 1}"
        if not isinstance(entry, dict) or set(entry) - {"set", "reason", "error", "differs", "labels"}:
            raise SweepError(f"{where}: takes set, reason, and either error or differs and labels")
        name, reason = entry.get("set"), entry.get("reason")
        if name not in names:
            raise SweepError(f"{where}: set {name!r} is not in the sweep")
        if name in misses:
            raise SweepError(f"{where}: set {name} is listed twice")
        if not isinstance(reason, str) or not reason.strip():
            raise SweepError(f"{where}: {name} has no reason")
        geometric = "differs" in entry or "labels" in entry
        if ("error" in entry) == geometric:
            raise SweepError(f"{where}: {name} needs either an error or the layers that differ")
        error = entry.get("error", "")
        if "error" in entry and (not isinstance(error, str) or not error.strip()):
            raise SweepError(f"{where}: {name} has an empty error")
        differs = _layer_table(entry.get("differs", {}), float, f"{where}: {name} differs")
        labels = _layer_table(entry.get("labels", {}), int, f"{where}: {name} labels")
        if geometric and not differs and not labels:
            raise SweepError(f"{where}: {name} lists no layer that differs")
        misses[name] = KnownMiss(name, reason.strip(), error.strip(), differs, labels)
    return Sweep(sets, misses)


def pending_rows(path):
    """Set names of the kadensemux-xor rows of a pending list."""
    names = []
    for line in Path(path).read_text().splitlines():
        if line.startswith(PENDING_PREFIX):
            names.append(line.split()[0][len(PENDING_PREFIX):])
    return names


# Comparison, run inside KLayout and in the tests

def _regions(layout, cell):
    import klayout.db as db

    regions, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index))
        labels = set()
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                disp = (iterator.trans() * shape.text_trans).disp
                labels.add((shape.text_string, disp.x, disp.y))
            iterator.next()
        if region.is_empty() and not labels:
            continue
        regions[key] = regions[key] + region if key in regions else region
        texts[key] = texts.get(key, set()) | labels
    return regions, texts


def layer_name(key):
    for name, value in rules.LAYERS.items():
        if value == key:
            return name
    return f"{key[0]}/{key[1]}"


def compare(layout, kit, ours, device, name):
    """XOR of two cells on the union of their layers, once both draw the device's required layers."""
    import klayout.db as db

    kit_regions, kit_texts = _regions(layout, kit)
    our_regions, our_texts = _regions(layout, ours)
    if not kit_regions:
        return SetResult(name, "error", message=f"the kit's {device} cell is empty")
    if not our_regions:
        return SetResult(name, "error", message=f"our {device} cell is empty")

    # Check the required layers, the kit's cell first. A label alone leaves
    # its region non-empty, so a layer counts as drawn only with some area.
    for layer in REQUIRED_LAYERS[device]:
        key = rules.layer(layer)
        for side, regions in ((f"the kit's {device}", kit_regions), (f"our {device}", our_regions)):
            if key not in regions or regions[key].area() == 0:
                return SetResult(name, "error", message=f"{side} draws no {layer}")

    keys = set(kit_regions) | set(our_regions)
    scale = layout.dbu ** 2
    differs, labels = {}, {}
    for key in sorted(keys):
        difference = kit_regions.get(key, db.Region()) ^ our_regions.get(key, db.Region())
        area = round(difference.merged().area() * scale, 6)
        if area > 0:
            differs[layer_name(key)] = area
        count = len(kit_texts.get(key, set()) ^ our_texts.get(key, set()))
        if count:
            labels[layer_name(key)] = count
    return SetResult(name, "miss" if differs or labels else "match", differs, labels)


# KLayout sessions

def _session_job(device, sets, folder):
    folder.mkdir(parents=True, exist_ok=True)
    job = folder / "job.json"
    job.write_text(json.dumps({
        "root": str(Path(__file__).resolve().parents[1]),
        "device": device,
        "sets": [{"name": item.name, "kit": item.kit_strings(), "ours": item.values()} for item in sets],
    }, indent=1))
    return job


def parse_log(text, names):
    """First line KLayout printed inside each set, and the lines outside every set.

    A clean set prints nothing, so any line between its markers (a
    traceback, an error or a warning) makes it an error of that set.
    """
    errors, outside, current = {}, [], None
    for raw in text.splitlines():
        line = ANSI.sub("", raw).strip()
        if not line:
            continue
        if line.startswith(BEGIN + " "):
            if current is not None:
                raise HarnessError(f"set {line.split()[1]} began inside set {current}")
            current = line.split()[1]
            if current not in names:
                raise HarnessError(f"the log names set {current}, which was not asked for")
            continue
        if line.startswith(END + " "):
            if current != line.split()[1]:
                raise HarnessError(f"set {line.split()[1]} ended outside its own markers")
            current = None
            continue
        if current is None:
            outside.append(line)
        else:
            errors.setdefault(current, line)
    if current is not None:
        raise HarnessError(f"the log stops inside set {current}")
    return errors, outside


def run_session(device, sets, folder, klayout="klayout"):
    """One KLayout session draws every set of one device and returns its results."""
    if shutil.which(klayout) is None:
        raise HarnessError(f"{klayout} is not on PATH")
    kit_root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not os.environ.get("PDK_ROOT") or not kit_root.is_dir():
        raise HarnessError(f"no KLayout folder of the kit at {kit_root}")
    job = _session_job(device, sets, folder)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    temporary = folder / "tmp"
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir()

    # The kit's PCell library writes its preprocessed modules to fixed names
    # under TMPDIR and deletes them afterwards, so each session gets its own.
    env = dict(os.environ, KLAYOUT_PATH=str(kit_root), TMPDIR=str(temporary), KLAYOUT_HOME=str(folder / "home"))
    script = Path(__file__).with_name("xor_session.py")
    command = [klayout, "-zz", "-rd", f"job={job}", "-rd", f"result={result_path}", "-r", str(script)]
    completed = subprocess.run(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = completed.stdout
    (folder / "klayout.log").write_text(log)
    if completed.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise HarnessError(f"KLayout ended with status {completed.returncode} on {device}:\n{tail}")
    if not result_path.exists():
        raise HarnessError(f"KLayout wrote no result for {device}; see {folder / 'klayout.log'}")

    names = [item.name for item in sets]
    errors, outside = parse_log(log, names)
    if outside:
        raise HarnessError(f"KLayout printed outside any set of {device}: {outside[0]}")
    results = [SetResult(**entry) for entry in json.loads(result_path.read_text())]
    if [item.name for item in results] != names:
        raise HarnessError(f"the result of {device} does not hold exactly the sets asked for")
    for item in results:
        if item.name in errors:
            printed = f"KLayout printed: {errors[item.name]}"
            item.message = f"{item.message}; {printed}" if item.status == "error" else printed
            item.status, item.differs, item.labels = "error", {}, {}
    return results


# Judgement

def judge(result, miss):
    """Return (verdict, line): verdict is ok, known or new."""
    if miss is None:
        if result.status == "match":
            return "ok", "match"
        return "new", result.describe() + " (not on the list of known misses)"
    if result.status == "match":
        return "new", "match, but listed as a known miss; take it off the list and off signoff/pending"
    if miss.error:
        if result.status == "error" and miss.error in result.message:
            return "known", "known miss, " + result.describe()
        return "new", result.describe() + f" (listed as the error '{miss.error}')"
    same_areas = set(result.differs) == set(miss.differs) and all(
        abs(result.differs[layer] - area) <= AREA_TOLERANCE for layer, area in miss.differs.items())
    if result.status == "miss" and same_areas and result.labels == miss.labels:
        return "known", "known miss, " + result.describe()
    return "new", result.describe() + f" (listed as {describe_differences(miss.differs, miss.labels)})"


def study(sweep_path, pending_path, folder, workers):
    sweep = load_sweep(sweep_path)
    pending = pending_rows(pending_path)
    if sorted(pending) != sorted(sweep.misses):
        only_pending = sorted(set(pending) - set(sweep.misses))
        only_sweep = sorted(set(sweep.misses) - set(pending))
        raise SweepError(f"the known misses and the {PENDING_PREFIX} rows of {pending_path} differ: "
                         f"only in the pending list {only_pending}, only in the sweep {only_sweep}")

    by_device = {}
    for item in sweep.sets:
        by_device.setdefault(item.device, []).append(item)
    print(f"xor: {len(sweep.sets)} sets in {sweep_path}, {len(by_device)} KLayout sessions on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {device: pool.submit(run_session, device, sets, Path(folder) / device)
                   for device, sets in by_device.items()}
        results = {}
        for device, future in futures.items():
            for result in future.result():
                results[result.name] = result

    counts = {"ok": 0, "known": 0, "new": 0}
    for index, item in enumerate(sweep.sets):
        verdict, line = judge(results[item.name], sweep.misses.get(item.name))
        counts[verdict] += 1
        label = "example " if index == 0 else ""
        print(f"xor: {label}{item.name} {line}")

    print(f"xor: known misses ({len(sweep.misses)}), listed in signoff/pending:")
    for miss in sweep.misses.values():
        print(f"xor:   {PENDING_PREFIX}{miss.name}  {miss.reason}")
    print(f"xor: {len(sweep.sets)} sets, {counts['ok']} match, {counts['known']} known misses, {counts['new']} new misses")
    return counts["new"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="XOR of the device PCells against the kit's SG13_dev PCells")
    parser.add_argument("--sweep", default="tests/cases/xor_sweep.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/xor")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        passed = study(args.sweep, args.pending, args.out, max(1, args.workers))
    except (SweepError, HarnessError, OSError) as error:
        print(f"xor: error: {error}")
        return 2
    print(f"xor: {'passed' if passed else 'FAILED'} in {time.monotonic() - start:.1f} s")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
