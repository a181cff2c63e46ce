# ---------------------------------------------------------------------------
# test_check_faults.py   own checks against their planted faults
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPOSITORY, SHARED

CHECK_FAULTS = REPOSITORY / "tests" / "faults" / "checks"
COPIED       = ("src", "tests", "specs", "signoff", "benches", "views", "doc")
CAUGHT       = re.compile(r"^Caught by (tests/\S+?)\.?$")


def caught_by(patch):
    """Test nodes named in the patch's heading, before the diff starts."""
    nodes = []
    for line in patch.read_text().splitlines():
        if line.startswith("--- "):
            break
        match = CAUGHT.match(line.strip())
        if match:
            nodes.append(match.group(1))
    return nodes


# ---------------------------------------------------------------------------
# Each fault fails the tests that it names
# ---------------------------------------------------------------------------

PATCHES = sorted(CHECK_FAULTS.glob("*.patch"))


def run_named_tests(patch, root, shared):
    """The patch applied to a copy and the tests it names run there, or the failed patch."""
    nodes = caught_by(patch)
    if not nodes:
        return nodes, None, None
    copy = root / "copy"
    for folder in COPIED:
        shutil.copytree(REPOSITORY / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copy(REPOSITORY / "pyproject.toml", copy / "pyproject.toml")
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=copy, capture_output=True, text=True)
    if patched.returncode != 0:
        return nodes, patched, None
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"), **{SHARED: str(shared)})
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *nodes],
                         cwd=copy, env=environment, capture_output=True, text=True)
    return nodes, patched, run


# each fault runs its own pytest in its own copy, so the workers take them one by one
@pytest.mark.spread
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_named_tests_catch_the_fault(patch, tmp_path, shared):
    nodes, patched, run = run_named_tests(patch, tmp_path, shared)
    assert nodes, f"{patch.name} names no test that catches it"
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # exit code 1 means that tests ran and failed, unlike a collection or usage error
    assert run.returncode == 1, run.stdout[-3000:] + run.stderr[-3000:]
    assert re.search(r"\b\d+ failed\b", run.stdout), run.stdout[-3000:]


def test_heading_names_its_tests(tmp_path):
    patch = tmp_path / "example.patch"
    patch.write_text("Deliberate test bug for an example.\n"
                     "Caught by tests/test_sizing.py::test_gain_bound.\n"
                     "Caught by tests/test_checks.py::test_corner_holds\n\n"
                     "--- a/src/seawall/sizing/common.py\n+++ b/src/seawall/sizing/common.py\n"
                     "Caught by tests/test_elsewhere.py::test_not_a_heading.\n")

    assert caught_by(patch) == ["tests/test_sizing.py::test_gain_bound", "tests/test_checks.py::test_corner_holds"]
