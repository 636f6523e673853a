import json

import pya

jobs = json.load(open(jobs))
pcells = pya.Library.library_by_name(library)
if pcells is None:
    raise SystemExit(f"PCell library {library} not found on KLAYOUT_PATH")

for job in jobs:
    layout = pya.Layout()
    layout.technology_name = technology
    variant = layout.create_cell(job["pcell"], library, job["params"])
    if variant is None:
        raise SystemExit(f"PCell {job['pcell']} refused {job['params']}")
    core = layout.create_cell(job["key"])
    core.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    core.write(job["out"])

print("CORES DONE", len(jobs))
