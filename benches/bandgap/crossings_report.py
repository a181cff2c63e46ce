# ---------------------------------------------------------------------------
# crossings_report.py   report of the bandgap benches at the crossings
# ---------------------------------------------------------------------------

import math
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
BENCHES = {
    "dc":   ("vref_mv", "idd_ua"),
    "tran": ("settle_us",),
}
FIGURE = re.compile(r"^([a-z_]+)=(\S+)$")

VREF_LOW_MV  = 330.0
VREF_HIGH_MV = 370.0
SETTLE_US    = 50.0


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Results files
# ---------------------------------------------------------------------------

def figures(folder, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    path = Path(folder) / f"{bench}.{corner}.txt"
    names = BENCHES[bench]
    wanted = ", ".join(names)
    if not path.is_file():
        raise ReportError(f"{path}: results file is missing, so {wanted} cannot be read")

    label = f"{bench} {corner}:"
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines start with {label!r} where one should give {wanted}")

    # signoff prints the figures as name=value with commas between them
    words = {}
    for word in filter(None, re.split(r"[,\s]+", lines[0][len(label):])):
        match = FIGURE.match(word)
        if match is None:
            raise ReportError(f"{path}: cannot read {word!r} in {lines[0].strip()!r}, which should give {wanted}")
        if match.group(1) in words:
            raise ReportError(f"{path}: {match.group(1)} is given twice")
        words[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in words:
            raise ReportError(f"{path}: no value for {name}")
        try:
            value = float(words[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}: {name}={words[name]} is not a finite number")
        values[name] = value
    return values


def verdict(vref, settle):
    misses = []
    if not VREF_LOW_MV <= vref <= VREF_HIGH_MV:
        misses.append("vref")
    if settle > SETTLE_US:
        misses.append("startup")
    return "misses " + " and ".join(misses) if misses else "holds"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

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

The dc and tran benches of the bandgap were run once on its schematic at the crossings that the supply, temperature and resistor ranges allow beside the locked corners, by `make crossings` at commit {commit}. The runs use ``signoff sim`` with benches/bandgap/crossings.toml, which lies outside signoff/, so CI neither runs them nor judges them. VREF is taken at the temperature of each crossing, so the vref row of 330 mV to 370 mV at 27 C applies as written only at the last two. Those two run the process and resistor sections of the locked corners ss_cold_resbcs and ff_hot_reswcs at 3.3 V and 27 C, so their VREF differs from that of those corners only by the line regulation. The start-up row allows 50 us.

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
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_report.py FOLDER COMMIT")
    try:
        main(sys.argv[1], sys.argv[2])
    except ReportError as error:
        sys.exit(f"crossings_report.py: {error}")
