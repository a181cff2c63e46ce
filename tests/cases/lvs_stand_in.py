# ---------------------------------------------------------------------------
# lvs_stand_in.py   stand-in for the kit's run_lvs.py in the tests
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--layout")
parser.add_argument("--netlist")
parser.add_argument("--run_dir")
parser.add_argument("--topcell")
parser.add_argument("--run_mode")
args = parser.parse_args()

behaviour = os.environ["LVS_STAND_IN"]
source    = Path(os.environ.get("LVS_STAND_IN_SOURCE", "."))
database  = Path(os.environ.get("LVS_STAND_IN_DATABASE", source))
stem      = Path(args.layout).stem
run_dir   = Path(args.run_dir)
UNMATCHED = {"unmatched_device": "D", "unmatched_net": "N", "unmatched_pin": "P"}


def rewrite_comparison(change):
    """The database with its cross-reference lines passed through change, which must alter one."""
    path = run_dir / f"{stem}.lvsdb"
    text = path.read_text()
    start = text.rindex("\nZ(\n")
    lines = text[start:].split("\n")
    changed = change(lines)
    if changed == lines:
        sys.exit(f"{behaviour}: the cross-reference of {path} holds no line to change")
    path.write_text(text[:start] + "\n".join(changed))


def first_item(kind):
    """Marks the first matched item of the kind as unmatched."""
    def change(lines):
        for index, line in enumerate(lines):
            if re.fullmatch(rf"   {kind}\(\S+ \S+ 1\)", line):
                return lines[:index] + [line[:-2] + "0)"] + lines[index + 1:]
        return lines
    return change


def top_circuit_mismatched(lines):
    return [re.sub(r"^( X\(\S+ \S+) 1$", r"\1 X", line) for line in lines]


def pins_kept(count):
    def change(lines):
        pins = [line for line in lines if line.startswith("   P(")]
        return [line for line in lines if not line.startswith("   P(") or line in pins[:count]]
    return change


# files of a real run, renamed after this layout
for suffix, folder in ((".log", source), (".lvsdb", database)):
    found = list(folder.glob(f"*{suffix}")) if folder.is_dir() else []
    found = [path for path in found if not path.name.startswith("lvs_run_")]
    if found:
        shutil.copy(found[0], run_dir / f"{stem}{suffix}")

if behaviour == "copy":
    sys.exit(0)
if behaviour == "crash":
    sys.exit(1)
if behaviour == "no_database":
    (run_dir / f"{stem}.lvsdb").unlink(missing_ok=True)
elif behaviour == "garbled_database":
    (run_dir / f"{stem}.lvsdb").write_text("#%lvsdb-klayout\nJ(\n W(bandgap_core\n")
elif behaviour == "no_verdict":
    (run_dir / f"{stem}.log").write_text("INFO : Starting SG13G2 LVS Comparison\n")
elif behaviour == "both_verdicts":
    with open(run_dir / f"{stem}.log", "a") as log:
        log.write("ERROR : Netlists don't match\n")
elif behaviour in UNMATCHED:
    rewrite_comparison(first_item(UNMATCHED[behaviour]))
elif behaviour == "mismatched_circuit":
    rewrite_comparison(top_circuit_mismatched)
elif behaviour == "no_pins":
    rewrite_comparison(pins_kept(0))
elif behaviour == "one_pin":
    rewrite_comparison(pins_kept(1))
else:
    sys.exit(f"unknown behaviour {behaviour}")
sys.exit(0)
