# ---------------------------------------------------------------------------
# kit.py   process kit paths and ngspice runs
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    path = pdk_root() / KIT
    if not path.is_dir():
        raise KitError(f"process kit {KIT} is missing under {pdk_root()}")
    return path


def spiceinit():
    path = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path}: the kit's ngspice start-up file is missing")
    return path


def model_file(name):
    path = kit_dir() / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise KitError(f"{path}: model file is missing")
    return path


def klayout_path():
    return kit_dir() / "libs.tech" / "klayout"


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def run_ngspice(deck, run_dir, expected):
    """Runs one deck in its own folder and returns its `name = number` lines."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=environment,
                            capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KitError(f"{run_dir}: ngspice exited with {result.returncode}, see ngspice.log")

    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().lower().startswith("error"):
            raise KitError(f"{run_dir}: ngspice reported {line.strip()!r}")

    values = {}
    for line in result.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise KitError(f"{run_dir}: ngspice printed no value for {', '.join(missing)}")
    return values
