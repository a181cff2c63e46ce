# ---------------------------------------------------------------------------
# crossings_report.py   report of the bandgap benches at the crossings
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS = {
    "tt":           "tt, 3.3 V, 27 C, res and cap typ",
    "ss_cold_high": "ss, 3.6 V, -40 C, res and cap wcs",
    "ff_hot_low":   "ff, 2.7 V, 120 C, res and cap bcs",
    "ss_res_bcs":   "ss, 3.3 V, 27 C, res and cap bcs",
    "ff_res_wcs":   "ff, 3.3 V, 27 C, res and cap wcs",
}
FIGURE = re.compile(r"([a-z_]+)=([-+0-9.eE]+)")


def figures(folder, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    path = Path(folder) / f"{bench}.{corner}.txt"
    lines = [line for line in path.read_text().splitlines() if line.startswith(f"{bench} {corner}")]
    if len(lines) != 1:
        sys.exit(f"{path}: no single line of figures")
    values = dict(FIGURE.findall(lines[0].split(":", 1)[1]))
    return {name: float(value) for name, value in values.items()}


def verdict(vref, settle):
    misses = []
    if not 330 <= vref <= 370:
        misses.append("vref")
    if settle > 50:
        misses.append("startup")
    return "misses " + " and ".join(misses) if misses else "holds"


def main(folder, commit):
    rows = []
    for corner, condition in CORNERS.items():
        dc, tran = figures(folder, "dc", corner), figures(folder, "tran", corner)
        rows.append(f"   * - {corner}\n     - {condition}\n     - {dc['vref_mv']:.2f}\n"
                    f"     - {dc['idd_ua']:.2f}\n     - {tran['settle_us']:.2f}\n"
                    f"     - {verdict(dc['vref_mv'], tran['settle_us'])}")
    print(f""".. ---------------------------------------------------------------------------
.. crossings.rst   bandgap benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

.. Written by `make crossings` through benches/bandgap/crossings_report.py. Do not edit.

======================================
Bandgap at the crossings of the ranges
======================================

1 Runs
======

The dc and tran benches of the bandgap were run once on its schematic at the crossings that the supply, temperature and resistor ranges allow beyond the five locked corners, by `make crossings` at commit {commit}. The runs use ``signoff sim`` with benches/bandgap/crossings.toml, which lies outside signoff/, so CI neither runs them nor judges them. VREF is taken at the temperature of each crossing, so the vref row of 330 mV to 370 mV at 27 C applies as written only at the last two. The start-up row allows 50 us.

2 Results
=========

The figures of that run are listed below, the typical corner first as the reference.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 20

   * - Corner
     - Condition
     - VREF (mV)
     - IDD (uA)
     - Settling (us)
     - Rows
{chr(10).join(rows)}
""")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
