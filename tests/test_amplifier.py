# ---------------------------------------------------------------------------
# test_amplifier.py   amplifier and start-up figures against ngspice
# ---------------------------------------------------------------------------

import json
import math

import pytest

from conftest import REPOSITORY, seawall
from seawall.checks import RESULTS, CheckError, cell_body, corner_libraries, echo, run_deck
from seawall.core import Condition
from seawall.kit import KitError
from seawall.sizing import SizingError
from seawall.sizing import bandgap as sizing_module
from seawall.sizing.bandgap import bulk_conductances, bulk_deck
from seawall.sizing.common import NMOS, PMOS
from seawall.spec import load_corners, load_limits

LIMITS              = REPOSITORY / "signoff" / "bandgap.limits.toml"
LOCKED              = {corner.name: corner for corner in load_corners(load_limits(LIMITS))}
TYPICAL             = "tt"
PAIR                = {"XMI1": ("VA", "IA"), "XMI2": ("VB", "IB")}
CORE_MIRRORS        = ("XMP1", "XMP2", "XMP3")
BIAS_ON_GATE        = ("XMPT_1", "XMPT_2", "XMPB1", "XMPB2")
START_UP            = ("XM3_1", "XMSD", "XMSU")
MOS_MODELS          = ("sg13_hv_nmos", "sg13_hv_pmos")

# loop break, open from well below 1 mHz upwards and shorted at dc
CHOKE               = 1e12
COUPLING            = 1e6
LOWEST              = 1e-4
HIGHEST             = 1e8
PLATEAU_INDEX       = 10
HOLD_PASSES         = 4
RELEASE_STEPS       = 2000

GAIN_TOLERANCE_DB   = 3.0
PHASE_TOLERANCE     = 0.1
PLATEAU_DB          = 0.1
HELD_OFFSET_V       = 1e-4
RELEASE_TOLERANCE   = 0.10
UNITY_TOLERANCE     = 0.30


@pytest.fixture(scope="module")
def block(tmp_path_factory, tables_dir):
    """Sizing and netlist body of the bandgap, sized from the source under test."""
    build = tmp_path_factory.mktemp("amplifier") / "build"
    for arguments in (("size", REPOSITORY / "specs" / "bandgap.py", "--build", build, "--tables", tables_dir),
                      ("netlist", "bandgap", "--build", build)):
        result = seawall(*arguments)
        assert result.returncode == 0, result.stderr
    folder = build / "bandgap"
    return json.loads((folder / "sizing.json").read_text()), cell_body(folder / "bandgap.spice", "bandgap")


@pytest.fixture(scope="module")
def emitted_loop(block, tmp_path_factory):
    sizing, body = block
    corner = corner_of(sizing, TYPICAL)
    values = run_deck(loop_deck(body, corner), tmp_path_factory.mktemp("emitted_loop"),
                      ("gain_db", "plateau_db", "unity_hz"))
    return sizing, values


@pytest.fixture(scope="module", params=list(LOCKED))
def held_loop(request, block, tmp_path_factory):
    sizing, body = block
    corner = corner_of(sizing, request.param)
    values = run_deck(loop_deck(body, corner, BIAS_ON_GATE), tmp_path_factory.mktemp(f"held_loop_{request.param}"),
                      ("gain_db", "plateau_db", "phase_rad", "gate_offset_v"))
    return corner, values


@pytest.fixture(scope="module")
def start_up(block, tmp_path_factory):
    sizing, body = block
    corner = sizing["corners"][TYPICAL]
    values = run_deck(release_deck(body, corner), tmp_path_factory.mktemp("start_up"),
                      ("release_current_a",))
    return sizing, values


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def corner_of(sizing, name):
    corners = sizing.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(name), dict):
        raise CheckError(f"sizing.json: corners.{name} is missing")
    return corners[name]


def rewired(body, held=()):
    """Body with the pair gates moved to IA and IB and the held gates to GHELD."""
    lines, found, on_gate = [], set(), set()
    for line in body:
        words = line.split()
        name = words[0] if words else ""
        is_mos = len(words) > 5 and words[5] in MOS_MODELS
        if name in PAIR:
            net, new = PAIR[name]
            if not is_mos or words[2] != net:
                raise CheckError(f"bandgap netlist: {name} has no gate on {net} to break the loop at")
            words[2] = new
            found.add(name)
        elif name in held:
            if not is_mos or words[2] != "GATE":
                raise CheckError(f"bandgap netlist: {name} has no gate on GATE to hold")
            words[2] = "GHELD"
            found.add(name)
        elif is_mos and words[2] == "GATE":
            on_gate.add(name)
        lines.append(" ".join(words))

    missing = [name for name in (*PAIR, *held) if name not in found]
    if missing:
        raise CheckError(f"bandgap netlist: no {' '.join(missing)} to break the loop at")
    if held and on_gate != set(CORE_MIRRORS):
        raise CheckError(f"bandgap netlist: GATE drives {' '.join(sorted(on_gate))} beside the held devices, "
                         f"not only {' '.join(CORE_MIRRORS)}")
    return lines


def loop_deck(body, corner, held=()):
    """Loop broken at the pair gates at ac, closed at dc, with the bias lines held if asked."""
    hold, settle = [], []
    if held:
        # The held gates are set to the closed-loop gate line a few times over,
        # so that the amplifier keeps the bias that its own loop gives it.
        hold = [f"VHELD GHELD 0 dc {corner['gate_v']:.4f}"]
        settle = ["op", "let line = v(GATE)", "alter VHELD dc = line"] * HOLD_PASSES
        settle += ["op", "let gate_offset = abs(v(GATE) - v(GHELD))", echo("gate_offset_v", "gate_offset")]
    return "\n".join([
        "* seawall amplifier of the bandgap with its loop broken at the pair gates",
        *corner_libraries(corner), f".temp {corner['temperature_c']:g}", "", *rewired(body, held), "",
        f"VDD VDD 0 {corner['vdd_v']:g}",
        "VGROUND VSS 0 0",
        f"LA IA VA {CHOKE:g}", f"CA IA SA {COUPLING:g}", "VSA SA 0 dc 0 ac 0.5",
        f"LB IB VB {CHOKE:g}", f"CB IB SB {COUPLING:g}", "VSB SB 0 dc 0 ac 0.5 180",
        *hold,
        f".nodeset v(GATE)={corner['gate_v']:.4f}",
        "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}", *settle,
        f"ac dec 10 {LOWEST:g} {HIGHEST:g}",
        "let gain = mag(v(GATE) / (v(IA) - v(IB)))",
        "let phase = ph(v(GATE) / (v(IA) - v(IB)))",
        "let loop = mag((v(VA) - v(VB)) / (v(IA) - v(IB)))",
        f"let gain_low = db(gain[{PLATEAU_INDEX}])", "let plateau = db(gain[0])",
        f"let phase_low = phase[{PLATEAU_INDEX}]",
        echo("gain_db", "gain_low"), echo("plateau_db", "plateau"), echo("phase_rad", "phase_low"),
        "meas ac unity_hz when loop=1 fall=1", echo("unity_hz", "unity_hz"),
        ".endc", ".end", ""])


def release_deck(body, corner):
    """M3 swept up to its solved current, with the start-up as emitted on it."""
    lines = [line for line in body if line.split()[0] in START_UP or line.split()[0].startswith("XRSU_")]
    names = {line.split()[0] for line in lines}
    missing = [name for name in START_UP if name not in names]
    if missing or not any(name.startswith("XRSU_") for name in names):
        raise CheckError(f"bandgap netlist: no {' '.join(missing) or 'RSU'} for the start-up")
    full = corner["ctat_current_a"]
    return "\n".join([
        "* seawall start-up release of the bandgap",
        *corner_libraries(corner), f".temp {corner['temperature_c']:g}", "", *lines, "",
        f"VDD VDD 0 {corner['vdd_v']:g}",
        "VGROUND VSS 0 0",
        f"VGATE GATE 0 {corner['gate_v']:.4f}",
        f"ICORE 0 NCTAT dc {full:.6e}",
        "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}",
        "save all @n.xmsu.nsg13_hv_nmos[vth]",
        f"dc ICORE 0 {full:.6e} {full / RELEASE_STEPS:.6e}",
        "let margin = v(K) - @n.xmsu.nsg13_hv_nmos[vth]",
        "meas dc release_current_a when margin=0 fall=1", echo("release_current_a", "release_current_a"),
        ".endc", ".end", ""])


def gain_holds(predicted_db, simulated_db):
    return abs(predicted_db - simulated_db) <= GAIN_TOLERANCE_DB


def inverts(phase_rad):
    return abs(math.remainder(phase_rad - math.pi, 2 * math.pi)) <= PHASE_TOLERANCE


def within(predicted, simulated, tolerance):
    return abs(predicted - simulated) <= tolerance * abs(simulated)


# ---------------------------------------------------------------------------
# DC gain
# ---------------------------------------------------------------------------

def test_dc_gain_against_the_amplifier_on_held_bias(held_loop):
    # At every locked corner each device of the amplifier sits on a section,
    # temperature and length row of the tables, so only the VGS and VDS
    # interpolation errs and 3 dB covers it, half of the 6 dB of a factor of 2.
    # It errs most at ff_hot, where MI1 and MPC1 sit near 0.3 V between the VDS
    # rows of 0.2 V and 0.4 V and take up to three times their gds, which puts
    # the prediction some 2.6 dB low there.
    corner, values = held_loop

    assert values["gate_offset_v"] < HELD_OFFSET_V
    assert values["plateau_db"] == pytest.approx(values["gain_db"], abs=PLATEAU_DB)
    assert inverts(values["phase_rad"]), values
    assert gain_holds(corner["gain_db"], values["gain_db"]), values


@pytest.mark.xfail(strict=True, reason="listed miss: the sizing's gain holds the bias lines that GATE drives "
                                       "(MPT, MPB1, MPB2) fixed, while in the emitted block they cancel nearly "
                                       "all of the output conductance, so the gain in place is far above it")
def test_dc_gain_against_the_amplifier_in_place(emitted_loop):
    sizing, values = emitted_loop

    assert values["plateau_db"] == pytest.approx(values["gain_db"], abs=PLATEAU_DB)
    assert gain_holds(sizing["corners"][TYPICAL]["gain_db"], values["gain_db"]), values


# ---------------------------------------------------------------------------
# Start-up release
# ---------------------------------------------------------------------------

def test_release_fraction_against_the_start_up(start_up):
    # Release is where K falls to the threshold of the switch, the sense device
    # then drawing what the pull-up chain gives at that voltage. The figure rests
    # on the table threshold against some 2.7 V across the chain and on the
    # calibrated rhigh segment, so 10 % holds it.
    sizing, values = start_up
    corner = sizing["corners"][TYPICAL]
    simulated = values["release_current_a"] / corner["ctat_current_a"]

    assert within(corner["release_fraction"], simulated, RELEASE_TOLERANCE), simulated


# ---------------------------------------------------------------------------
# Unity-gain frequency
# ---------------------------------------------------------------------------

def test_unity_gain_frequency_against_the_loop(emitted_loop):
    # The prediction leaves out the gate capacitance of the seven PMOS devices
    # on GATE, about 1.3 pF beside the 5 pF of CC, and so reads about a fifth high.
    sizing, values = emitted_loop

    assert within(sizing["predicted"]["loop_unity_hz"], values["unity_hz"], UNITY_TOLERANCE), values


# ---------------------------------------------------------------------------
# Limits and inputs of the comparisons
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, holds", [(100.0, 97.0, True), (97.0, 100.0, True),
                                                         (100.0, 96.99, False), (96.99, 100.0, False)])
def test_gain_tolerance(predicted, simulated, holds):
    assert gain_holds(predicted, simulated) is holds


@pytest.mark.parametrize("phase, holds", [(math.pi, True), (-math.pi, True), (math.pi - 0.0999, True),
                                           (-math.pi + 0.0999, True), (math.pi - 0.1001, False),
                                           (-math.pi + 0.1001, False), (0.12, False), (0.0, False)])
def test_phase_tolerance(phase, holds):
    assert inverts(phase) is holds


@pytest.mark.parametrize("predicted, holds", [(1.2999, True), (0.7001, True), (1.3001, False), (0.6999, False)])
def test_unity_tolerance(predicted, holds):
    assert within(predicted, 1.0, UNITY_TOLERANCE) is holds


@pytest.mark.parametrize("predicted, holds", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_release_tolerance(predicted, holds):
    assert within(predicted, 1.0, RELEASE_TOLERANCE) is holds


BODY = ["XMP1 D1 GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMP2 D2 GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMP3 D3 GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMPT_1 DT GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMPT_2 DT GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMPB1 VBN GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMPB2 DB2 GATE VDD VDD sg13_hv_pmos w=16u l=4u ng=2",
        "XMI1 F1 VA TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2",
        "XMI2 F2 VB TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2",
        "XCC_1 GATE VDD cap_cmim w=33u l=33u"]


def test_sizing_holds_every_locked_corner(block):
    sizing, _ = block

    assert set(sizing["corners"]) == set(LOCKED)


def test_corner_missing_from_the_sizing_fails():
    sizing = {"corners": {"tt": {"gain_db": 96.0}}}

    with pytest.raises(CheckError, match="corners.ff_hot is missing"):
        corner_of(sizing, "ff_hot")


def test_corners_carry_the_sections_of_their_locked_rows(block):
    sizing, _ = block

    for name, locked in LOCKED.items():
        assert corner_libraries(corner_of(sizing, name)) == [f".lib cornerMOShv.lib mos_{locked.process}",
                                                             f".lib cornerRES.lib res_{locked.res}",
                                                             f".lib cornerCAP.lib cap_{locked.cap}"]


def test_corner_without_its_capacitor_section_is_refused():
    with pytest.raises(CheckError, match="no cap section"):
        corner_libraries({"process": "ss", "res": "bcs"})


def test_break_moves_only_the_pair_gates():
    lines = rewired(BODY)

    assert lines[7].split()[2] == "IA" and lines[8].split()[2] == "IB"
    assert [line.split()[2] for line in lines[:7]] == ["GATE"] * 7


def test_held_bias_moves_the_bias_gates():
    lines = rewired(BODY, BIAS_ON_GATE)

    assert [line.split()[2] for line in lines[:7]] == ["GATE"] * 3 + ["GHELD"] * 4


@pytest.mark.parametrize("name", ["XMI1", "XMI2"])
def test_break_without_a_pair_device_fails(name):
    body = [line for line in BODY if not line.startswith(name)]

    with pytest.raises(CheckError, match=f"no {name} to break the loop at"):
        rewired(body)


def test_break_on_a_garbled_pair_gate_fails():
    body = [line.replace("XMI2 F2 VB", "XMI2 F2 VX") for line in BODY]

    with pytest.raises(CheckError, match="XMI2 has no gate on VB"):
        rewired(body)


def test_held_bias_with_another_device_on_gate_fails():
    body = [*BODY, "XMEXTRA DX GATE VDD VDD sg13_hv_pmos w=1u l=4u ng=1"]

    with pytest.raises(CheckError, match="GATE drives XMEXTRA XMP1 XMP2 XMP3 beside the held devices"):
        rewired(body, BIAS_ON_GATE)


def test_start_up_without_its_sense_device_fails():
    body = ["XM3_1 NCTAT NCTAT VSS VSS sg13_hv_nmos w=130u l=2u ng=13",
            "XRSU_1 VDD K VSS rhigh w=0.5u l=50u b=0",
            "XMSU GATE K VSS VSS sg13_hv_nmos w=1u l=8u ng=1"]

    with pytest.raises(CheckError, match="no XMSD for the start-up"):
        release_deck(body, {"process": "tt", "res": "typ", "temperature_c": 27.0, "vdd_v": 3.3,
                            "gate_v": 2.5, "ctat_current_a": 9e-7})


# ---------------------------------------------------------------------------
# Bulk current of the output cascodes
# ---------------------------------------------------------------------------

CORNER   = Condition("ff_hot", "ff", 120.0, 3.6, "bcs", "bcs")
SINK     = {"model": NMOS, "w": 1.75e-6, "l": 4e-6, "fingers": 1}
MIRROR   = {"model": PMOS, "w": 16.35e-6, "l": 4e-6, "fingers": 2}
CASCODES = {"MNC1": (NMOS, SINK, {"vgs": 0.95, "vds": 2.27, "vsb": 0.68}),
            "MPC1": (PMOS, MIRROR, {"vgs": 0.82, "vds": 0.30, "vsb": 0.35})}


def test_bulk_deck_sets_each_cascode_at_its_bias():
    lines = bulk_deck(CORNER, CASCODES).splitlines()

    assert ".lib cornerMOShv.lib mos_ff" in lines and ".temp 120" in lines
    assert "VD_mnc1 D_mnc1 0 dc 2.950000 ac 1" in lines
    assert "VG_mnc1 G_mnc1 0 1.630000" in lines
    assert "VS_mnc1 S_mnc1 0 0.680000" in lines
    assert "XMNC1 D_mnc1 G_mnc1 S_mnc1 B_mnc1 sg13_hv_nmos w=1.7500u l=4.0000u ng=1" in lines


def test_bulk_deck_negates_the_pmos():
    lines = bulk_deck(CORNER, CASCODES).splitlines()

    assert "VD_mpc1 D_mpc1 0 dc -0.650000 ac 1" in lines
    assert "VG_mpc1 G_mpc1 0 -1.170000" in lines
    assert "VS_mpc1 S_mpc1 0 -0.350000" in lines


def test_bulk_conductance_of_the_cascodes_at_ff_hot(tmp_path):
    # MNC1 with 2.27 V across it carries some 0.2 nA of impact ionisation
    # current into the substrate, whose slope is about 1.1 nS. MPC1 with
    # 0.3 V across it carries almost none.
    values = bulk_conductances(CORNER, CASCODES, tmp_path)

    assert 0.5e-9 < values["MNC1"] < 2e-9
    assert 0 <= values["MPC1"] < 0.1 * values["MNC1"]


@pytest.mark.parametrize("value, refused", [(-1e-18, True), (0.0, False), (1e-18, False)])
def test_bulk_conductance_below_zero_is_refused(monkeypatch, tmp_path, value, refused):
    figures = {"mnc1_bulk_s": 1e-9, "mpc1_bulk_s": value}
    monkeypatch.setattr(sizing_module, "run_ngspice", lambda deck, run_dir, names: figures)

    if refused:
        with pytest.raises(SizingError, match="MPC1: drain-to-bulk conductance of -1e-18 S at ff_hot is below zero"):
            bulk_conductances(CORNER, CASCODES, tmp_path)
    else:
        assert bulk_conductances(CORNER, CASCODES, tmp_path) == {"MNC1": 1e-9, "MPC1": value}


def test_bulk_run_that_prints_no_value_fails(monkeypatch, tmp_path):
    def printed_nothing(deck, run_dir, names):
        raise KitError(f"{run_dir}: ngspice printed no value for {', '.join(names)}")
    monkeypatch.setattr(sizing_module, "run_ngspice", printed_nothing)

    with pytest.raises(SizingError, match="printed no value for mnc1_bulk_s, mpc1_bulk_s"):
        bulk_conductances(CORNER, CASCODES, tmp_path)


def test_bulk_conductance_of_an_unknown_model_fails(tmp_path):
    cascodes = {"MNC1": ("sg13_hv_xmos", SINK, CASCODES["MNC1"][2])}

    with pytest.raises(SizingError, match="bulk_ff_hot: ngspice exited with 1"):
        bulk_conductances(CORNER, cascodes, tmp_path)
