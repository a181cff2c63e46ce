# ---------------------------------------------------------------------------
# plot.py   gm/ID charts of the sg13_hv tables
# ---------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from seawall.tables import TOLERANCE, load_tables, read_manifest

SOFTWARE      = "seawall.plot"
CORNER        = "mos_tt"
VDS           = 0.8
VSB           = 0.0
MIDDLE_LENGTH = 2e-6
FIGURE_SIZE   = (10.0, 4.8)
DPI           = 120
COLOURMAP     = "plasma"
STYLES        = ("-", "--", ":")

# Below 1 pA/um the kit model's gm parts from the slope of ln ID, so the
# charts start there.
LEAST_DENSITY = 1e-12


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Bias and curve choice
# ---------------------------------------------------------------------------

def nearest(values, target):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmin(np.abs(values - target))])


def drain_voltage(grid):
    if any(abs(value - VDS) <= TOLERANCE for value in grid.vds):
        return nearest(grid.vds, VDS)
    return float(grid.vds[len(grid.vds) // 2])


def chosen_lengths(grid, device):
    lengths = sorted(grid.lengths[device])
    if any(abs(length - MIDDLE_LENGTH) <= TOLERANCE * MIDDLE_LENGTH for length in lengths):
        middle = nearest(lengths, MIDDLE_LENGTH)
    else:
        middle = lengths[len(lengths) // 2]

    # a short grid can name one length twice
    return list(dict.fromkeys([lengths[0], middle, lengths[-1]]))


def temperature_colours(temperatures):
    # the bright end of the map is left out, it does not show on white
    colourmap = matplotlib.colormaps[COLOURMAP]
    if len(temperatures) == 1:
        return [colourmap(0.0)]
    return [colourmap(position) for position in np.linspace(0.0, 0.8, len(temperatures))]


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def draw(table, vds, vsb, footer):
    grid = table.grid
    lengths = chosen_lengths(grid, table.device)
    colours = temperature_colours(grid.temperatures)

    figure, (efficiency, gain) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.17, top=0.8, wspace=0.25)

    for temperature, colour in zip(grid.temperatures, colours):
        for length, style in zip(lengths, STYLES):
            curves = table.curves(CORNER, temperature, length, vsb, vds)
            density = np.exp(curves["log_id"])
            shown = density >= LEAST_DENSITY
            intrinsic = curves["gm_id"] * np.exp(curves["log_id"] - curves["log_gds"])
            efficiency.plot(density[shown], curves["gm_id"][shown], color=colour, linestyle=style,
                            linewidth=1.2)
            gain.plot(density[shown], intrinsic[shown], color=colour, linestyle=style, linewidth=1.2)

    efficiency.set_xscale("log")
    efficiency.set_xlabel("ID/W (A/um)")
    efficiency.set_ylabel("gm/ID (1/V)")
    efficiency.set_title("transconductance efficiency", fontsize=10)

    gain.set_xscale("log")
    gain.set_yscale("log")
    gain.set_xlabel("ID/W (A/um)")
    gain.set_ylabel("gm/gds")
    gain.set_title("intrinsic gain", fontsize=10)

    for axes in (efficiency, gain):
        axes.grid(True, color="0.85", linewidth=0.6)

    # legend keys
    keys = [Line2D([], [], color=colour, linewidth=2, label=f"{temperature:g} C")
            for temperature, colour in zip(grid.temperatures, colours)]
    keys += [Line2D([], [], color="0.2", linestyle=style, linewidth=1.2, label=f"L {length * 1e6:g} um")
             for length, style in zip(lengths, STYLES)]
    figure.legend(handles=keys, loc="upper center", bbox_to_anchor=(0.5, 0.93), ncol=len(keys),
                  frameon=False, fontsize=9)

    figure.suptitle(table.device, y=0.98, fontsize=12)
    figure.text(0.01, 0.015, footer, fontsize=7, color="0.35")
    return figure


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def save(figure, path):
    """Renders to a hidden file beside the target, then moves it into place."""
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".png")
    os.close(handle)
    try:
        figure.savefig(temporary, format="png", dpi=DPI, metadata={"Software": SOFTWARE})
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_plots(tables_dir, out_dir):
    """One gm/ID chart a device, returned as the paths written."""
    tables_dir = Path(tables_dir)
    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise PlotError(f"{out_dir}: exists and is not a folder, so the charts cannot be written there")

    tables = load_tables(tables_dir)
    manifest = read_manifest(tables_dir)
    kit = f"{manifest.get('kit', 'kit')} {manifest.get('kit_version', '(version not recorded)')}"

    try:
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PlotError(f"{out_dir}: folder cannot be made ({error})") from None

    paths = []
    for device, table in tables.items():
        vds = drain_voltage(table.grid)
        vsb = nearest(table.grid.vsb, VSB)
        footer = (f"{SOFTWARE} from the gm/ID tables of {kit} at {CORNER}, "
                  f"VDS {vds:g} V, VSB {vsb:g} V")
        path = out_dir / f"gm_id_{device}.png"

        # the default style keeps a local matplotlibrc from changing size or crop
        with plt.style.context("default"):
            figure = draw(table, vds, vsb, footer)
            try:
                save(figure, path)
            finally:
                plt.close(figure)
        paths.append(path)
    return paths
