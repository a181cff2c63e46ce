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
    layout = floorplan(description).build()
    layout.write(gds)


try:
    main()
except Exception as error:
    print(f"layout: {error}", file=sys.stderr)
    raise
