# ---------------------------------------------------------------------------
# write.py   GDS of one cell from its instance list
# ---------------------------------------------------------------------------

import json
import os
import sys

# KLayout runs this file as a script, so the floorplans beside it are found here
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from block import BandgapLayout  # noqa: E402
from core import CoreLayout  # noqa: E402

FLOORPLANS = {"bandgap_core": CoreLayout, "bandgap": BandgapLayout}


# instances and gds arrive as KLayout's -rd variables
def main():
    with open(instances) as handle:
        description = json.load(handle)
    floorplan = FLOORPLANS.get(description["cell"])
    if floorplan is None:
        raise RuntimeError(f"no floorplan for cell {description['cell']}")
    plan = floorplan(description)
    layout = plan.build()
    layout.write(gds)

    # outlines of the area groups, for the area table of the sizing record
    groups = getattr(plan, "groups", None)
    if groups:
        outlines = {"cell": description["cell"], "gds": os.path.basename(gds),
                    "groups": {name: [[box.left, box.bottom, box.right, box.top] for box in boxes]
                               for name, boxes in groups.items()}}
        with open(os.path.splitext(gds)[0] + ".groups.json", "w") as handle:
            json.dump(outlines, handle, indent=1)


try:
    main()
except Exception as error:
    print(f"layout: {error}", file=sys.stderr)
    raise
