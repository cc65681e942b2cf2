# KLayout session of the XOR study

import json
import sys
import traceback
from dataclasses import asdict

import klayout.db as db

job_data = json.loads(open(job).read())  # noqa: F821 (job and result come from klayout -rd)
sys.path.insert(0, job_data["root"])

from kadensemux import pcells, rules, xor  # noqa: E402


def marker(text):
    # Markers go to stdout, the stream on which KLayout reports a PCell's
    # traceback, so that each traceback lands between its own set's markers.
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


# kit library and layout
if db.Library.library_by_name(xor.KIT_LIBRARY) is None:
    raise RuntimeError(f"{xor.KIT_LIBRARY} not registered; KLAYOUT_PATH must point to the kit's KLayout folder")
layout = db.Layout()
layout.dbu = rules.DBU
layout.technology_name = rules.TECHNOLOGY

# draw and compare each set
device = job_data["device"]
results = []
for entry in job_data["sets"]:
    name = entry["name"]
    marker(f"{xor.BEGIN} {name}")
    try:
        kit = layout.create_cell(device, xor.KIT_LIBRARY, entry["kit"])
        if kit is None:
            raise RuntimeError(f"{xor.KIT_LIBRARY} has no PCell {device}")
        ours = pcells.DEVICES[device](layout, **entry["ours"])
        outcome = xor.compare(layout, kit, ours, device, name)
    except Exception as error:
        lines = traceback.format_exception_only(type(error), error)
        outcome = xor.SetResult(name, "error", message="raised " + "".join(lines).strip())
    results.append(asdict(outcome))
    marker(f"{xor.END} {name}")

with open(result, "w") as stream:  # noqa: F821
    json.dump(results, stream, indent=1)
