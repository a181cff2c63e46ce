# ---------------------------------------------------------------------------
# __init__.py   sizing of a block, picked by its topology
# ---------------------------------------------------------------------------

from seawall.sizing import bandgap, shunt
from seawall.sizing.common import LookupFailure, SizingError

# topology of a spec against the module that sizes it
BLOCKS = {
    "all_mos_bandgap": bandgap,
    "shunt_regulator": shunt,
}


def write_sizing(spec, corners, out_dir, tables):
    """Size a block by the module of its topology and write its sizing.json."""
    block = BLOCKS.get(spec.topology)
    if block is None:
        raise SizingError(f"no sizing is known for the topology {spec.topology!r}, only for {', '.join(BLOCKS)}")
    return block.write_sizing(spec, corners, out_dir, tables)
