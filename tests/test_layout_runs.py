# ---------------------------------------------------------------------------
# test_layout_runs.py   KLayout runs of the layout stage
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from conftest import REPOSITORY, block_from_case, seawall
from seawall import flow
from seawall.kit import klayout_path

CELLS    = ("bandgap_core", "bandgap")
RUNS     = 4
RUN_TIME = 600


def folders_in(path):
    return sorted(item.name for item in Path(path).iterdir() if item.is_dir())


def cleared_tmpdir(tmp_path, monkeypatch):
    """A TMPDIR for this process that holds one file of the test's own."""
    caller = tmp_path / "caller"
    caller.mkdir()
    (caller / "kept.txt").write_text("put here by the test\n")
    monkeypatch.setenv("TMPDIR", str(caller))
    monkeypatch.setattr(tempfile, "tempdir", None)
    return caller


# ---------------------------------------------------------------------------
# Runs started together
# ---------------------------------------------------------------------------

def test_four_layouts_at_once_all_write_both_cells(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY / "src"), TMPDIR=str(shared))
    blocks = [block_from_case(tmp_path / f"build{index}") for index in range(RUNS)]

    # all runs start before the first is waited for
    runs = [subprocess.Popen([sys.executable, "-m", "seawall.cli", "layout", "bandgap", "--build", str(block.parent)],
                             cwd=REPOSITORY, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True)
            for block in blocks]
    try:
        errors = [run.communicate(timeout=RUN_TIME)[1] for run in runs]
    finally:
        for run in runs:
            if run.poll() is None:
                run.kill()

    for block, run, error in zip(blocks, runs, errors):
        assert run.returncode == 0, error
        for cell in CELLS:
            gds = block / f"{cell}.gds"
            assert gds.is_file() and gds.stat().st_size > 0, f"{block}: no {cell}.gds"
        assert folders_in(block) == []
    assert list(shared.iterdir()) == []


# ---------------------------------------------------------------------------
# Temporary folder of each run
# ---------------------------------------------------------------------------

def test_each_run_gets_a_fresh_folder_and_removes_it(tmp_path, monkeypatch):
    caller = cleared_tmpdir(tmp_path, monkeypatch)
    block = block_from_case(tmp_path / "build")
    expected = {key: value for key, value in os.environ.items() if key != "TMPDIR"}
    expected["KLAYOUT_PATH"] = str(klayout_path())
    real_run = subprocess.run
    seen = []

    def recorded_run(command, **options):
        folder = Path(options["env"]["TMPDIR"])
        rest = {key: value for key, value in options["env"].items() if key != "TMPDIR"}
        seen.append({"folder": folder, "existed": folder.is_dir(),
                     "content": list(folder.iterdir()) if folder.is_dir() else None, "rest": rest})
        return real_run(command, **options)

    monkeypatch.setattr(flow.subprocess, "run", recorded_run)
    written = flow.layout("bandgap", tmp_path / "build")

    assert [path.name for path in written] == [f"{cell}.gds" for cell in CELLS]
    assert len(seen) == len(CELLS)
    assert len({run["folder"] for run in seen}) == len(CELLS)
    for run in seen:
        assert run["existed"] and run["content"] == []
        assert run["folder"] != caller
        assert run["rest"] == expected
        assert not run["folder"].exists()
    assert folders_in(block) == []
    assert [item.name for item in caller.iterdir()] == ["kept.txt"]


def test_folder_is_removed_when_the_run_fails(tmp_path, monkeypatch):
    caller = cleared_tmpdir(tmp_path, monkeypatch)
    block = block_from_case(tmp_path / "build")
    script = tmp_path / "fails.py"
    script.write_text("import os, tempfile\n"
                      "open(os.path.join(tempfile.gettempdir(), 'left.txt'), 'w').write('left')\n"
                      "raise RuntimeError('stopped on purpose')\n")
    monkeypatch.setattr(flow, "LAYOUT_SCRIPT", script)

    with pytest.raises(flow.FlowError, match="^layout: klayout failed on bandgap_core") as failure:
        flow.layout("bandgap", tmp_path / "build")

    assert "stopped on purpose" in str(failure.value)
    assert folders_in(block) == []
    assert [item.name for item in caller.iterdir()] == ["kept.txt"]


# ---------------------------------------------------------------------------
# Failed runs
# ---------------------------------------------------------------------------

def test_garbled_instance_list_fails_with_the_end_of_the_log(tmp_path, monkeypatch):
    block = block_from_case(tmp_path / "build")
    real_write = flow.write_instances

    def garbled_write(cells, out):
        written = real_write(cells, out)
        (Path(out) / "bandgap_core.instances.json").write_text('{"cell": ')
        return written

    monkeypatch.setattr(flow, "write_instances", garbled_write)
    with pytest.raises(flow.FlowError) as failure:
        flow.layout("bandgap", tmp_path / "build")

    message = str(failure.value)
    log = (block / "bandgap_core.layout.log").read_text().rstrip().splitlines()
    assert message.startswith("layout: klayout failed on bandgap_core")
    assert "layout: Expecting value" in message
    assert message.splitlines()[1:] == log[-flow.LOG_TAIL:]
    assert not list(block.glob("*.gds"))
    assert folders_in(block) == []


def test_cell_without_floorplan_exits_non_zero_with_the_log(tmp_path):
    copy = tmp_path / "copy" / "src"
    shutil.copytree(REPOSITORY / "src", copy)
    script = copy / "seawall" / "layout" / "write.py"
    text = script.read_text()
    assert '"bandgap_core": CoreLayout, ' in text
    script.write_text(text.replace('"bandgap_core": CoreLayout, ', ""))
    block = block_from_case(tmp_path / "build")

    result = seawall("layout", "bandgap", "--build", tmp_path / "build", source=copy)

    assert result.returncode == 1
    assert result.stderr.startswith("seawall: layout: klayout failed on bandgap_core")
    assert "layout: no floorplan for cell bandgap_core" in result.stderr
    assert "RuntimeError" in result.stderr
    assert not list(block.glob("*.gds"))


def test_run_without_gds_keeps_only_the_last_lines(tmp_path, monkeypatch):
    block = block_from_case(tmp_path / "build")
    script = tmp_path / "silent.py"
    script.write_text("for number in range(1, 41):\n    print(f'line {number}')\n")
    monkeypatch.setattr(flow, "LAYOUT_SCRIPT", script)

    with pytest.raises(flow.FlowError) as failure:
        flow.layout("bandgap", tmp_path / "build")

    lines = str(failure.value).splitlines()
    assert lines[0].startswith("layout: klayout failed on bandgap_core with exit code 0")
    assert lines[1:] == [f"line {number}" for number in range(41 - flow.LOG_TAIL, 41)]
    assert (block / "bandgap_core.layout.log").read_text().count("\n") == 40


# ---------------------------------------------------------------------------
# Tail of a log
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count, kept", [(15, 15), (16, 15), (3, 3)])
def test_log_tail_keeps_the_last_fifteen_lines(count, kept):
    text = "".join(f"line {number}\n" for number in range(1, count + 1))

    assert flow.log_tail(text).splitlines() == [f"line {number}" for number in range(count - kept + 1, count + 1)]


def test_empty_log_is_named():
    assert flow.log_tail("\n") == "(the log is empty)"


# ---------------------------------------------------------------------------
# Dummies drawn from the instance list
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ("drop_row",  "the instance list has no dummy MDS_2"),
    ("wire_row",  "dummy MDP_1 is not a pmos with every terminal on VDD"),
    ("drop_bank", "the instance list holds 1 divider dummy, not pairs of them"),
], ids=["row_dummy_missing", "row_dummy_wired", "bank_dummy_missing"])
def test_whole_cell_refuses_dummies_it_does_not_draw(tmp_path, monkeypatch, change, message):
    block_from_case(tmp_path / "build")
    real_build = flow.build_cells

    def changed(sizing):
        cells = real_build(sizing)
        whole = cells[1]
        if change == "drop_row":
            whole.instances = [item for item in whole.instances if item.name != "MDS_2"]
        elif change == "wire_row":
            next(item for item in whole.instances if item.name == "MDP_1").nets["g"] = "GATE"
        else:
            whole.instances = [item for item in whole.instances if item.name != "RD4_2"]
        return cells

    monkeypatch.setattr(flow, "build_cells", changed)
    with pytest.raises(flow.FlowError, match="klayout failed on bandgap ") as failure:
        flow.layout("bandgap", tmp_path / "build")
    assert message in str(failure.value)
