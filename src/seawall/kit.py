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
# Kit identity
# ---------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", re.IGNORECASE)
OSDI    = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


def kit_version():
    """The kit's own release heading, the first one of its change log."""
    path = kit_dir() / "CHANGELOG.md"
    if not path.is_file():
        raise KitError(f"{path}: the kit's change log is missing, so its version cannot be recorded")
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("## "):
            return line[3:].strip()
    raise KitError(f"{path}: no release heading in the kit's change log")


def model_files(library):
    """Every file that ngspice reads for a corner library, the library first."""
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    found, queue = [], [library]
    while queue:
        name = queue.pop(0)
        path = models / name
        if path in found:
            continue
        if not path.is_file():
            raise KitError(f"{path}: model file is missing")
        found.append(path)
        for line in path.read_text(errors="replace").splitlines():
            # a .lib line without a section name opens a section and names no file
            match = INCLUDE.match(line)
            if match and (match.group(1).lower() != "lib" or match.group(3)):
                queue.append(match.group(2))
    return found


def osdi_files():
    """The compiled models that the kit's .spiceinit loads."""
    found = []
    for line in spiceinit().read_text().splitlines():
        match = OSDI.match(line)
        if match:
            name = match.group(1).replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", KIT)
            path = Path(name)
            if not path.is_file():
                raise KitError(f"{path}: compiled model named in .spiceinit is missing")
            found.append(path)
    return found


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    if match is None:
        raise KitError(f"ngspice -v printed no version: {result.stdout.strip()!r}")
    return match.group(0)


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
            name = match.group(1)
            if name in values:
                raise KitError(f"{run_dir}: ngspice printed {name} twice")
            values[name] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise KitError(f"{run_dir}: ngspice printed no value for {', '.join(missing)}")
    return values
