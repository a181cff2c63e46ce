# ---------------------------------------------------------------------------
# conftest.py   shared fixtures of the test suite
# ---------------------------------------------------------------------------

import fcntl
import hashlib
import os
import shutil
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

import seawall
from seawall.tables import build_tables, load_tables

REPOSITORY  = Path(__file__).resolve().parents[1]
CASES       = REPOSITORY / "tests" / "cases"
SIZING_CASE = CASES / "bandgap_sizing.json"
SOURCE      = Path(seawall.__file__).parent
SHARED      = "SEAWALL_TEST_SHARED"


def seawall(*arguments, cwd=REPOSITORY, source=REPOSITORY / "src", hash_seed=None, **extra):
    environment = dict(os.environ, PYTHONPATH=str(source), **extra)
    if hash_seed is not None:
        environment["PYTHONHASHSEED"] = str(hash_seed)
    return subprocess.run([sys.executable, "-m", "seawall.cli", *map(str, arguments)],
                          cwd=cwd, env=environment, capture_output=True, text=True)


def block_from_case(build_dir, sizing=SIZING_CASE):
    block = Path(build_dir) / "bandgap"
    block.mkdir(parents=True, exist_ok=True)
    shutil.copy(sizing, block / "sizing.json")
    return block


# ---------------------------------------------------------------------------
# Fixtures shared between workers
# ---------------------------------------------------------------------------

def shared_folder(tmp_path_factory):
    """One folder for the workers of a run and for the copies that the fault tests start."""
    inherited = os.environ.get(SHARED)
    if inherited:
        return Path(inherited)
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent
    folder = root / "shared"
    folder.mkdir(exist_ok=True)
    return folder


def source_key(*paths):
    """A digest of the sources that make a shared fixture, so that a patched copy builds its own."""
    digest = hashlib.sha256()
    for path in paths:
        files = sorted(path.rglob("*.py")) if path.is_dir() else [path]
        for file in files:
            digest.update(str(file.relative_to(path.parent)).encode())
            digest.update(file.read_bytes())
    return digest.hexdigest()[:16]


@contextmanager
def held(lock):
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def shared_build(tmp_path_factory, name, sources, build):
    """A read-only fixture folder built by the first worker to ask and reused by the rest."""
    folder = shared_folder(tmp_path_factory) / f"{name}_{source_key(*sources)}"
    done = folder / ".built"
    with held(folder.with_suffix(".lock")):
        if not done.is_file():
            shutil.rmtree(folder, ignore_errors=True)
            build(folder)
            done.touch()
    return folder


def pytest_collection_modifyitems(items):
    """Each file on one worker, so that its module fixtures are built once, unless it spreads."""
    for item in items:
        if item.get_closest_marker("spread") is None:
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))


@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    return shared_folder(tmp_path_factory)


@pytest.fixture(scope="session")
def tables_dir(tmp_path_factory):
    """The gm/ID tables of the full grid, swept once a run."""
    return shared_build(tmp_path_factory, "tables", (SOURCE / "tables.py", SOURCE / "kit.py"), build_tables)


@pytest.fixture(scope="session")
def tables(tables_dir):
    return load_tables(tables_dir)


def build_case(folder):
    build = folder / "build"
    block_from_case(build)
    for stage in ("netlist", "layout", "lef"):
        result = seawall(stage, "bandgap", "--build", build)
        assert result.returncode == 0, result.stderr


@pytest.fixture(scope="session")
def built_case(tmp_path_factory):
    """Netlist, layout and LEF of the committed sizing case, built once a run."""
    folder = shared_build(tmp_path_factory, "case", (REPOSITORY / "src" / "seawall", SIZING_CASE), build_case)
    return folder / "build" / "bandgap"
