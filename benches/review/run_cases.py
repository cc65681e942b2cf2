#!/usr/bin/env python3
# Second plan review, simulated cases

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
OUT = ROOT / "build" / "review"
KIT = OUT / "kit"
EXTRACTED = KIT / "build" / "extracted"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_ebufn_2"]
WORKERS = 3

CORNERS = {
    "tt": ("mos_tt", 1.20),
    "ss": ("mos_ss", 1.08),
    "ff": ("mos_ff", 1.32),
}

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
MEASURE_VALUE = re.compile(rf"\s*({NUMBER})(?:\s+\w+=\s*{NUMBER})*\s*")


class CaseError(RuntimeError):
    pass


def fail(message):
    raise CaseError(message)


def check_tools():
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        fail(f"the kit's .spiceinit is missing: {spiceinit}")
    return spiceinit


def extract_kit_cells():
    missing = [cell for cell in KIT_CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if not missing:
        print(f"kit netlists: reusing {EXTRACTED}")
        return

    # scratch configuration for the kit's own layouts
    if shutil.which("signoff") is None:
        fail(f"no extracted netlist for {', '.join(missing)} in {EXTRACTED}, "
             "and signoff is not on PATH to make one")
    KIT.mkdir(parents=True, exist_ok=True)
    stdcell = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
    cells = ", ".join(f'"{cell}"' for cell in KIT_CELLS)
    (KIT / "kit_cells.toml").write_text(
        'kind = "cells"\n'
        'kit = "ihp-sg13g2"\n'
        "[library]\n"
        f"cells = [{cells}]\n"
        f'layout = "{stdcell}/gds/sg13g2_stdcell.gds"\n'
        f'schematic = "{stdcell}/spice/sg13g2_stdcell.spice"\n'
    )
    command = ["signoff", "extract", "kit_cells.toml", *KIT_CELLS]
    print(f"kit netlists: running {' '.join(command)} in {KIT}")
    result = subprocess.run(command, cwd=KIT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    for cell in KIT_CELLS:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            fail(f"signoff extract wrote no {EXTRACTED / cell}.spice")


def corner_text(process, temp, extra=None):
    model, vdd = CORNERS[process]
    lines = [
        f"* {process} {vdd:.2f} V {temp} C",
        f".lib cornerMOSlv.lib {model}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for name, value in (extra or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run_deck(spiceinit, job):
    folder = OUT / "runs" / job["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # deck, netlists, corner and the kit's .spiceinit side by side
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(DECKS / job["deck"], folder / job["deck"])
    for netlist in job["netlists"]:
        source = EXTRACTED / netlist if netlist.startswith("sg13g2_") else DECKS / netlist
        if not source.is_file():
            fail(f"{job['name']}: netlist missing: {source}")
        shutil.copy(source, folder / netlist)
    (folder / "corner.inc").write_text(job["corner"])

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", job["deck"]], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    values = read_log(job, result.returncode, log.read_text(errors="replace"), log)
    print(f"  done {job['name']}")
    return job["name"], values


def read_log(job, returncode, text, log):
    if returncode != 0:
        fail(f"{job['name']}: ngspice exited with {returncode}, see {log}")
    if "failed" in text:
        fail(f"{job['name']}: a measure failed, see {log}")

    # read each expected measure, one finite number with optional targ=, trig= or at=
    values = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in job["measures"]:
            continue
        match = MEASURE_VALUE.fullmatch(rest)
        value = float(match.group(1)) if match else math.nan
        if not math.isfinite(value):
            fail(f"{job['name']}: {job['deck']} gave an unreadable measure in {log}: {line.strip()}")
        if name in values:
            fail(f"{job['name']}: {job['deck']} gave measure {name} twice in {log}")
        values[name] = value

    for name in job["measures"]:
        if name not in values:
            fail(f"{job['name']}: measure {name} missing from {log}")
    return values


# case 2: MUX2 select arc, both side states, slow corner

SIDE_STATES = {
    "a": {"a0": 0, "a1": 1, "sfrom": 1},
    "b": {"a0": 1, "a1": 0, "sfrom": 0},
}
SLEWS_PS = [20, 500, 2500]
MUX_TEMPS = [125, -40]


def mux_jobs():
    jobs = []
    for temp in MUX_TEMPS:
        for state, levels in SIDE_STATES.items():
            for slew in SLEWS_PS:
                jobs.append({
                    "name": f"mux2_ss_{temp}C_{state}_{slew}ps",
                    "deck": "mux2_select.sp",
                    "netlists": ["sg13g2_mux2_1.spice"],
                    "corner": corner_text("ss", temp, dict(levels, slew=f"{slew}p")),
                    "measures": ["delay", "out_slew", "x_start", "x_end"],
                })
    return jobs


def mux_report(results, vdd):
    lines = ["Case 2: sg13g2_mux2_1 S to X falling, ss 1.08 V, 2 fF, delay S 50 % to X 50 % (ps)",
             f"{'temp':>6} {'slew':>6} {'state a':>9} {'state b':>9}  slowest"]
    for temp in MUX_TEMPS:
        slowest = []
        for slew in SLEWS_PS:
            delays = {}
            for state in SIDE_STATES:
                values = results[f"mux2_ss_{temp}C_{state}_{slew}ps"]
                if values["x_start"] < 0.9 * vdd or values["x_end"] > 0.1 * vdd:
                    fail(f"mux2 {temp} C state {state} {slew} ps: X did not fall rail to rail")
                delays[state] = values["delay"] * 1e12
            worst = max(delays, key=delays.get)
            slowest.append(worst)
            lines.append(f"{temp:>5}C {slew:>4}ps {delays['a']:>9.1f} {delays['b']:>9.1f}  {worst}")
        swap = "swaps" if slowest[0] != slowest[-1] else "does not swap"
        lines.append(f"{temp:>5}C slowest state {swap} between {SLEWS_PS[0]} and {SLEWS_PS[-1]} ps")
    return lines


# case 3: leakage at every planned binding corner and at ff 125 C

LEAK_CORNERS = [("ff", -40), ("ff", 125), ("ss", 125), ("ss", -40), ("tt", 27)]
LEAK_STATES = ["inv_a0_ivdd", "inv_a1_ivdd",
               "buf_z0_a0_ivdd", "buf_z0_a1_ivdd", "buf_z1_a0_ivdd", "buf_z1_a1_ivdd",
               "buf_z0_a0_iz", "buf_z0_a1_iz", "buf_z1_a0_iz", "buf_z1_a1_iz"]


def leak_name(process, temp):
    return f"leakage_{process}_{temp}C"


def leak_jobs():
    return [{
        "name": leak_name(process, temp),
        "deck": "leakage.sp",
        "netlists": ["sg13g2_inv_1.spice", "sg13g2_ebufn_2.spice"],
        "corner": corner_text(process, temp),
        "measures": LEAK_STATES,
    } for process, temp in LEAK_CORNERS]


def leak_report(results):
    header = "".join(f"{f'{p} {CORNERS[p][1]:.2f}V {t}C':>18}" for p, t in LEAK_CORNERS)
    lines = ["Case 3: leakage (nA), I(VDD) drawn from the supply, I(Z) into Z, ebufn_2 with TE_B high",
             f"{'state':<16}{header}"]
    for state in LEAK_STATES:
        row = "".join(f"{results[leak_name(p, t)][state] * 1e9:>18.4g}" for p, t in LEAK_CORNERS)
        lines.append(f"{state:<16}{row}")

    # ff 125 C against the binding corners, state by state
    binding = [c for c in LEAK_CORNERS if c != ("ff", 125)]
    hot = results[leak_name("ff", 125)]
    lines.append("ff 125 C against the largest binding corner, state by state:")
    for state in LEAK_STATES:
        worst = max(binding, key=lambda c: abs(results[leak_name(*c)][state]))
        ratio = abs(hot[state]) / abs(results[leak_name(*worst)][state])
        lines.append(f"  {state:<16} {ratio:8.2f} x  ({worst[0]} {worst[1]} C)")
    return lines


# case 3 by a second method: one state settled by a transient

SETTLED_CORNER = ("ss", 125)
SETTLED_NAME = "settled_ss_125C"
SETTLED_FIGURES = [("I(VDD)", "buf_z0_a1_ivdd", "settled_ivdd"),
                   ("I(Z)", "buf_z0_a1_iz", "settled_iz")]

# Both runs solve the same netlist at the same bias, so they can differ only
# by the transient's settling and error control, far below 1 %. A factor of 2
# in either current lies well outside.
SETTLED_TOLERANCE = 0.01


def settled_jobs():
    return [{
        "name": SETTLED_NAME,
        "deck": "leakage_settled.sp",
        "netlists": ["sg13g2_ebufn_2.spice"],
        "corner": corner_text(*SETTLED_CORNER),
        "measures": [settled for _, _, settled in SETTLED_FIGURES],
    }]


def settled_report(results):
    process, temp = SETTLED_CORNER
    op = results[leak_name(process, temp)]
    settled = results[SETTLED_NAME]
    lines = [f"Case 3 second method: ebufn_2 TE_B high, A = 1, Z held at 0 V, "
             f"{process} {CORNERS[process][1]:.2f} V {temp} C, op against a settled transient (nA)",
             f"{'current':<8}{'op':>10}{'transient':>12}{'ratio':>9}"]
    for label, op_name, settled_name in SETTLED_FIGURES:
        if op[op_name] == 0:
            fail(f"second method: op gives {label} = 0, so no ratio can be taken")
        ratio = settled[settled_name] / op[op_name]
        lines.append(f"{label:<8}{op[op_name] * 1e9:>10.4f}{settled[settled_name] * 1e9:>12.4f}{ratio:>9.4f}")
        if abs(ratio - 1) > SETTLED_TOLERANCE:
            fail(f"second method: {label} is {settled[settled_name]:.4g} A settled against "
                 f"{op[op_name]:.4g} A by op, ratio {ratio:.4f}, "
                 f"outside {SETTLED_TOLERANCE * 100:g} %")
    lines.append(f"limit: ratio within {SETTLED_TOLERANCE * 100:g} % of 1")
    return lines


# case 4: settled Z against 10 kohm to the opposite rail, driver on

PULL_TEMPS = [125, -40]
PULL_FIGURES = ["buf_high_offset", "buf_low_offset", "tinv_high_offset", "tinv_low_offset"]


def pull_jobs():
    return [{
        "name": f"pull_ss_{temp}C",
        "deck": "tristate_pull.sp",
        "netlists": ["sg13g2_ebufn_2.spice", "tinv_x1_analogue.spice"],
        "corner": corner_text("ss", temp),
        "measures": ["supply", *PULL_FIGURES],
    } for temp in PULL_TEMPS]


def pull_report(results):
    lines = ["Case 4: settled offset of Z from its driven rail, share of VDD, ss 1.08 V, 10 kohm",
             f"{'temp':>6} {'ebufn_2 high':>13} {'ebufn_2 low':>12} {'tinv high':>10} {'tinv low':>9}"]
    for temp in PULL_TEMPS:
        values = results[f"pull_ss_{temp}C"]
        figures = " ".join(f"{values[name] * 100:>{width}.1f}%" for name, width in
                           zip(PULL_FIGURES, [12, 11, 9, 8]))
        lines.append(f"{temp:>5}C {figures}")
    lines.append("high: driving VDD against a pull to VSS; low: driving VSS against a pull to VDD")
    return lines


def main():
    try:
        spiceinit = check_tools()
        extract_kit_cells()
        jobs = mux_jobs() + leak_jobs() + settled_jobs() + pull_jobs()
        print(f"running {len(jobs)} ngspice decks, {WORKERS} at a time")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(pool.map(lambda job: run_deck(spiceinit, job), jobs))

        report = (mux_report(results, CORNERS["ss"][1]) + [""]
                  + leak_report(results) + [""] + settled_report(results) + [""]
                  + pull_report(results))
    except CaseError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    text = "\n".join(report) + "\n"
    print()
    print(text, end="")
    (OUT / "results.txt").write_text(text)
    print(f"\nwritten {OUT / 'results.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
