# ---------------------------------------------------------------------------
# __init__.py   typed specification of a block
# ---------------------------------------------------------------------------

from seawall.spec.bandgap import BANDGAP_TOPOLOGIES, BandgapSpec
from seawall.spec.common import (
    CORNER_KEYS,
    KITS,
    LOOSER,
    PROCESSES,
    SECTIONS,
    UNITS,
    Quantity,
    Range,
    SpecError,
    Target,
    check_corners,
    check_targets,
    load_corners,
    load_design,
    load_limits,
    load_spec,
)
from seawall.spec.shunt import SHUNT_TOPOLOGIES, ShuntSpec

# classes that the SPEC of a spec module may be
BLOCK_SPECS = (BandgapSpec, ShuntSpec)
