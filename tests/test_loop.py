# ---------------------------------------------------------------------------
# test_loop.py   bandgap loop probe and its two-pole prediction
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES
from seawall import checks as checks_module
from seawall import loop as loop_module
from seawall.checks import CheckError
from seawall.core import Condition
from seawall.loop import (
    COLUMNS,
    check_loop,
    least_margin,
    loop_figures,
    loop_holds,
    probe_body,
    probe_deck,
    probe_run,
    read_probe,
    return_ratio,
)
from seawall.sizing import SizingError
from seawall.sizing import bandgap as sizing_module
from seawall.sizing.bandgap import (
    compensation_at,
    drain_capacitances,
    drain_deck,
    gate_line_capacitance,
    load_node_capacitance,
    two_pole_loop,
)
from seawall.sizing.common import NMOS, PMOS

PROBE_CASE = CASES / "bandgap_loop_probe_tt.txt"
TYPICAL    = {"process": "tt", "res": "typ", "cap": "typ", "temperature_c": 27.0, "vdd_v": 3.3, "gate_v": 2.5}

BODY = ["XMP1 D1 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2",
        "XMI1 F1 VA TAIL TAIL sg13_hv_pmos w=19.7u l=2u ng=2",
        "XMI2 F2 VB TAIL TAIL sg13_hv_pmos w=19.7u l=2u ng=2",
        "XMNC1 GATE VCN F1 VSS sg13_hv_nmos w=1.75u l=4u ng=1",
        "XMPC1 GATE VCP PL1 VDD sg13_hv_pmos w=16.35u l=4u ng=2",
        "XMSU GATE K VSS VSS sg13_hv_nmos w=1u l=8u ng=1",
        "XCC_1 GATE VDD cap_cmim w=33.35u l=33.35u"]


# ---------------------------------------------------------------------------
# Probe vectors of a loop whose return ratio is known
# ---------------------------------------------------------------------------

def ideal_probe(frequency, gain, source_ohms, load_farads, load_ohms):
    """Both runs of a Tian probe on a voltage amplifier of gain -A with a source resistance and an RC load.

    The return ratio of that loop is A Z / (Rs + Z), where Z is the load.
    """
    load = 1 / load_ohms + 2j * math.pi * frequency * load_farads
    common = source_ohms * load + gain + 1
    voltage_v = 1 / common
    voltage_i = -load * voltage_v
    current_v = source_ohms / common
    current_i = (gain + 1) / common
    return (voltage_v, voltage_i, current_v, current_i), gain / (1 + source_ohms * load)


def sweep():
    return np.logspace(-4, 9, 13 * 20 + 1)


def test_tian_formula_gives_the_return_ratio_of_a_known_loop():
    frequency = sweep()
    vectors, expected = ideal_probe(frequency, 1e4, 2e4, 1e-9, 1e5)

    assert np.allclose(return_ratio(*vectors), expected, rtol=1e-9)


def test_loop_figures_of_a_known_loop():
    # T0 = 1e4 / 1.2 and one pole at 1 / (2 pi 16.67 kOhm 1 nF) = 9.549 kHz, so
    # unity lies at 9.549 kHz times sqrt(T0^2 - 1) = 79.57 MHz with 90.0 deg of margin.
    frequency = sweep()
    vectors, _ = ideal_probe(frequency, 1e4, 2e4, 1e-9, 1e5)
    figures = loop_figures(frequency, return_ratio(*vectors), "ideal loop")

    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1e4 / 1.2), abs=1e-6)
    assert figures["loop_unity_hz"] == pytest.approx(79.57e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=0.05)


def test_committed_probe_at_tt_gives_its_figures():
    frequency, vectors = read_probe(PROBE_CASE)
    figures = loop_figures(frequency, return_ratio(*vectors), "loop at tt")

    assert figures["loop_gain_db"] == pytest.approx(95.374, abs=0.005)
    assert figures["loop_unity_hz"] == pytest.approx(316.94e3, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(81.06, abs=0.05)


def test_positive_loop_is_refused():
    frequency = sweep()
    vectors, _ = ideal_probe(frequency, -1e4, 2e4, 1e-9, 1e5)

    with pytest.raises(CheckError, match="ideal loop: the loop gain has a phase of 180.0 deg at 0.0001 Hz"):
        loop_figures(frequency, return_ratio(*vectors), "ideal loop")


def test_loop_without_a_dc_plateau_is_refused():
    frequency = sweep()
    vectors, _ = ideal_probe(frequency, 1e4, 2e4, 1e-1, 1e5)

    with pytest.raises(CheckError, match="moves by .* dB over the lowest decade"):
        loop_figures(frequency, return_ratio(*vectors), "ideal loop")


def test_loop_that_never_falls_through_unity_is_refused():
    frequency = sweep()
    vectors, _ = ideal_probe(frequency, 1e4, 2e4, 1e-20, 1e5)

    with pytest.raises(CheckError, match="never falls through 0 dB"):
        loop_figures(frequency, return_ratio(*vectors), "ideal loop")


# ---------------------------------------------------------------------------
# Bounds against the prediction
# ---------------------------------------------------------------------------

MEASURED = {"loop_unity_hz": 100e3, "phase_margin_deg": 60.0}


@pytest.mark.parametrize("unity, holds", [(119.99e3, True), (80.01e3, True), (120.01e3, False), (79.99e3, False)])
def test_unity_bound(unity, holds):
    assert loop_holds({"loop_unity_hz": unity, "phase_margin_deg": 60.0}, MEASURED) is holds


@pytest.mark.parametrize("margin, holds", [(69.99, True), (50.01, True), (70.01, False), (49.99, False)])
def test_margin_bound(margin, holds):
    assert loop_holds({"loop_unity_hz": 100e3, "phase_margin_deg": margin}, MEASURED) is holds


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), True, "60"])
def test_figure_that_is_not_a_number_is_refused(value):
    with pytest.raises(CheckError, match="loop probe: phase_margin_deg is .*, not a finite number"):
        loop_holds(MEASURED, {"loop_unity_hz": 100e3, "phase_margin_deg": value})


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_least_margin_in_either_order(order):
    margins = {"ss_cold": 82.3, "ff_hot": 79.7}
    rows = {name: {"measured": {"phase_margin_deg": margins[name]}} for name in order}

    assert least_margin(rows) == ("ff_hot", 79.7)


def test_least_margin_of_equals_is_the_first():
    rows = {name: {"measured": {"phase_margin_deg": 80.0}} for name in ("tt", "sf")}

    assert least_margin(rows) == ("tt", 80.0)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_probe_moves_only_the_amplifier_output_drains():
    lines = probe_body(BODY)

    assert [line.split()[1] for line in lines] == ["D1", "F1", "F2", "AOUT", "AOUT", "GATE", "GATE"]
    assert lines[0].split()[2] == "GATE" and lines[6].split()[1] == "GATE"


@pytest.mark.parametrize("held, device", [("VA", 1), ("VB", 2)])
def test_held_input_moves_one_pair_gate(held, device):
    lines = probe_body(BODY, held)

    assert [line.split()[2] for line in lines[1:3]] == [("HELD" if index == device else net)
                                                       for index, net in ((1, "VA"), (2, "VB"))]


def test_held_input_that_is_no_pair_gate_is_refused():
    with pytest.raises(CheckError, match="the held input 'GATE' is not one of VA VB"):
        probe_body(BODY, "GATE")


@pytest.mark.parametrize("name", ["XMNC1", "XMPC1"])
def test_probe_without_an_output_device_fails(name):
    body = [line for line in BODY if not line.startswith(name + " ")]

    with pytest.raises(CheckError, match=f"no {name} for the loop probe"):
        probe_body(body)


def test_output_drain_off_the_gate_line_fails():
    body = [line.replace("XMPC1 GATE", "XMPC1 X2") for line in BODY]

    with pytest.raises(CheckError, match="XMPC1 has no drain on GATE"):
        probe_body(body)


# a transconductor of 1 mS and 1 MOhm in each output device, loaded by 1 MOhm and 1 nF
IDEAL = [".subckt stage d g s b", "GSTAGE d s g s 1m", "RSTAGE d s 1meg", ".ends stage",
         "XMNC1 GATE GATE VSS VSS stage", "XMPC1 GATE VSS VSS VSS stage",
         "CLOAD GATE VSS 1n", "RLOAD GATE VSS 1meg", "RREF VREF VSS 1k"]


def test_probe_on_an_ideal_loop_in_ngspice(tmp_path):
    # 1 mS into 333.3 kOhm gives T0 = 333.3 or 50.46 dB, with its pole at
    # 477.5 Hz and unity at 477.5 Hz times sqrt(T0^2 - 1) = 159.15 kHz, where
    # the margin is 90 + atan(477.5 / 159150) = 90.17 deg.
    point, frequency, ratio = probe_run(IDEAL, TYPICAL, tmp_path)
    figures = loop_figures(frequency, ratio, "ideal loop")

    assert point["gate_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["loop_gain_db"] == pytest.approx(50.46, abs=0.01)
    assert figures["loop_unity_hz"] == pytest.approx(159.15e3, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90.17, abs=0.05)


def test_probe_keeps_the_loop_closed_at_dc():
    lines = probe_deck(BODY, TYPICAL).splitlines()

    assert "VPROBE GATE AOUT dc 0 ac 0" in lines and "IPROBE 0 GATE dc 0 ac 0" in lines
    assert ".nodeset v(GATE)=2.5000" in lines
    assert lines.index("alter VPROBE acmag = 1") < lines.index("alter IPROBE acmag = 1")


# ---------------------------------------------------------------------------
# Probe output
# ---------------------------------------------------------------------------

def case_rows():
    return PROBE_CASE.read_text().splitlines()


def test_probe_output_that_is_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="probe.txt: probe output is missing"):
        read_probe(tmp_path / "probe.txt")


def test_probe_output_that_is_empty_fails(tmp_path):
    (tmp_path / "probe.txt").write_text("")

    with pytest.raises(CheckError, match="probe.txt:1: header is not frequency"):
        read_probe(tmp_path / "probe.txt")


def test_probe_output_with_a_nan_fails(tmp_path):
    rows = case_rows()
    words = rows[40].split()
    rows[40] = " ".join([words[0], "nan", *words[2:]])
    (tmp_path / "probe.txt").write_text("\n".join(rows))

    with pytest.raises(CheckError, match="probe.txt:41: row holds a number that is not finite"):
        read_probe(tmp_path / "probe.txt")


def test_probe_output_with_a_garbled_line_fails(tmp_path):
    rows = case_rows()
    rows[7] = "Error: no such vector current_i_im"
    (tmp_path / "probe.txt").write_text("\n".join(rows))

    with pytest.raises(CheckError, match="probe.txt:8: cannot read 'Error: no such vector current_i_im'"):
        read_probe(tmp_path / "probe.txt")


def test_probe_output_with_a_short_row_fails(tmp_path):
    rows = case_rows()
    rows[12] = " ".join(rows[12].split()[:-1])
    (tmp_path / "probe.txt").write_text("\n".join(rows))

    with pytest.raises(CheckError, match=f"probe.txt:13: row holds {len(COLUMNS)} numbers, not {len(COLUMNS) + 1}"):
        read_probe(tmp_path / "probe.txt")


def test_probe_output_cut_short_fails(tmp_path):
    (tmp_path / "probe.txt").write_text("\n".join(case_rows()[:10]))

    with pytest.raises(CheckError, match="9 frequencies, fewer than the 40 of two decades"):
        read_probe(tmp_path / "probe.txt")


def test_run_that_prints_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(checks_module, "run_ngspice", lambda deck, run_dir, names: {})

    with pytest.raises(CheckError, match="results.txt: results file is missing"):
        probe_run(BODY, TYPICAL, tmp_path)


def test_run_that_writes_no_probe_output_fails(monkeypatch, tmp_path):
    def only_the_point(deck, run_dir, names):
        (run_dir / "results.txt").write_text("gate_v = 2.5\nvref_v = 0.35\n")
        return {}
    monkeypatch.setattr(checks_module, "run_ngspice", only_the_point)

    with pytest.raises(CheckError, match="probe.txt: probe output is missing"):
        probe_run(BODY, TYPICAL, tmp_path)


# ---------------------------------------------------------------------------
# The check over the corners
# ---------------------------------------------------------------------------

def fake_runs(margins, unity=317e3):
    """probe_run stand-in whose loop has the given margin at each corner, in order."""
    order = iter(margins)

    def probe(body, corner, run_dir, held=None):
        frequency = sweep()
        margin = math.radians(next(order))
        # one pole at 10 Hz and a pure delay that leaves the margin asked for at unity
        ratio = unity / 10 / (1 + 1j * frequency / 10) * np.exp(-1j * (math.pi / 2 - margin) * frequency / unity)
        return {"gate_v": 2.5, "vref_v": 0.35}, frequency, ratio
    return probe


def sizing_with(names, margin=84.5):
    return {"corners": {name: {**TYPICAL, "loop_gain_db": 94.4, "loop_unity_hz": 318.8e3,
                               "phase_margin_deg": margin} for name in names}}


def test_check_holds_the_typical_corner_and_names_the_least_margin(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_module, "probe_run", fake_runs([81.1, 40.0, 79.4]))
    result = check_loop(sizing_with(("tt", "ss_cold", "ff_hot")), BODY, tmp_path)

    assert result["passed"]
    assert result["least_margin"] == {"corner": "ss_cold", "phase_margin_deg": pytest.approx(40.0, abs=0.05)}
    assert result["under_margin"]["corners"] == ["ss_cold"]


def test_check_fails_on_a_miss_at_the_typical_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_module, "probe_run", fake_runs([70.0, 81.0]))
    result = check_loop(sizing_with(("tt", "ff_hot"), margin=84.5), BODY, tmp_path)

    assert not result["passed"]


def test_check_without_the_typical_corner_fails(tmp_path):
    with pytest.raises(CheckError, match="corners.tt is missing, where the loop prediction is held"):
        check_loop(sizing_with(("ss_cold",)), BODY, tmp_path)


def test_check_without_a_prediction_fails(monkeypatch, tmp_path):
    sizing = sizing_with(("tt", "ff_hot"))
    del sizing["corners"]["ff_hot"]["phase_margin_deg"]
    monkeypatch.setattr(loop_module, "probe_run", fake_runs([81.0, 80.0]))

    with pytest.raises(CheckError, match="corners.ff_hot: phase_margin_deg is None, not a finite number"):
        check_loop(sizing, BODY, tmp_path)


# ---------------------------------------------------------------------------
# Two-pole prediction
# ---------------------------------------------------------------------------

FIGURES = {"pair_gm_s": 20e-6, "mirror_gm_s": 10e-6, "load_gm_s": 10e-6, "r1_ohms": 80e3, "m1_ohms": 40e3,
           "m2_ohms": 30e3, "output_ohms": 1e9, "gate_line_f": 7e-12, "load_node_f": 0.5e-12}


def test_prediction_against_a_hand_calculation():
    # Net loop resistance 80k + 30k - 40k = 70 kOhm, T0 = 20u 10u 70k 1G = 1.4e4
    # or 82.92 dB. p1 = 22.74 Hz, p2 = 10u / (2 pi 0.5p) = 3.183 MHz and the zero
    # 70/40 of it, 5.570 MHz. T0 p1 = 318.3 kHz, lowered by the factor
    # sqrt(1 + (f/z)^2) / sqrt(1 + (f/p2)^2) = 0.99668 to 317.25 kHz, where the
    # margin is 90 - 5.692 - 3.260 = 81.05 deg.
    result = two_pole_loop(FIGURES, "tt")

    assert result["net_loop_ohms"] == pytest.approx(70e3)
    assert result["loop_gain_db"] == pytest.approx(82.92, abs=0.01)
    assert result["dominant_pole_hz"] == pytest.approx(22.74, rel=1e-3)
    assert result["load_pole_hz"] == pytest.approx(3.183e6, rel=1e-3)
    assert result["zero_hz"] == pytest.approx(5.570e6, rel=1e-3)
    assert result["loop_unity_hz"] == pytest.approx(317.25e3, rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(81.05, abs=0.02)


def test_prediction_of_a_positive_loop_is_refused():
    figures = {**FIGURES, "r1_ohms": 5e3}

    with pytest.raises(SizingError, match="R1 \\+ 1/gm2 - 1/gm1 is -5000 ohm at tt, so the loop is positive"):
        two_pole_loop(figures, "tt")


@pytest.mark.parametrize("value", [float("nan"), None, 0.0])
def test_prediction_from_a_figure_that_is_no_capacitance_is_refused(value):
    with pytest.raises(SizingError, match="loop: (gate_line_f at tt is|gate_line_f at tt not above zero)"):
        two_pole_loop({**FIGURES, "gate_line_f": value}, "tt")


class FlatTable:
    """A PMOS table whose gate capacitance is 10 fF per um at every bias."""

    def at(self, section, temperature, length, vgs, vds, vsb=0.0):
        return {"cgg": 10e-15}


CC      = {"w": 30e-6, "l": 30e-6, "units": 2}
MIRROR  = {"model": PMOS, "w": 16e-6, "l": 4e-6, "fingers": 2}
BIASED  = {"devices": {key: {"vgs": 0.8, "vds": 0.3, "vsb": 0.0} for key in ("MP", "MPB1", "MPL")}}
DRAINS  = {"MNC1": 1e-15, "MPC1": 5e-15, "MSU": 0.5e-15, "MNC2": 1e-15, "MPC2": 5e-15}


def farads(value):
    # pytest.approx allows 1e-12 absolute by default, a whole picofarad here
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("section, factor", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_gate_line_capacitance_against_a_hand_sum(section, factor):
    # CC is two units of 900 um2 at 1.5 fF/um2 times the section's factor, with
    # 120 um of edge at 40 aF/um each. Seven gates of 16 um at 10 fF/um add
    # 1.12 pF and the three drains 6.5 fF.
    corner = Condition("tt", "tt", 27.0, 3.3, cap=section)
    result = gate_line_capacitance(FlatTable(), corner, BIASED, MIRROR, CC, DRAINS)
    cc = 2 * (1.35e-12 * factor + 4.8e-15)

    assert result["cc_f"] == farads(cc)
    assert result["gates_f"] == farads(1.12e-12)
    assert result["drains_f"] == farads(6.5e-15)
    assert result["total_f"] == farads(cc + 1.12e-12 + 6.5e-15)


def test_load_node_capacitance_against_a_hand_sum():
    result = load_node_capacitance(FlatTable(), Condition("tt", "tt", 27.0, 3.3), BIASED, MIRROR, DRAINS)

    assert result["total_f"] == farads(2 * 160e-15 + 6e-15)


def test_capacitor_section_that_is_unknown_is_refused():
    with pytest.raises(SizingError, match="CC: capacitor section 'cmim_wcs' is not one of typ bcs wcs"):
        compensation_at(CC, "cmim_wcs")


DRAIN_CORNER = Condition("ff_hot", "ff", 120.0, 3.6, "bcs", "bcs")
LOOP_DRAINS  = {"MNC1": (NMOS, {"w": 1.75e-6, "l": 4e-6, "fingers": 1}, {"vgs": 0.95, "vds": 2.27, "vsb": 0.68}),
                "MPC1": (PMOS, MIRROR, {"vgs": 0.82, "vds": 0.30, "vsb": 0.35})}


def test_drain_deck_negates_the_pmos():
    lines = drain_deck(DRAIN_CORNER, LOOP_DRAINS).splitlines()

    assert "VD_mnc1 D_mnc1 0 dc 2.950000 ac 1" in lines
    assert "VD_mpc1 D_mpc1 0 dc -0.650000 ac 1" in lines
    assert "VG_mpc1 G_mpc1 0 -1.170000" in lines


@pytest.mark.parametrize("value, refused", [(-1e-18, True), (0.0, True), (1e-18, False)])
def test_drain_capacitance_not_above_zero_is_refused(monkeypatch, tmp_path, value, refused):
    figures = {"mnc1_drain_f": 1e-15, "mpc1_drain_f": value}
    monkeypatch.setattr(sizing_module, "run_ngspice", lambda deck, run_dir, names: figures)

    if refused:
        with pytest.raises(SizingError, match="MPC1: drain capacitance of .* F at ff_hot is not above zero"):
            drain_capacitances(DRAIN_CORNER, LOOP_DRAINS, tmp_path)
    else:
        assert drain_capacitances(DRAIN_CORNER, LOOP_DRAINS, tmp_path) == {"MNC1": 1e-15, "MPC1": value}
