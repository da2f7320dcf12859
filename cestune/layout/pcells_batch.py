"""Kit PCells of SG13_dev drawn inside KLayout (klayout -zz -rd jobs=FILE -r pcells_batch.py), one GDS file a job."""

import json

import pya

with open(jobs) as handle:  # noqa: F821 (set by klayout -rd)
    work = json.load(handle)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the kit library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

for job in work:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(job["pcell"])
    if declaration is None:
        raise RuntimeError(f"SG13_dev has no PCell {job['pcell']}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = set(job["parameters"]) - known
    if unknown:
        raise RuntimeError(f"{job['pcell']} has no parameters {sorted(unknown)}")

    variant = layout.create_cell(job["pcell"], "SG13_dev", job["parameters"])
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    layout.write(job["gds"])
    print(f"pcell {job['name']}: {job['gds']}")
