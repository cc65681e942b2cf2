#!/usr/bin/env python3
# Second plan review, simulated cases

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kadensemux import corners, kitcells, spice

DECKS = Path(__file__).resolve().parent
OUT = DECKS.parents[1] / "build" / "review"
WORKERS = 3


class CaseError(RuntimeError):
    pass


def fail(message):
    raise CaseError(message)


def corner_text(corner, kit, extra=None):
    lines = spice.corner_lines(corner, kit.models)
    for name, value in (extra or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run_deck(kit, job):
    # deck, netlists and corner side by side
    files = {"corner.inc": corner_text(job["corner"], kit, job.get("params"))}
    for netlist in job["netlists"]:
        if netlist.startswith("sg13g2_"):
            files[netlist] = kitcells.netlist_path(netlist.removesuffix(".spice"))
        else:
            files[netlist] = DECKS / netlist
    deck = DECKS / job["deck"]
    values = spice.run(OUT / "runs" / job["name"], job["deck"], deck.read_text(), job["measures"], files, kit)
    print(f"  done {job['name']}")
    return job["name"], values


# case 2: MUX2 select arc, both side states, slow corner

SIDE_STATES = {
    "a": {"a0": 0, "a1": 1, "sfrom": 1},
    "b": {"a0": 1, "a1": 0, "sfrom": 0},
}
SLEWS_PS = [20, 500, 2500]
MUX_CORNERS = [corners.get("ss"), corners.get("ss_cold")]
MUX_TEMPS = [corner.temp for corner in MUX_CORNERS]


def mux_jobs():
    jobs = []
    for corner in MUX_CORNERS:
        for state, levels in SIDE_STATES.items():
            for slew in SLEWS_PS:
                jobs.append({
                    "name": f"mux2_ss_{corner.temp}C_{state}_{slew}ps",
                    "deck": "mux2_select.sp",
                    "netlists": ["sg13g2_mux2_1.spice"],
                    "corner": corner,
                    "params": dict(levels, slew=f"{slew}p"),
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

LEAK_CORNERS = [corners.get(name) for name in ("ff", "ff_hot", "ss", "ss_cold", "tt")]
HOT_CORNER = corners.get("ff_hot")
LEAK_STATES = ["inv_a0_ivdd", "inv_a1_ivdd",
               "buf_z0_a0_ivdd", "buf_z0_a1_ivdd", "buf_z1_a0_ivdd", "buf_z1_a1_ivdd",
               "buf_z0_a0_iz", "buf_z0_a1_iz", "buf_z1_a0_iz", "buf_z1_a1_iz"]


def leak_name(corner):
    return f"leakage_{corner.process}_{corner.temp}C"


def leak_jobs():
    return [{
        "name": leak_name(corner),
        "deck": "leakage.sp",
        "netlists": ["sg13g2_inv_1.spice", "sg13g2_ebufn_2.spice"],
        "corner": corner,
        "measures": LEAK_STATES,
    } for corner in LEAK_CORNERS]


def leak_report(results):
    header = "".join(f"{f'{c.process} {c.vdd:.2f}V {c.temp}C':>18}" for c in LEAK_CORNERS)
    lines = ["Case 3: leakage (nA), I(VDD) drawn from the supply, I(Z) into Z, ebufn_2 with TE_B high",
             f"{'state':<16}{header}"]
    for state in LEAK_STATES:
        row = "".join(f"{results[leak_name(c)][state] * 1e9:>18.4g}" for c in LEAK_CORNERS)
        lines.append(f"{state:<16}{row}")

    # ff 125 C against the binding corners, state by state
    binding = [c for c in LEAK_CORNERS if c != HOT_CORNER]
    hot = results[leak_name(HOT_CORNER)]
    lines.append("ff 125 C against the largest binding corner, state by state:")
    for state in LEAK_STATES:
        worst = max(binding, key=lambda c: abs(results[leak_name(c)][state]))
        ratio = abs(hot[state]) / abs(results[leak_name(worst)][state])
        lines.append(f"  {state:<16} {ratio:8.2f} x  ({worst.process} {worst.temp} C)")
    return lines


# case 3 by a second method: one state settled by a transient

SETTLED_CORNER = corners.get("ss")
SETTLED_NAME = f"settled_{SETTLED_CORNER.process}_{SETTLED_CORNER.temp}C"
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
        "corner": SETTLED_CORNER,
        "measures": [settled for _, _, settled in SETTLED_FIGURES],
    }]


def settled_report(results):
    op = results[leak_name(SETTLED_CORNER)]
    settled = results[SETTLED_NAME]
    lines = [f"Case 3 second method: ebufn_2 TE_B high, A = 1, Z held at 0 V, "
             f"{SETTLED_CORNER.label}, op against a settled transient (nA)",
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

PULL_CORNERS = [corners.get("ss"), corners.get("ss_cold")]
PULL_TEMPS = [corner.temp for corner in PULL_CORNERS]
PULL_FIGURES = ["buf_high_offset", "buf_low_offset", "tinv_high_offset", "tinv_low_offset"]


def pull_jobs():
    return [{
        "name": f"pull_ss_{corner.temp}C",
        "deck": "tristate_pull.sp",
        "netlists": ["sg13g2_ebufn_2.spice", "tinv_x1_analogue.spice"],
        "corner": corner,
        "measures": ["supply", *PULL_FIGURES],
    } for corner in PULL_CORNERS]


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
        kit = spice.kit_files()
        kitcells.extract()
        jobs = mux_jobs() + leak_jobs() + settled_jobs() + pull_jobs()
        print(f"running {len(jobs)} ngspice decks, {WORKERS} at a time")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(pool.map(lambda job: run_deck(kit, job), jobs))

        report = (mux_report(results, MUX_CORNERS[0].vdd) + [""]
                  + leak_report(results) + [""] + settled_report(results) + [""]
                  + pull_report(results))
    except (CaseError, spice.SpiceError, kitcells.KitCellError) as error:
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
