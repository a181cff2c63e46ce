# ---------------------------------------------------------------------------
# conftest.py   shared fixtures of the test suite
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from seawall.tables import build_tables, load_tables

REPOSITORY  = Path(__file__).resolve().parents[1]
CASES       = REPOSITORY / "tests" / "cases"
SIZING_CASE = CASES / "bandgap_sizing.json"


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


@pytest.fixture(scope="session")
def tables_dir(tmp_path_factory):
    """The gm/ID tables of the full grid, swept once."""
    directory = tmp_path_factory.mktemp("tables")
    build_tables(directory)
    return directory


@pytest.fixture(scope="session")
def tables(tables_dir):
    return load_tables(tables_dir)


@pytest.fixture(scope="session")
def built_case(tmp_path_factory):
    """Netlist, layout and LEF of the committed sizing case, built once."""
    build = tmp_path_factory.mktemp("case") / "build"
    block = block_from_case(build)
    for stage in ("netlist", "layout", "lef"):
        result = seawall(stage, "bandgap", "--build", build)
        assert result.returncode == 0, result.stderr
    return block
