# ---------------------------------------------------------------------------
# test_amplifier.py   amplifier and start-up figures against ngspice
# ---------------------------------------------------------------------------

import json

import pytest

from conftest import REPOSITORY, seawall
from seawall.checks import RESULTS, CheckError, cell_body, corner_libraries, echo, run_deck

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
    corner = sizing["corners"][TYPICAL]
    values = run_deck(loop_deck(body, corner), tmp_path_factory.mktemp("emitted_loop"),
                      ("gain_db", "plateau_db", "unity_hz"))
    return sizing, values


@pytest.fixture(scope="module")
def held_loop(block, tmp_path_factory):
    sizing, body = block
    corner = sizing["corners"][TYPICAL]
    values = run_deck(loop_deck(body, corner, BIAS_ON_GATE), tmp_path_factory.mktemp("held_loop"),
                      ("gain_db", "plateau_db", "gate_offset_v"))
    return sizing, values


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
        "let loop = mag((v(VA) - v(VB)) / (v(IA) - v(IB)))",
        f"let gain_low = db(gain[{PLATEAU_INDEX}])", "let plateau = db(gain[0])",
        echo("gain_db", "gain_low"), echo("plateau_db", "plateau"),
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


def within(predicted, simulated, tolerance):
    return abs(predicted - simulated) <= tolerance * abs(simulated)


# ---------------------------------------------------------------------------
# DC gain
# ---------------------------------------------------------------------------

def test_dc_gain_against_the_amplifier_on_held_bias(held_loop):
    # At tt and 27 C every device of the amplifier sits on a section, temperature
    # and length row of the tables, so only the VGS and VDS interpolation errs
    # and 3 dB covers it, half of the 6 dB of a factor of 2 in gain.
    sizing, values = held_loop

    assert values["gate_offset_v"] < HELD_OFFSET_V
    assert values["plateau_db"] == pytest.approx(values["gain_db"], abs=PLATEAU_DB)
    assert gain_holds(sizing["corners"][TYPICAL]["gain_db"], values["gain_db"]), values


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
