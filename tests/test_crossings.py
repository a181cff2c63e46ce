# ---------------------------------------------------------------------------
# test_crossings.py   report of the benches at the crossings
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from conftest import REPOSITORY

SCRIPT = REPOSITORY / "benches" / "bandgap" / "crossings_report.py"


def load_report():
    spec = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load_report()

# VREF, IDD and settling a corner, unequal everywhere and with more decimals than the table
FIGURES = {
    "tt":           (350.204, 10.553, 4.897),
    "ss_cold_high": (369.996, 7.449,  50.0),
    "ff_hot_low":   (330.0,   15.551, 3.436),
    "ss_res_bcs":   (372.306, 11.914, 3.804),
    "ff_res_wcs":   (327.444, 9.483,  50.02),
}
VERDICTS = {
    "tt":           "holds",
    "ss_cold_high": "holds",
    "ff_hot_low":   "holds",
    "ss_res_bcs":   "misses vref",
    "ff_res_wcs":   "misses vref and startup",
}


def write_results(folder, bench, corner, line):
    """A results file as `signoff sim` prints it, the figures between its heading and foot."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.{corner}.txt"
    path.write_text(f"signoff 1.0: crossings.sim.{bench} (analog, ihp-sg13g2); logs in build/signoff\n"
                    f"{line}\n"
                    f"Not a sign-off. Schematic of bandgap; runs in build/signoff/spec\n")
    return path


def write_corners(folder, figures=FIGURES):
    for corner, (vref, idd, settle) in figures.items():
        write_results(folder, "dc", corner, f"dc {corner}: vref_mv={vref}, idd_ua={idd}")
        write_results(folder, "tran", corner, f"tran {corner}: settle_us={settle}")


def table_rows(text):
    """The rows of the report's table below its heading row, six fields each."""
    body = text.split("     - Rows\n", 1)[1]
    fields = [line.split("- ", 1)[1] for line in body.splitlines() if line.strip()]
    return [fields[start:start + 6] for start in range(0, len(fields), 6)]


# ---------------------------------------------------------------------------
# Verdict at the limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vref, settle, expected", [
    (330.0,  4.9,   "holds"),
    (329.99, 4.9,   "misses vref"),
    (370.0,  4.9,   "holds"),
    (370.01, 4.9,   "misses vref"),
    (350.0,  50.0,  "holds"),
    (350.0,  50.01, "misses startup"),
    (329.99, 50.01, "misses vref and startup"),
], ids=["vref_low_inside", "vref_low_past", "vref_high_inside", "vref_high_past",
        "settle_inside", "settle_past", "both_past"])
def test_verdict_at_the_limits(vref, settle, expected):
    assert report.verdict(vref, settle) == expected


# ---------------------------------------------------------------------------
# Report table
# ---------------------------------------------------------------------------

def test_report_table_carries_the_figures(tmp_path, capsys):
    write_corners(tmp_path)
    report.main(tmp_path, "abc1234")
    text = capsys.readouterr().out

    assert "at commit abc1234" in text
    expected = [[corner, report.CORNERS[corner], f"{vref:.2f}", f"{idd:.2f}", f"{settle:.2f}", VERDICTS[corner]]
                for corner, (vref, idd, settle) in FIGURES.items()]
    assert table_rows(text) == expected


def test_each_bench_is_read_from_its_own_file(tmp_path):
    write_results(tmp_path, "dc", "tt", "dc tt: vref_mv=350.2, idd_ua=10.55")
    write_results(tmp_path, "tran", "tt", "tran tt: settle_us=4.9")

    assert report.figures(tmp_path, "dc", "tt") == {"vref_mv": 350.2, "idd_ua": 10.55}
    assert report.figures(tmp_path, "tran", "tt") == {"settle_us": 4.9}


# ---------------------------------------------------------------------------
# Missing and garbled results
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure", [("dc", "vref_mv"), ("tran", "settle_us")])
def test_missing_results_file_fails(tmp_path, bench, figure):
    write_corners(tmp_path)
    (tmp_path / f"{bench}.ff_hot_low.txt").unlink()

    with pytest.raises(report.ReportError, match=rf"{bench}\.ff_hot_low\.txt: results file is missing, so {figure}"):
        report.main(tmp_path, "abc1234")


GARBLED = [
    ("dc",   "dc tt: vref_mv=350.2",                       "no value for idd_ua"),
    ("tran", "tran tt: settle=4.9",                        "no value for settle_us"),
    ("dc",   "dc tt: vref_mv=none, idd_ua=10.55",          "vref_mv=none is not a finite number"),
    ("dc",   "dc tt: vref_mv=350.2, idd_ua=nan",           "idd_ua=nan is not a finite number"),
    ("tran", "tran tt: settle_us=inf",                     "settle_us=inf is not a finite number"),
    ("dc",   "dc tt: vref_mv=349.1..351.2, idd_ua=10.55",  r"vref_mv=349\.1\.\.351\.2 is not a finite number"),
    ("dc",   "dc tt: vref_mv=350.2, vref_mv=351, idd_ua=10.55", "vref_mv is given twice"),
    ("dc",   "dc tt: 1 of 1 runs failed: ngspice exited with 1", "cannot read '1' .* which should give vref_mv, idd_ua"),
    ("tran", "SIGNOFF ERROR: there is no bench tran",      "0 lines start with 'tran tt:' where one should give settle_us"),
    ("dc",   "dc tt: vref_mv=350.2, idd_ua=10.55\ndc tt: vref_mv=351.0, idd_ua=10.55",
     "2 lines start with 'dc tt:' where one should give vref_mv, idd_ua"),
]


@pytest.mark.parametrize("bench, line, message", GARBLED,
                         ids=["figure_missing", "figure_misnamed", "none", "nan", "inf", "range",
                              "given_twice", "run_failed", "no_line", "two_lines"])
def test_garbled_results_fail(tmp_path, bench, line, message):
    write_results(tmp_path, bench, "tt", line)

    with pytest.raises(report.ReportError, match=rf"{bench}\.tt\.txt: {message}"):
        report.figures(tmp_path, bench, "tt")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "tran.ss_res_bcs.txt").unlink(), "tran.ss_res_bcs.txt: results file is missing"),
    (lambda folder: write_results(folder, "dc", "tt", "dc tt: vref_mv=350.2, idd_ua=none"),
     "dc.tt.txt: idd_ua=none is not a finite number"),
], ids=["missing", "garbled"])
def test_script_exits_with_the_file_named(tmp_path, damage, message):
    write_corners(tmp_path)
    damage(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "abc1234"], capture_output=True, text=True)

    assert result.returncode == 1
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
