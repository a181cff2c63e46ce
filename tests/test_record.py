# ---------------------------------------------------------------------------
# test_record.py   generated tables of the bandgap sizing record
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess

import pytest

from conftest import CASES, seawall
from seawall.datasheet import DatasheetError
from seawall.record import BEGIN, BLOCKS, END, write_record

CASE     = CASES / "record"
IDENTITY = ("-c", "user.name=record case", "-c", "user.email=case@seawall.invalid",
            "-c", "commit.gpgsign=false")


def git(root, *arguments):
    return subprocess.run(["git", *IDENTITY, *arguments], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()


class Case:
    """The stand-in project, a git repository holding the files that the stand-in report names."""

    def __init__(self, root):
        self.root = root
        shutil.copytree(CASE / "repository", root)
        shutil.copytree(CASE / "signoff", root / "signoff")
        git(root, "init", "-q")
        git(root, "add", ".")
        git(root, "commit", "-q", "-m", "inputs of the record case")
        self.commit = git(root, "rev-parse", "--short", "HEAD")

        # build, run and record stay untracked, as they are in the project
        shutil.copytree(CASE / "built", root / "build")
        shutil.copytree(CASE / "run", root / "run")
        (root / "doc").mkdir()
        self.document = root / "doc" / "bandgap.rst"
        shutil.copy(CASE / "bandgap.rst", self.document)
        self.block = root / "build" / "bandgap"

    def write(self):
        return write_record(self.document, self.root / "run", self.root / "build", "signoff/bandgap.toml",
                            root=self.root)

    def edit(self, path, change):
        document = json.loads(path.read_text())
        change(document)
        path.write_text(json.dumps(document))

    def refused(self, *phrases):
        before = self.document.read_bytes()
        with pytest.raises(DatasheetError) as error:
            self.write()
        for phrase in phrases:
            assert phrase in str(error.value)
        assert self.document.read_bytes() == before
        assert [path.name for path in self.document.parent.iterdir()] == ["bandgap.rst"]
        return str(error.value)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path / "project")


def block_of(text, name):
    return text.split(f"{BEGIN}{name}\n")[1].split(f"{END}{name}\n")[0].strip()


def rows_of(block):
    """The cells of each row of the block's list-table, heading first."""
    rows = []
    for line in block.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    return rows


def row_of(block, first):
    found = [row for row in rows_of(block) if row[0] == first]
    assert len(found) == 1, block
    return found[0]


def closing(block):
    return block.split("\n\n")[-1]


def set_field(*names, value):
    def change(document):
        for name in names[:-1]:
            document = document[name]
        document[names[-1]] = value
    return change


def drop_field(*names):
    def change(document):
        for name in names[:-1]:
            document = document[name]
        del document[names[-1]]
    return change


# ---------------------------------------------------------------------------
# Written record
# ---------------------------------------------------------------------------

def test_every_block_names_the_commit_of_the_run(case):
    assert case.write() == case.commit
    text = case.document.read_text()

    assert "An old sentence" not in text
    for name in BLOCKS:
        assert f"commit {case.commit}" in block_of(text, name).split("\n\n")[0], name


def test_hand_text_outside_the_blocks_is_kept(case):
    def outside(text):
        kept, inside = [], False
        for line in text.splitlines():
            if line.startswith(BEGIN):
                inside = True
            if not inside:
                kept.append(line)
            if line.startswith(END):
                inside = False
        return kept

    before = case.document.read_text()
    case.write()
    assert outside(case.document.read_text()) == outside(before)


def test_cells_against_hand_values(case):
    case.write()
    text = case.document.read_text()

    # 351.00 mV of the dc bench less 350.87 mV of the closed loop at tt
    assert row_of(block_of(text, "after-extraction"), "tt")[4] == "+0.13"

    # 1.0 uA predicted over 1.044 uA simulated, less one
    assert row_of(block_of(text, "operating-point"), "largest miss in ID, in saturation")[1] == "MBP, -4.2 %"

    # 0.4107 V/V times 1 mV, and -37.33 mV per unit times 2 %
    sensitivities = block_of(text, "sensitivities")
    assert row_of(sensitivities, "threshold of M3")[3] == "+0.411"
    assert row_of(sensitivities, "sheet of R1 and R2, through the branch current")[3] == "-0.747"

    # 35 fF of the stand-in KLayout netlist against 100 fF of Magic's, and VA alone 10 fF against 40 fF
    netlists = block_of(text, "netlists")
    assert row_of(netlists, "sum of capacitance")[1:] == ["4 fF", "35 fF", "100 fF"]
    assert closing(netlists) == "klayout-pex finds 35 % of the capacitance that Magic finds in the whole block."
    nets = block_of(text, "nets")
    assert row_of(nets, "VA")[1:] == ["10.0", "40.0", "4.00"]
    assert closing(nets).startswith("Magic gives these nets from 1.75 times (VREF) to 10.00 times (VBG)")
    assert closing(nets).endswith("against 2.86 times over the whole block.")

    assert row_of(block_of(text, "resistors"), "R3, R4")[2:] == ["184, 139", "4.70 MOhm, 3.55 MOhm"]
    assert row_of(block_of(text, "worst-rows"), "drift")[2:] == ["3.90 mV", "ss_cold", "8.10 mV", "met"]


def test_second_write_gives_the_same_bytes(case):
    case.write()
    first = case.document.read_bytes()
    case.write()
    assert case.document.read_bytes() == first


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["build/bandgap/sizing.json", "build/bandgap/checks.json",
                                  "build/bandgap/kpex_corners.json", "build/bandgap/bandgap.kpex.spice",
                                  "run/netlists/bandgap.spice", "run/spec/values.csv", "run/report.json"])
def test_missing_file_is_refused_by_name(case, name):
    (case.root / name).unlink()
    case.refused(name, "file is missing")


def test_missing_run_folder_is_refused(case):
    shutil.rmtree(case.root / "run")
    case.refused("run: the folder of the sign-off run is missing")


@pytest.mark.parametrize("name, names", [
    ("sizing.json",       ("corners", "tt", "gain_db")),
    ("sizing.json",       ("sensitivities", "spread", "contributions_v", "sheet_branch")),
    ("sizing.json",       ("devices", "sense", "fingers")),
    ("checks.json",       ("corners", "ss_cold", "simulated_idd_a")),
    ("checks.json",       ("symbolic_model", "corners", "tt", "slope_v_per_k")),
    ("kpex_corners.json", ("corners", "ss_cold", "idd_a")),
])
def test_missing_key_is_refused_by_field(case, name, names):
    case.edit(case.block / name, drop_field(*names))
    case.refused(name, f"field {'.'.join(names)} is missing")


def test_missing_figure_of_the_report_is_refused(case):
    case.edit(case.root / "run" / "report.json", drop_field("figures", "bandgap.area_um2"))
    case.refused("report.json", "field figures.bandgap.area_um2 is missing")


@pytest.mark.parametrize("value, shown", [("high", "'high'"), (float("nan"), "nan"), (float("inf"), "inf"),
                                          (True, "True")])
def test_garbled_value_is_refused(case, value, shown):
    case.edit(case.block / "sizing.json", set_field("corners", "ss_cold", "gain_db", value=value))
    case.refused("sizing.json", f"field corners.ss_cold.gain_db is {shown}, not a finite number")


def test_garbled_file_is_refused(case):
    (case.block / "checks.json").write_text("{\"corners\": ")
    case.refused("checks.json", "cannot be read as JSON")


def test_garbled_capacitor_is_refused(case):
    path = case.block / "bandgap.kpex.spice"
    path.write_text(path.read_text().replace("VSS 20f", "VSS 20x"))
    case.refused("bandgap.kpex.spice:", "capacitor C2")


def test_net_without_capacitor_is_refused(case):
    path = case.block / "bandgap.kpex.spice"
    path.write_text(path.read_text().replace("C4 VBG VB 1f\n", ""))
    case.refused("bandgap.kpex.spice: holds no capacitor on the net VBG and VB")


def test_garbled_run_value_is_refused(case):
    path = case.root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("drift,tt,1.20", "drift,tt,1.2.0"))
    case.refused("values.csv:4", "'1.2.0'")


def test_one_failing_table_leaves_the_record_untouched(case):
    case.edit(case.root / "run" / "report.json", drop_field("checks", "faults"))
    case.refused("report.json: holds no faults check")


def test_run_of_another_commit_is_refused(case):
    bench = case.root / "benches" / "bandgap" / "dc.sp"
    bench.write_text(bench.read_text() + "* changed after the run\n")
    git(case.root, "commit", "-q", "-am", "a bench changed after the run")
    case.refused("benches/bandgap/dc.sp other than at commit")


def test_build_other_than_the_run_is_refused(case):
    netlist = case.block / "bandgap.spice"
    netlist.write_text(netlist.read_text() + "* changed after the run\n")
    case.refused("bandgap.spice: differs from field inputs.build/bandgap/bandgap.spice")


def test_spread_between_other_corners_is_refused(case):
    case.edit(case.block / "sizing.json", set_field("sensitivities", "spread", "high", value="ss_cold"))
    case.refused("sizing.json", "the greatest at tt")


@pytest.mark.parametrize("line, phrase", [
    (f"{BEGIN}unknown", "block unknown is not one that seawall record writes"),
    (f"{BEGIN}devices", "block devices stands a second time"),
    (f"{END}spread", "block spread ends"),
])
def test_broken_markers_are_refused(case, line, phrase):
    case.document.write_text(case.document.read_text() + f"\n{line}\n")
    case.refused(phrase)


def test_missing_block_is_refused(case):
    text = case.document.read_text()
    case.document.write_text(text.replace(f"{BEGIN}faults\n", "").replace(f"{END}faults\n", ""))
    case.refused("holds no block faults")


def test_command_exits_non_zero_with_the_field_named(case):
    case.edit(case.block / "checks.json", drop_field("corners", "tt", "predicted_idd_a"))
    before = case.document.read_bytes()
    result = seawall("record", "bandgap", "--run", "run", "--config", "signoff/bandgap.toml", cwd=case.root)

    assert result.returncode == 1
    assert "field corners.tt.predicted_idd_a is missing" in result.stderr
    assert case.document.read_bytes() == before


def test_command_writes_the_record(case):
    result = seawall("record", "bandgap", "--run", "run", "--config", "signoff/bandgap.toml", cwd=case.root)

    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"doc/bandgap.rst: written from the sign-off run of commit {case.commit}"


# ---------------------------------------------------------------------------
# Least, greatest and worst in either order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, device", [("ss_cold", "M1"), ("tt", "M3")])
def test_least_diode_in_either_order(case, corner, device):
    case.edit(case.block / "sizing.json", set_field("corners", corner, "gm_id_per_v", device, value=20.05))
    case.write()
    assert "is 20.05 per volt, that of " f"{device} at {corner}." in case.document.read_text()


@pytest.mark.parametrize("tt, ss_cold, corner", [(1.2, 3.9, "ss_cold"), (3.9, 1.2, "tt")])
def test_worst_row_in_either_order(case, tt, ss_cold, corner):
    path = case.root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("drift,tt,1.20", f"drift,tt,{tt}")
                    .replace("drift,ss_cold,3.90", f"drift,ss_cold,{ss_cold}"))
    case.write()
    assert row_of(block_of(case.document.read_text(), "worst-rows"), "drift")[2:4] == ["3.90 mV", corner]


@pytest.mark.parametrize("m1, mbp, named", [(1.06e-06, 1.044e-06, "M1, -5.7 %"), (1.005e-06, 1.044e-06, "MBP, -4.2 %")])
def test_largest_miss_in_either_order(case, m1, mbp, named):
    def change(document):
        devices = {device["device"]: device for device in document["operating_point"]["devices"]}
        devices["M1"]["id_a"][1] = m1
        devices["MBP"]["id_a"][1] = mbp
    case.edit(case.block / "checks.json", change)
    case.write()
    assert row_of(block_of(case.document.read_text(), "operating-point"),
                  "largest miss in ID, in saturation")[1] == named


@pytest.mark.parametrize("tt, ss_cold, text", [
    (0.35087, 0.34795, "runs from +0.15 mV at ss_cold to +0.36 mV at tt."),
    (0.35005, 0.34765, "from +0.45 mV at ss_cold to +1.18 mV at tt"),
    (0.35105, 0.34705, "from +0.18 mV at tt to +1.05 mV at ss_cold"),
])
def test_least_and_greatest_difference_in_either_order(case, tt, ss_cold, text):
    case.edit(case.block / "checks.json", set_field("corners", "tt", "simulated_vref_27c_v", value=tt))
    case.edit(case.block / "checks.json", set_field("corners", "ss_cold", "simulated_vref_27c_v", value=ss_cold))
    case.write()
    assert text in closing(block_of(case.document.read_text(), "closed-loop"))


@pytest.mark.parametrize("high, low", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_spread_ends_in_either_order(case, high, low):
    vref = {high: 0.35123, low: 0.34810}
    for corner, value in vref.items():
        case.edit(case.block / "sizing.json", set_field("corners", corner, "vref_27c_v", value=value))
        case.edit(case.block / "checks.json", set_field("corners", corner, "predicted_vref_27c_v", value=value))
    case.edit(case.block / "sizing.json", set_field("sensitivities", "spread", "high", value=high))
    case.edit(case.block / "sizing.json", set_field("sensitivities", "spread", "low", value=low))
    case.write()
    spread = block_of(case.document.read_text(), "spread")
    assert f"between {high} (351.23 mV) and {low} (348.10 mV)" in spread
    assert f"from 348.10 mV at {low} to 351.23 mV at {high}," in block_of(case.document.read_text(), "predictions")
    assert rows_of(spread)[0][1] == f"Step from {low} to {high}"


@pytest.mark.parametrize("vref, text", [("20f", "from 1.75 times (VREF) to 10.00 times (VBG)"),
                                         ("5f", "from 3.75 times (VDD) to 10.00 times (VBG)"),
                                         ("2f", "from 3.75 times (VDD) to 17.50 times (VREF)")])
def test_net_ratios_in_either_order(case, vref, text):
    path = case.block / "bandgap.kpex.spice"
    path.write_text(path.read_text().replace("VSS 20f", f"VSS {vref}"))
    case.write()
    assert closing(block_of(case.document.read_text(), "nets")).startswith(f"Magic gives these nets {text} the")


@pytest.mark.parametrize("tt, ss_cold, text", [
    ("351.00", "348.50", "runs from +0.13 mV at tt to +0.55 mV at ss_cold."),
    ("351.50", "348.00", "runs from +0.05 mV at ss_cold to +0.63 mV at tt."),
])
def test_extraction_against_schematic_in_either_order(case, tt, ss_cold, text):
    path = case.root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("vref,tt temp=27,351.00", f"vref,tt temp=27,{tt}")
                    .replace("vref,ss_cold temp=27,348.50", f"vref,ss_cold temp=27,{ss_cold}"))
    case.write()
    assert closing(block_of(case.document.read_text(), "after-extraction")).endswith(text)


@pytest.mark.parametrize("tt, ss_cold, text", [
    (0.35114, 0.34866, "runs from +0.14 mV at tt to +0.16 mV at ss_cold,"),
    (0.35130, 0.34855, "runs from +0.05 mV at ss_cold to +0.30 mV at tt,"),
])
def test_klayout_against_magic_in_either_order(case, tt, ss_cold, text):
    case.edit(case.block / "kpex_corners.json", set_field("corners", "tt", "vref_27c_v", value=tt))
    case.edit(case.block / "kpex_corners.json", set_field("corners", "ss_cold", "vref_27c_v", value=ss_cold))
    case.write()
    assert text in closing(block_of(case.document.read_text(), "extracted-corners"))
