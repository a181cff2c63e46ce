# ---------------------------------------------------------------------------
# test_sizing.py   bandgap sizing against hand figures and ngspice
# ---------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass, replace
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import REPOSITORY, seawall
from seawall.kit import KitError, run_ngspice, spiceinit
from seawall.sizing import LookupFailure, SizingError, write_sizing
from seawall.sizing.bandgap import (
    GM_ID_LEAST,
    CoreSizing,
    calibrate_sheets,
    check_release,
    check_weak_inversion,
    size_block,
)
from seawall.sizing.common import (
    NMOS,
    SATURATION_SPARE,
    check_gain,
    check_output_range,
    check_saturation,
    middle_of,
    nearest_odd,
)
from seawall.spec import Quantity, load_corners, load_limits, load_spec
from seawall.tables import GridError, TableError, load_tables

BOLTZMANN_OVER_Q = 8.617333e-5
LIMITS           = REPOSITORY / "signoff" / "bandgap.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return load_spec(REPOSITORY / "specs" / "bandgap.py", limits=LIMITS)


@pytest.fixture(scope="module")
def corners():
    return load_corners(load_limits(LIMITS))


@pytest.fixture(scope="module")
def sheets(spec, tmp_path_factory):
    return calibrate_sheets(spec, tmp_path_factory.mktemp("calibration"))


@pytest.fixture(scope="module")
def sized(tmp_path_factory, tables_dir):
    build = tmp_path_factory.mktemp("sizing") / "build"
    result = seawall("build", REPOSITORY / "specs" / "bandgap.py", "--build", build, "--tables", tables_dir)
    assert result.returncode == 0, result.stderr
    block = build / "bandgap"
    return block, json.loads((block / "sizing.json").read_text())


# ---------------------------------------------------------------------------
# Figures against hand calculation
# ---------------------------------------------------------------------------

def test_r1_against_hand_calculation(sized, tables_dir):
    _, sizing = sized
    devices = sizing["devices"]
    small_length, large_length = devices["diode_unit"]["l"], devices["large_unit"]["l"]
    width_um = devices["diode_unit"]["w"] * 1e6

    # The units of M2 are shorter than M1, so the pair difference holds their
    # threshold difference and the ratio of their W/L as well as ln 8.
    table = load_tables(tables_dir)[NMOS]
    small = table.diode("mos_tt", 27.0, small_length, 1e-6 / width_um)["vth"]
    large = table.diode("mos_tt", 27.0, large_length, 1e-6 / (8 * width_um))["vth"]
    assert large - small == pytest.approx(0.0226, abs=0.002)

    # slope factor 1.35 of a thick-oxide diode in weak inversion, kT/q at 27 C, 1 uA
    weak = 1.35 * BOLTZMANN_OVER_Q * 300.15 * math.log(8 * small_length / large_length)
    hand = (small - large + weak) / 1e-6

    assert hand == pytest.approx(67.9e3, rel=0.005)
    assert sizing["resistors"]["R1"]["ohms"] == pytest.approx(hand, rel=0.05)
    assert sizing["resistors"]["R1"]["ohms"] == pytest.approx(sizing["resistors"]["R1"]["ohms_equation"], rel=0.005)


def test_divider_load_in_node_equation(sized):
    _, sizing = sized
    predicted = sizing["predicted"]
    resistors = sizing["resistors"]
    divider = resistors["R3"]["ohms"] + resistors["R4"]["ohms"]

    assert predicted["branch_current_a"] == pytest.approx(
        predicted["ctat_current_a"] + predicted["vbg_v"] / divider, rel=1e-6)
    assert predicted["vbg_v"] == pytest.approx(
        sizing["core"]["vctat_v"] + resistors["R2"]["ohms"] * predicted["ctat_current_a"], rel=1e-6)
    assert predicted["divider_current_a"] / predicted["branch_current_a"] == pytest.approx(0.1, rel=0.05)
    assert 7e6 < divider < 9e6
    assert predicted["vref_v"] == pytest.approx(predicted["divider_ratio"] * predicted["vbg_v"], rel=1e-6)


def test_gm_of_m1_by_hand_from_its_table_rows(sized, tables_dir):
    _, sizing = sized
    m1 = sizing["operating_point"]["devices"]["M1"]
    unit = sizing["devices"]["diode_unit"]
    stored = np.load(tables_dir / "sg13_hv_nmos.npz")

    # mos_tt, 27 C, L = 1 um and VSB = 0 are grid rows; VDS = VGS lies between the 0.4 V and 0.8 V rows
    vgs = m1["vgs_v"]
    grid_vgs = np.arange(133) * 0.025
    below = int(vgs // 0.025)
    fraction = (vgs - grid_vgs[below]) / 0.025
    rows = {}
    for vds_index, vds in ((2, 0.4), (3, 0.8)):
        gm = stored["gm"][0, 1, 2, 0, vds_index]
        current = stored["id"][0, 1, 2, 0, vds_index]
        ratio = gm / current
        rows[vds] = ratio[below] + fraction * (ratio[below + 1] - ratio[below])
    gm_id = rows[0.4] + (vgs - 0.4) / 0.4 * (rows[0.8] - rows[0.4])
    hand = gm_id * m1["id_a"]

    assert unit["l"] == pytest.approx(1e-6)
    assert m1["gm_s"] == pytest.approx(hand, rel=0.02)


# ---------------------------------------------------------------------------
# Figures against ngspice
# ---------------------------------------------------------------------------

def test_vbg_against_core_simulation(sized, tmp_path):
    block, sizing = sized

    # ideal mirrors and amplifier around the emitted core and a drawn divider, bench elements only
    deck = "\n".join([
        "* core with ideal mirrors",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        f".include {block / 'bandgap_core.spice'}",
        "XCORE VA VB VBG 0 bandgap_core",
        "EAMP gate 0 VA VB 1e4",
        "B1 0 VA I = 1e-6*(1 + v(gate))",
        "B2 0 VB I = 1e-6*(1 + v(gate))",
        "B3 0 VBG I = 1e-6*(1 + v(gate))",
        *divider_chain(sizing),
        ".nodeset v(VA)=0.55 v(VB)=0.55 v(VBG)=0.8 v(gate)=0",
        ".control",
        "set num_threads=1",
        "* sweeps out from 27 C, so that each point starts from the working one before it",
        "dc temp 27 -40 -1",
        "let vbg_room = v(VBG)[0]",
        "let vbg_cold = v(VBG)[67]",
        "print vbg_room vbg_cold",
        "dc temp 27 120 1",
        "let vbg_hot = v(VBG)[93]",
        "print vbg_hot",
        ".endc",
        ".end",
        "",
    ])
    values = run_ngspice(deck, tmp_path / "core", ("vbg_room", "vbg_cold", "vbg_hot"))
    over = sizing["core"]["vbg_over_temperature_v"]

    assert values["vbg_room"] == pytest.approx(sizing["predicted"]["vbg_v"], abs=2e-3)
    assert values["vbg_cold"] == pytest.approx(over["-40"], abs=2e-3)
    assert values["vbg_hot"] == pytest.approx(over["120"], abs=2e-3)


def divider_chain(sizing):
    unit = sizing["resistors"]["divider_unit"]
    segments = sizing["resistors"]["R3"]["segments"] + sizing["resistors"]["R4"]["segments"]
    nodes = ["VBG", *[f"d{index}" for index in range(1, segments)], "0"]
    return [f"XRD{index} {nodes[index]} {nodes[index + 1]} 0 {unit['model']} w={unit['w'] * 1e6:g}u "
            f"l={unit['l'] * 1e6:.4f}u b=0" for index in range(segments)]


def test_diode_vgs_and_slope_against_operating_points(sized, tables, tmp_path):
    _, sizing = sized
    unit, ctat = sizing["devices"]["diode_unit"], sizing["devices"]["ctat_unit"]
    predicted = sizing["predicted"]
    currents = {"m1": predicted["branch_current_a"], "m3": predicted["ctat_current_a"]}
    sizes = {"m1": unit, "m3": ctat}

    # the drawn diodes at their currents, held fixed over 17 C to 37 C
    circuit = []
    for name in ("m1", "m3"):
        size = sizes[name]
        circuit += [f"I{name} 0 {name} {currents[name]:.6e}",
                    f"X{name} {name} {name} 0 0 sg13_hv_nmos w={size['w'] * 1e6:g}u l={size['l'] * 1e6:g}u "
                    f"ng={size['fingers']}"]
    control = ["set num_threads=1"]
    for temperature in (17, 27, 37):
        control += [f"option temp={temperature}", "op", f"let vgs1_{temperature} = v(m1)",
                    f"let vgs3_{temperature} = v(m3)", f"print vgs1_{temperature} vgs3_{temperature}"]
    deck = "\n".join(["* core diodes at their drawn size", ".lib cornerMOShv.lib mos_tt", *circuit,
                      ".control", *control, ".endc", ".end", ""])
    names = [f"vgs{index}_{temperature}" for index in (1, 3) for temperature in (17, 27, 37)]
    values = run_ngspice(deck, tmp_path / "diodes", names)

    table = tables["sg13_hv_nmos"]
    assert sizing["core"]["va_v"] == pytest.approx(values["vgs1_27"], abs=1e-3)
    assert sizing["core"]["vctat_v"] == pytest.approx(values["vgs3_27"], abs=1e-3)
    for index, size in ((1, unit), (3, ctat)):
        current = currents["m1" if index == 1 else "m3"]
        density = current / (size["w"] * 1e6)
        vgs = [table.diode("mos_tt", temperature, size["l"], density)["vgs"] for temperature in (-40, 27, 120)]
        slope = np.polyval(np.polyder(np.polyfit([-40, 27, 120], vgs, 2)), 27)
        simulated = (values[f"vgs{index}_37"] - values[f"vgs{index}_17"]) / 20
        assert slope == pytest.approx(simulated, rel=0.03)


# ---------------------------------------------------------------------------
# Choices of the sizing
# ---------------------------------------------------------------------------

def test_m3_takes_the_length_of_least_spread(sized):
    _, sizing = sized
    candidates = sizing["core"]["ctat_candidates"]
    chosen = min(candidates, key=lambda candidate: candidate["spread_v"])

    assert sizing["devices"]["ctat_unit"]["l"] == pytest.approx(chosen["l"])
    assert sizing["devices"]["ctat_unit"]["fingers"] == chosen["fingers"]
    assert all(candidate["least_gm_id_per_v"] > GM_ID_LEAST for candidate in candidates)


def test_vref_is_centred_on_the_locked_corners(sized):
    _, sizing = sized
    corners = sizing["corners"]
    values = [corner["vref_27c_v"] for corner in corners.values()]
    step = sizing["predicted"]["vbg_v"] / (sizing["resistors"]["R3"]["segments"]
                                           + sizing["resistors"]["R4"]["segments"])

    assert sorted(corners) == ["ff_hot", "ff_hot_reswcs", "fs", "sf", "ss_cold", "ss_cold_resbcs", "tt"]
    assert (max(values) + min(values)) / 2 == pytest.approx(0.350, abs=step / 2)
    assert sorted(sizing["crossings"]) == ["ff_res_wcs", "ss_res_bcs"]


@pytest.mark.parametrize("values", [[0.33, 0.37, 0.35], [0.37, 0.35, 0.33], [0.35, 0.33, 0.37]])
def test_middle_takes_both_extremes_in_any_order(values):
    assert middle_of(dict(zip("abc", values))) == pytest.approx(0.35)


def test_every_corner_holds_its_bounds(sized, spec):
    _, sizing = sized
    for name, corner in sizing["corners"].items():
        low, high = corner["output_range_v"]
        assert low <= corner["gate_v"] <= high, name
        assert min(corner["gm_id_per_v"].values()) > GM_ID_LEAST, name
        assert corner["release_fraction"] < 0.8, name


# ---------------------------------------------------------------------------
# Bounds, each just past its limit
# ---------------------------------------------------------------------------

# three corners, so that the first, the middle and the last entry differ
CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass(frozen=True)
class Bound:
    check:  object
    entry:  object
    inside: float
    past:   float
    owner:  str
    figure: str
    device: str
    value:  str


# each bound with the mapping entry built around one figure of its device
BOUNDS = {
    "weak_inversion": Bound(check_weak_inversion, lambda value: {"M1": 25.0, "M3": value},
                            GM_ID_LEAST + 0.001, GM_ID_LEAST, "diodes", "gm/ID", "M3", "gm/ID"),
    "gain":           Bound(lambda values, corners: check_gain(values, 56, corners), lambda value: value,
                            56.0, 55.99, "amplifier", "DC gain", "amplifier", "DC gain"),
    "output_range":   Bound(check_output_range, lambda value: (0.9, value, 3.03),
                            0.9, 0.8999, "amplifier", "output range", "amplifier", "gate line"),
    "saturation":     Bound(check_saturation, lambda value: {"MP": (value, 0.25), "MN": (0.6, 0.25)},
                            0.25 + SATURATION_SPARE + 1e-6, 0.25 + SATURATION_SPARE - 1e-6,
                            "saturated devices", "VDS", "MP", "VDS"),
    "release":        Bound(check_release, lambda value: value,
                            0.7999, 0.8, "start-up", "release fraction", "start-up", "release fraction"),
}


def figures_at(bound, values, order=CORNERS):
    """Mapping of a bound with one figure a corner, built in the given corner order."""
    return {corner: bound.entry(values[CORNERS.index(corner)]) for corner in order}


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]], ids=["listed", "reversed"])
@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
@pytest.mark.parametrize("name", BOUNDS)
def test_bound_at_each_corner(name, position, order):
    bound = BOUNDS[name]
    values = [bound.inside] * 3
    bound.check(figures_at(bound, values, order), CORNERS)

    values[position] = bound.past
    with pytest.raises(SizingError, match=rf"^{re.escape(bound.device)}: .* at {CORNERS[position]}\b"):
        bound.check(figures_at(bound, values, order), CORNERS)


@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
@pytest.mark.parametrize("name", BOUNDS)
def test_bound_refuses_nan(name, position):
    bound = BOUNDS[name]
    values = [bound.inside] * 3
    values[position] = math.nan

    with pytest.raises(SizingError, match=rf"^{re.escape(bound.device)}: {re.escape(bound.value)} "
                                          rf"at {CORNERS[position]} is nan, not a finite number"):
        bound.check(figures_at(bound, values), CORNERS)


@pytest.mark.parametrize("name", BOUNDS)
def test_bound_refuses_an_empty_mapping(name):
    bound = BOUNDS[name]
    with pytest.raises(SizingError, match=rf"^{re.escape(bound.owner)}: no {re.escape(bound.figure)} "
                                          rf"at any corner, where tt ss_cold ff_hot are expected"):
        bound.check({}, CORNERS)


@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
@pytest.mark.parametrize("name", BOUNDS)
def test_bound_refuses_a_missing_corner(name, position):
    bound = BOUNDS[name]
    figures = figures_at(bound, [bound.inside] * 3)
    del figures[CORNERS[position]]

    with pytest.raises(SizingError, match=rf"^{re.escape(bound.owner)}: no {re.escape(bound.figure)} "
                                          rf"at {CORNERS[position]}$"):
        bound.check(figures, CORNERS)


@pytest.mark.parametrize("name", BOUNDS)
def test_bound_refuses_a_corner_it_does_not_expect(name):
    bound = BOUNDS[name]
    figures = {**figures_at(bound, [bound.inside] * 3), "sf": bound.entry(bound.inside)}

    with pytest.raises(SizingError, match=rf"^{re.escape(bound.owner)}: .* at sf, which is not one of"):
        bound.check(figures, CORNERS)


@pytest.mark.parametrize("low, high", [("M1", "M3"), ("M3", "M1")])
def test_weak_inversion_bound(low, high):
    check_weak_inversion({"ff_hot": {low: GM_ID_LEAST + 0.001, high: 21.0}}, ("ff_hot",))

    with pytest.raises(SizingError, match=f"^{low}: gm/ID is 20.00 per volt at ff_hot, not above"):
        check_weak_inversion({"tt": {"M1": 25.0, "M3": 25.0}, "ff_hot": {low: GM_ID_LEAST, high: 21.0}},
                             ("tt", "ff_hot"))


@pytest.mark.parametrize("devices", [("M1", "M2", "M3"), ("M3", "M2", "M1")], ids=["first", "last"])
@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
def test_weak_inversion_takes_the_least_device_at_each_corner(position, devices):
    # the device at fault first or last within its corner, beside a lesser miss
    figures = {corner: {"M1": 25.0, "M2": 25.0, "M3": 25.0} for corner in CORNERS}
    figures[CORNERS[position]] = {devices[0]: 19.5, devices[1]: 24.0, devices[2]: 20.0}

    with pytest.raises(SizingError, match=f"^{devices[0]}: gm/ID is 19.50 per volt at {CORNERS[position]}"):
        check_weak_inversion(figures, CORNERS)


@pytest.mark.parametrize("devices", [("M1", "M2", "M3"), ("M3", "M2", "M1")], ids=["first", "last"])
@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
def test_weak_inversion_refuses_nan_of_any_device(position, devices):
    figures = {corner: {"M1": 25.0, "M2": 25.0, "M3": 25.0} for corner in CORNERS}
    figures[CORNERS[position]] = {devices[0]: math.nan, devices[1]: 24.0, devices[2]: 21.0}

    with pytest.raises(SizingError, match=f"^{devices[0]}: gm/ID at {CORNERS[position]} is nan"):
        check_weak_inversion(figures, CORNERS)


def test_weak_inversion_refuses_a_corner_without_devices():
    figures = {"tt": {"M1": 25.0}, "ss_cold": {}, "ff_hot": {"M1": 25.0}}
    with pytest.raises(SizingError, match="^diodes: no gm/ID at ss_cold$"):
        check_weak_inversion(figures, CORNERS)


@pytest.mark.parametrize("gains, corner", [({"tt": 56.0, "ff_hot": 55.99}, "ff_hot"),
                                           ({"tt": 55.99, "ff_hot": 56.0}, "tt")])
def test_gain_bound(gains, corner):
    check_gain({name: 56.0 for name in gains}, 56, ("tt", "ff_hot"))

    with pytest.raises(SizingError, match=f"DC gain is 55.99 dB at {corner}, below the bound of 56 dB"):
        check_gain(gains, 56, ("tt", "ff_hot"))


@pytest.mark.parametrize("values, corner", [((55.5, 60.0, 55.99), "tt"), ((55.99, 60.0, 55.5), "ff_hot")])
def test_gain_names_the_least_of_two_misses(values, corner):
    with pytest.raises(SizingError, match=f"DC gain is 55.50 dB at {corner}"):
        check_gain(dict(zip(CORNERS, values)), 56, CORNERS)


def test_gain_refuses_a_bound_that_is_not_a_number():
    with pytest.raises(SizingError, match="^amplifier: DC gain bound of nan dB is not a finite number"):
        check_gain(dict.fromkeys(CORNERS, 60.0), math.nan, CORNERS)


@pytest.mark.parametrize("gate", [0.8999, 3.0301])
def test_output_range_bound(gate):
    check_output_range({"ss_cold": (0.9, 1.85, 3.03), "ff_hot": (0.9, 2.96, 3.03)}, ("ss_cold", "ff_hot"))

    with pytest.raises(SizingError, match="misses the gate line .* at ff_hot"):
        check_output_range({"ss_cold": (0.9, 1.85, 3.03), "ff_hot": (0.9, gate, 3.03)}, ("ss_cold", "ff_hot"))


@pytest.mark.parametrize("gate", [0.8999, 3.0301], ids=["below", "above"])
@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
def test_output_range_bound_on_both_sides(position, gate):
    check_output_range({corner: (0.9, edge, 3.03) for corner, edge in zip(CORNERS, (0.9, 3.03, 0.9))}, CORNERS)

    ranges = dict.fromkeys(CORNERS, (0.9, 1.85, 3.03))
    ranges[CORNERS[position]] = (0.9, gate, 3.03)
    with pytest.raises(SizingError, match=f"misses the gate line at {gate:.3f} V at {CORNERS[position]}$"):
        check_output_range(ranges, CORNERS)


@pytest.mark.parametrize("member, figure", [(0, "least output"), (1, "gate line"), (2, "greatest output")])
def test_output_range_refuses_nan_in_any_member(member, figure):
    ranges = dict.fromkeys(CORNERS, (0.9, 1.85, 3.03))
    entry = [0.9, 1.85, 3.03]
    entry[member] = math.nan
    ranges["ss_cold"] = tuple(entry)

    with pytest.raises(SizingError, match=f"^amplifier: {figure} at ss_cold is nan"):
        check_output_range(ranges, CORNERS)


def test_output_range_refuses_a_garbled_entry():
    ranges = {**dict.fromkeys(CORNERS, (0.9, 1.85, 3.03)), "ff_hot": (0.9, 1.85)}
    with pytest.raises(SizingError, match="^amplifier: output range at ff_hot is .*, not a least output"):
        check_output_range(ranges, CORNERS)


def test_saturation_bound():
    check_saturation({"tt": {"MP1": (0.25 + SATURATION_SPARE + 1e-6, 0.25)}}, ("tt",))

    with pytest.raises(SizingError, match="^MP1: VDS of .* at tt is below its saturation voltage"):
        check_saturation({"tt": {"MP1": (0.25 + SATURATION_SPARE - 1e-6, 0.25)}}, ("tt",))


@pytest.mark.parametrize("devices", [("MP", "MI", "MN"), ("MN", "MI", "MP")], ids=["first", "last"])
@pytest.mark.parametrize("position", [0, 1, 2], ids=CORNERS)
def test_saturation_holds_every_device_at_every_corner(position, devices):
    figures = {corner: {name: (0.6, 0.25) for name in devices} for corner in CORNERS}
    figures[CORNERS[position]][devices[0]] = (0.25 + SATURATION_SPARE - 1e-6, 0.25)

    with pytest.raises(SizingError, match=f"^{devices[0]}: VDS of 0.300 V at {CORNERS[position]} is below"):
        check_saturation(figures, CORNERS)


@pytest.mark.parametrize("pair, figure", [((math.nan, 0.25), "VDS"), ((0.6, math.nan), "saturation voltage")])
def test_saturation_refuses_nan(pair, figure):
    figures = {corner: {"MP": (0.6, 0.25), "MN": (0.6, 0.25)} for corner in CORNERS}
    figures["ff_hot"]["MN"] = pair

    with pytest.raises(SizingError, match=f"^MN: {figure} at ff_hot is nan"):
        check_saturation(figures, CORNERS)


def test_saturation_refuses_a_corner_without_devices():
    with pytest.raises(SizingError, match="^saturated devices: no VDS at tt$"):
        check_saturation({"tt": {}}, ("tt",))


@pytest.mark.parametrize("fractions, corner", [({"tt": 0.5, "ff_hot": 0.8}, "ff_hot"),
                                               ({"tt": 0.8, "ff_hot": 0.5}, "tt")])
def test_release_bound(fractions, corner):
    check_release({name: 0.7999 for name in fractions}, ("tt", "ff_hot"))

    with pytest.raises(SizingError, match=f"releases at 0.80 of the core current at {corner}"):
        check_release(fractions, ("tt", "ff_hot"))


@pytest.mark.parametrize("values, corner", [((0.95, 0.5, 0.8), "tt"), ((0.8, 0.5, 0.95), "ff_hot")])
def test_release_names_the_greatest_of_two_misses(values, corner):
    with pytest.raises(SizingError, match=f"releases at 0.95 of the core current at {corner}"):
        check_release(dict(zip(CORNERS, values)), CORNERS)


def test_sizing_refuses_a_gain_bound_just_past_its_least_corner(spec, tables, corners, sheets, sized):
    _, sizing = sized
    gains = {name: corner["gain_db"] for name, corner in sizing["corners"].items()}
    corner, least = min(gains.items(), key=lambda item: item[1])

    size_block(replace(spec, amplifier_gain=Quantity(least - 0.01, "dB")), tables, corners, sheets)
    with pytest.raises(SizingError, match=f"DC gain is .* dB at {corner}, below the bound"):
        size_block(replace(spec, amplifier_gain=Quantity(least + 0.01, "dB")), tables, corners, sheets)


def test_sizing_refuses_a_mirror_that_cannot_stay_saturated(spec, tables, corners, sheets):
    # at gm/ID 8 the mirror needs more drop than the load cascode leaves at ff_hot
    with pytest.raises(SizingError, match="no cascode bias keeps the cascoded devices saturated"):
        size_block(replace(spec, mirror_gm_id=Quantity(8, "1/V")), tables, corners, sheets)


@pytest.mark.parametrize("value, odd", [(25.4, 25), (26.1, 27), (47.2, 47), (46.0, 45), (1.2, 1)])
def test_nearest_odd(value, odd):
    assert nearest_odd(value) == odd


def test_sizing_refuses_a_topology_it_does_not_know(corners, tmp_path):
    with pytest.raises(SizingError, match="^no sizing is known for the topology 'integrator_ota', "
                                          "only for all_mos_bandgap, shunt_regulator$"):
        write_sizing(SimpleNamespace(topology="integrator_ota"), corners, tmp_path, {})
    assert not list(tmp_path.iterdir())


# ---------------------------------------------------------------------------
# Lookups that fail
# ---------------------------------------------------------------------------

class StubGrid:
    corners = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
    lengths = {"sg13_hv_nmos": (0.45e-6, 2e-6, 8e-6)}


class StubTable:
    """Diode lookups that fail where told and miss the gm/ID bound at one length."""

    grid = StubGrid()

    def __init__(self, fails=lambda section, temperature, length: False, error=None, missing=None):
        self.fails   = fails
        self.error   = error
        self.missing = missing

    def diode(self, corner, temperature, length, density, vsb=0.0):
        if self.fails(corner, temperature, length):
            raise self.error
        below = self.missing is not None and math.isclose(length, self.missing)
        return {"gm_id": GM_ID_LEAST - 5 if below else GM_ID_LEAST + 5,
                "vgs": 0.5 + 1e4 * length * StubGrid.corners.index(corner)}


DENSITY_MISS = GridError(NMOS, "density", 3e-13, 1e-12, 1e-4, "A/um")
CORNER_MISS  = TableError(f"{NMOS}: corner 'mos_ss' is not one of mos_tt mos_ff")


def at_length(length):
    return lambda section, temperature, table_length: math.isclose(table_length, length)


@pytest.mark.parametrize("error, axis", [(DENSITY_MISS, r" on its density axis \(sg13_hv_nmos: density = 3e-13"),
                                         (CORNER_MISS, r" \(sg13_hv_nmos: corner 'mos_ss' is not one of")],
                         ids=["grid", "corner"])
def test_least_fingers_refuses_a_length_whose_lookup_fails(spec, corners, error, axis):
    core = CoreSizing(spec, StubTable(at_length(2e-6), error), corners, None, None)

    with pytest.raises(SizingError, match=rf"^M1: the table lookup at L = 2 um fails{axis}"):
        core.least_fingers("M1", 2e-6, lambda corner: 1e-6, 1, 1)


@pytest.mark.parametrize("length", StubGrid.lengths[NMOS])
def test_m3_refuses_a_length_whose_lookup_fails(spec, corners, length):
    core = CoreSizing(spec, StubTable(at_length(length), DENSITY_MISS), corners, None, None)

    with pytest.raises(SizingError, match=rf"^M3: the table lookup at L = {length * 1e6:g} um fails "
                                          rf"on its density axis"):
        core.size_diodes()


def test_m3_refuses_a_length_whose_spread_lookup_fails(spec, corners):
    # the locked corners hold mos_ff only at 120 C, so only the spread at 27 C reads it
    fails = lambda section, temperature, length: section == "mos_ff" and temperature == 27.0 and length == 8e-6
    core = CoreSizing(spec, StubTable(fails, DENSITY_MISS), corners, None, None)

    with pytest.raises(SizingError, match=r"^M3: the table lookup at L = 8 um fails on its density axis"):
        core.size_diodes()


def test_m3_passes_over_a_length_that_misses_the_bound(spec, corners):
    core = CoreSizing(spec, StubTable(missing=2e-6), corners, None, None)
    core.size_diodes()

    assert [candidate["l"] for candidate in core.ctat_candidates] == [0.45e-6, 8e-6]
    assert core.diodes.ctat_length == 0.45e-6


class FailingGates:
    """A table whose gate lookups fail on their density axis, the rest as swept."""

    def __init__(self, table):
        self.table = table

    def __getattr__(self, name):
        return getattr(self.table, name)

    def vgs_at(self, *arguments):
        raise GridError("sg13_hv_pmos", "density", 9e-3, 1e-12, 1e-4, "A/um")


def test_cascode_search_stops_at_a_failed_lookup(spec, tables, corners, sheets):
    failing = dict(tables, sg13_hv_pmos=FailingGates(tables["sg13_hv_pmos"]))

    with pytest.raises(LookupFailure, match=r"^sg13_hv_pmos: density = 0.009"):
        size_block(spec, failing, corners, sheets)


# ---------------------------------------------------------------------------
# ngspice runs and the kit
# ---------------------------------------------------------------------------

PRINTING_DECK = """* printed values
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
echo "{line}"
.endc
.end
"""


def test_missing_value_fails(tmp_path):
    with pytest.raises(KitError, match="no value for vgs1"):
        run_ngspice(PRINTING_DECK.format(line="vgs2 = 0.5"), tmp_path, ("vgs1", "vgs2"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(KitError, match="no value for vgs1"):
        run_ngspice(PRINTING_DECK.format(line="vgs1 = 0.5.1"), tmp_path, ("vgs1",))


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nX1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(KitError):
        run_ngspice(deck, tmp_path, ("vgs1",))


def test_value_read(tmp_path):
    values = run_ngspice(PRINTING_DECK.format(line="vgs1 = 5.5e-01"), tmp_path, ("vgs1",))
    assert values["vgs1"] == 0.55
    assert (tmp_path / ".spiceinit").read_bytes() == spiceinit().read_bytes()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="process kit ihp-sg13g2 is missing"):
        spiceinit()


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="start-up file is missing"):
        spiceinit()


def test_sizing_without_kit_fails_and_writes_nothing(tmp_path):
    result = seawall("size", REPOSITORY / "specs" / "bandgap.py", "--build", tmp_path / "build",
                     PDK_ROOT=str(tmp_path / "nothing"))

    assert result.returncode != 0
    assert "process kit ihp-sg13g2 is missing" in result.stderr
    assert not (tmp_path / "build" / "bandgap" / "sizing.json").exists()
