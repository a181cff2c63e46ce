# ---------------------------------------------------------------------------
# test_sizing.py   first-cut sizing against hand figures and ngspice
# ---------------------------------------------------------------------------

import json
import math

import pytest

from conftest import REPOSITORY, seawall
from seawall.kit import KitError, run_ngspice, spiceinit
from seawall.sizing import GM_ID_LEAST, SizingError, diode_figures, nearest_odd, size_core
from seawall.spec import load_spec

BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def spec():
    return load_spec(REPOSITORY / "specs" / "bandgap.py",
                     limits=REPOSITORY / "signoff" / "bandgap.limits.toml")


@pytest.fixture(scope="module")
def sized(tmp_path_factory, tables_dir):
    build = tmp_path_factory.mktemp("sizing") / "build"
    result = seawall("size", REPOSITORY / "specs" / "bandgap.py", "--build", build, "--tables", tables_dir)
    assert result.returncode == 0, result.stderr
    block = build / "bandgap"
    return block, json.loads((block / "sizing.json").read_text())


# ---------------------------------------------------------------------------
# Figures against hand calculation
# ---------------------------------------------------------------------------

def test_r1_against_hand_calculation(sized):
    _, sizing = sized
    # slope factor 1.45 of a long thick-oxide device in weak inversion,
    # kT/q at 27 C, ln 8 for the pair, 1 uA of branch current
    hand = 1.45 * BOLTZMANN_OVER_Q * 300.15 * math.log(8) / 1e-6

    assert hand == pytest.approx(78.1e3, rel=0.005)
    assert sizing["resistors"]["R1"]["ohms"] == pytest.approx(hand, rel=0.05)


def test_equation_matches_the_pair_difference(sized):
    _, sizing = sized
    point = sizing["tables"]
    current = sizing["predicted"]["branch_current_a"]

    assert point["delta_vgs_eq_v"] == pytest.approx(point["delta_vgs_table_v"], rel=0.01)
    assert sizing["resistors"]["R1"]["ohms_equation"] == pytest.approx(
        point["slope_factor"] * point["thermal_voltage_v"] * math.log(8) / 1e-6, rel=1e-9)
    assert current == pytest.approx(1e-6, rel=0.01)


def test_divider_load_in_node_equation(sized):
    _, sizing = sized
    predicted = sizing["predicted"]
    resistors = sizing["resistors"]
    point = sizing["tables"]
    divider = resistors["R3"]["ohms"] + resistors["R4"]["ohms"]

    assert predicted["branch_current_a"] == pytest.approx(
        predicted["ctat_current_a"] + predicted["vbg_v"] / divider, rel=1e-9)
    assert predicted["vbg_v"] == pytest.approx(
        point["vgs3_v"] + resistors["R2"]["ohms"] * predicted["ctat_current_a"], rel=1e-9)
    assert predicted["divider_current_a"] / predicted["branch_current_a"] == pytest.approx(0.1, rel=0.02)
    assert 7e6 < divider < 9e6
    assert predicted["divider_ratio"] * predicted["vbg_v"] == pytest.approx(0.350, abs=1e-9)


def test_vbg_against_core_simulation(sized, tmp_path):
    block, sizing = sized
    result = seawall("netlist", "bandgap", "--build", block.parent)
    assert result.returncode == 0, result.stderr
    divider = sizing["resistors"]["R3"]["ohms"] + sizing["resistors"]["R4"]["ohms"]

    # ideal mirrors and amplifier around the emitted core, a bench element only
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
        f"RDIV VBG 0 {divider:.6e}",
        ".nodeset v(VA)=0.55 v(VB)=0.55 v(VBG)=0.8 v(gate)=0",
        ".control",
        "foreach t 17 27 37",
        "  option temp=$t",
        "  op",
        "  let vbg_$t = v(VBG)",
        "  print vbg_$t",
        "end",
        ".endc",
        ".end",
        "",
    ])
    values = run_ngspice(deck, tmp_path / "core", ("vbg_17", "vbg_27", "vbg_37"))
    slope = (values["vbg_37"] - values["vbg_17"]) / 20

    assert values["vbg_27"] == pytest.approx(sizing["predicted"]["vbg_v"], abs=2e-3)
    assert abs(slope - sizing["predicted"]["vbg_slope_v_per_k"]) < 100e-6


def test_diode_figures_against_operating_points(spec, tables, tmp_path):
    figures = diode_figures(spec, tables["sg13_hv_nmos"])

    # the drawn diodes, 40 um in four fingers, at PTAT currents 10 K either side
    lines = ["* core diodes at their drawn size", ".lib cornerMOShv.lib mos_tt", ".control",
             "set num_threads=1"]
    circuit = []
    for name, units, current in (("m1", 1, 1e-6), ("m3", 1, 0.9e-6)):
        circuit += [f"I{name} 0 {name} {current:g}",
                    f"X{name} {name} {name} 0 0 sg13_hv_nmos w={40 * units}u l=2u ng={4 * units}"]
    for temperature in (17, 27, 37):
        scale = (temperature + 273.15) / 300.15
        lines += [f"option temp={temperature}",
                  f"alter im1 dc = {1e-6 * scale:.6e}",
                  f"alter im3 dc = {1e-6 * scale - 0.1e-6:.6e}",
                  "op",
                  f"let vgs1_{temperature} = v(m1)",
                  f"let vgs3_{temperature} = v(m3)",
                  f"let gm1_{temperature} = @n.xm1.nsg13_hv_nmos[gm]",
                  f"print vgs1_{temperature} vgs3_{temperature} gm1_{temperature}"]
    deck = "\n".join([lines[0], lines[1], *circuit, *lines[2:], ".endc", ".end", ""])
    names = [f"{kind}_{temperature}" for kind in ("vgs1", "vgs3", "gm1") for temperature in (17, 27, 37)]
    values = run_ngspice(deck, tmp_path / "diodes", names)

    assert figures["vgs1"] == pytest.approx(values["vgs1_27"], abs=1e-3)
    assert figures["vgs3"] == pytest.approx(values["vgs3_27"], abs=1e-3)
    assert figures["gm1"] == pytest.approx(values["gm1_27"], rel=0.03)
    assert figures["vgs1_slope"] == pytest.approx((values["vgs1_37"] - values["vgs1_17"]) / 20, rel=0.03)
    assert figures["vgs3_slope"] == pytest.approx((values["vgs3_37"] - values["vgs3_17"]) / 20, rel=0.03)


# ---------------------------------------------------------------------------
# Bounds of the sizing
# ---------------------------------------------------------------------------

RESISTORS = {"r_short": 2639.2, "r_long": 12915.9}


def synthetic_figures(sizing):
    point = sizing["tables"]
    current = 1e-6
    return {
        "vgs1": point["vgs1_v"], "vgs2": point["vgs2_v"], "vgs3": point["vgs3_v"],
        "gm1": point["gm_id_per_v"]["M1"] * current,
        "gm2": point["gm_id_per_v"]["M2"] * current,
        "gm_middle": 26.0 * current / math.sqrt(8),
        "gm3": point["gm_id_per_v"]["M3"] * 0.9 * current,
        "vgs1_slope": -0.95e-3, "vgs3_slope": -0.95e-3,
    }


@pytest.mark.parametrize("low, other", [("gm1", "gm3"), ("gm3", "gm1")])
def test_gm_id_bound(spec, sized, low, other):
    figures = synthetic_figures(sized[1])
    device = {"gm1": "M1", "gm3": "M3"}[low]
    share = 0.9 if low == "gm3" else 1.0
    figures[other] = 25.0 * 1e-6 * (0.9 if other == "gm3" else 1.0)

    figures[low] = (GM_ID_LEAST + 0.01) * 1e-6 * share
    size_core(spec, dict(figures), RESISTORS)

    figures[low] = (GM_ID_LEAST - 0.01) * 1e-6 * share
    with pytest.raises(SizingError, match=f"^{device}: gm/ID is 20.0 per volt at mos_tt, 27 C"):
        size_core(spec, figures, RESISTORS)


def test_rising_ctat_term_refused(spec, sized):
    figures = synthetic_figures(sized[1])
    figures["vgs3_slope"] = +0.95e-3

    with pytest.raises(SizingError, match="CTAT term must fall"):
        size_core(spec, figures, RESISTORS)


@pytest.mark.parametrize("value, odd", [(25.4, 25), (26.1, 27), (47.2, 47), (46.0, 45), (1.2, 1)])
def test_nearest_odd(value, odd):
    assert nearest_odd(value) == odd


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
