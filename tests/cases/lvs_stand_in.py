# ---------------------------------------------------------------------------
# lvs_stand_in.py   stand-in for the kit's run_lvs.py in the tests
# ---------------------------------------------------------------------------

import argparse
import os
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
stem      = Path(args.layout).stem
run_dir   = Path(args.run_dir)

# files of a real run, renamed after this layout
for suffix in (".log", ".lvsdb"):
    found = list(source.glob(f"*{suffix}")) if source.is_dir() else []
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
else:
    sys.exit(f"unknown behaviour {behaviour}")
sys.exit(0)
