# ---------------------------------------------------------------------------
# loop.py   bandgap loop gain by a Tian probe on the schematic
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from seawall.checks import RESULTS, CheckError, cell_body, corner_libraries, echo, read_json, run_deck

AMPLIFIER_OUTPUT = ("XMNC1", "XMPC1")
PAIR_GATES       = {"VA": "XMI1", "VB": "XMI2"}
BROKEN_NET       = "AOUT"
HELD_NET         = "HELD"
PROBE            = "probe.txt"
COLUMNS          = ("voltage_v_re", "voltage_v_im", "voltage_i_re", "voltage_i_im",
                    "current_v_re", "current_v_im", "current_i_re", "current_i_im")
FIGURES          = ("loop_gain_db", "loop_unity_hz", "phase_margin_deg")

# sweep, from well below the dominant pole of a few hertz
LOWEST           = 1e-4
HIGHEST          = 1e9
PER_DECADE       = 20
PLATEAU_DB       = 0.1

# a negative loop keeps its phase within this of zero at the lowest frequency
NEGATIVE_DEG     = 90.0

UNITY_TOLERANCE  = 0.20
MARGIN_TOLERANCE = 10.0
MARGIN_LEAST     = 45.0
HELD_CORNER      = "tt"

# pair gate held at ac, open from far below the sweep and shorted at dc
CHOKE            = 1e12
HOLD             = 1e6


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def probe_body(body, held=None):
    """Body with the amplifier output drains on AOUT and, if asked, one pair gate on HELD."""
    if held is not None and held not in PAIR_GATES:
        raise CheckError(f"loop: the held input {held!r} is not one of {' '.join(PAIR_GATES)}")
    lines, found = [], set()
    for line in body:
        words = line.split()
        name = words[0] if words else ""
        if name in AMPLIFIER_OUTPUT:
            if len(words) < 6 or words[1] != "GATE":
                raise CheckError(f"bandgap netlist: {name} has no drain on GATE to break the loop at")
            words[1] = BROKEN_NET
            found.add(name)
        elif held is not None and name == PAIR_GATES[held]:
            if len(words) < 6 or words[2] != held:
                raise CheckError(f"bandgap netlist: {name} has no gate on {held} to hold")
            words[2] = HELD_NET
            found.add(name)
        lines.append(" ".join(words))

    expected = (*AMPLIFIER_OUTPUT, *((PAIR_GATES[held],) if held else ()))
    missing = [name for name in expected if name not in found]
    if missing:
        raise CheckError(f"bandgap netlist: no {' '.join(missing)} for the loop probe")
    return lines


def probe_deck(body, corner, held=None):
    """Tian probe between the amplifier output and the rest of GATE, closed at dc."""
    hold = []
    if held is not None:
        hold = [f"LHOLD {HELD_NET} {held} {CHOKE:g}", f"CHOLD {HELD_NET} 0 {HOLD:g}"]
    sweep = f"ac dec {PER_DECADE} {LOWEST:g} {HIGHEST:g}"
    reads = []
    for run in ("voltage", "current"):
        for quantity in ("v", "i"):
            vector = f"{run}_{quantity}"
            source = f"ac1.{vector}" if run == "voltage" else vector
            reads += [f"let {vector}_re = real({source})", f"let {vector}_im = imag({source})"]
    return "\n".join([
        "* seawall loop of the bandgap broken at the amplifier output",
        *corner_libraries(corner), f".temp {corner['temperature_c']:g}", "", *probe_body(body, held), "",
        f"VDD VDD 0 {corner['vdd_v']:g}",
        "VGROUND VSS 0 0",
        f"VPROBE GATE {BROKEN_NET} dc 0 ac 0",
        "IPROBE 0 GATE dc 0 ac 0",
        *hold,
        f".nodeset v(GATE)={corner['gate_v']:.4f}",
        "", ".control", "set num_threads=1", f"shell rm -f {RESULTS} {PROBE}",
        "op", "let gate = v(GATE)", "let vref = v(VREF)", echo("gate_v", "gate"), echo("vref_v", "vref"),
        "", "* voltage injection, then current injection",
        "alter VPROBE acmag = 1", sweep, "let voltage_v = v(GATE)", "let voltage_i = i(VPROBE)",
        "alter VPROBE acmag = 0", "alter IPROBE acmag = 1", sweep, "let current_v = v(GATE)",
        "let current_i = i(VPROBE)",
        *reads,
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata {PROBE} " + " ".join(COLUMNS),
        ".endc", ".end", ""])


# ---------------------------------------------------------------------------
# Probe output
# ---------------------------------------------------------------------------

def read_probe(path):
    """Frequencies and the four complex probe vectors, every row whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: probe output is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["frequency", *COLUMNS]:
        raise CheckError(f"{path}:1: header is not frequency {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != 1 + len(COLUMNS):
            raise CheckError(f"{path}:{number}: row holds {len(values)} numbers, not {1 + len(COLUMNS)}")
        if not all(map(math.isfinite, values)):
            raise CheckError(f"{path}:{number}: row holds a number that is not finite")
        rows.append(values)
    if len(rows) < 2 * PER_DECADE:
        raise CheckError(f"{path}: {len(rows)} frequencies, fewer than the {2 * PER_DECADE} of two decades")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise CheckError(f"{path}: frequencies are not above zero and rising")
    complex_columns = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], tuple(complex_columns.T)


def return_ratio(voltage_v, voltage_i, current_v, current_i):
    """Loop gain of the double injection, from the voltage run and the current run."""
    middle = 2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i
    return -1 / (1 - 1 / middle)


def low_frequency(frequency, ratio, where):
    """Gain in dB and phase in degrees at the lowest frequency, on a plateau."""
    gain = 20 * np.log10(np.abs(ratio))
    if len(gain) <= PER_DECADE:
        raise CheckError(f"{where}: the sweep holds less than a decade")
    drift = abs(gain[PER_DECADE] - gain[0])
    if drift > PLATEAU_DB:
        raise CheckError(f"{where}: the loop gain moves by {drift:.3f} dB over the lowest decade from "
                         f"{frequency[0]:g} Hz, more than {PLATEAU_DB:g} dB, so it has no dc plateau")
    return float(gain[0]), float(np.degrees(np.angle(ratio[0])))


def loop_figures(frequency, ratio, where):
    """DC loop gain, the first unity crossing and the phase margin there."""
    gain_db, phase_deg = low_frequency(frequency, ratio, where)
    if abs(phase_deg) >= NEGATIVE_DEG:
        raise CheckError(f"{where}: the loop gain has a phase of {phase_deg:.1f} deg at {frequency[0]:g} Hz, "
                         f"so the loop is not negative")
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not falls.size:
        raise CheckError(f"{where}: the loop gain never falls through 0 dB between {frequency[0]:g} Hz "
                         f"and {frequency[-1]:g} Hz")
    index = int(falls[0])
    share = gain[index] / (gain[index] - gain[index + 1])
    logs = np.log10(frequency[index:index + 2])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return {"loop_gain_db": gain_db, "loop_unity_hz": float(unity), "phase_margin_deg": float(180 + at_unity)}


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def figure(values, name, where):
    value = values.get(name) if isinstance(values, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {name} is {value!r}, not a finite number")
    return float(value)


def loop_holds(predicted, measured):
    """Predicted unity within 20 % of the probe and the phase margin within 10 deg."""
    unity = (figure(predicted, "loop_unity_hz", "loop prediction"), figure(measured, "loop_unity_hz", "loop probe"))
    margin = (figure(predicted, "phase_margin_deg", "loop prediction"),
              figure(measured, "phase_margin_deg", "loop probe"))
    return (abs(unity[0] - unity[1]) <= UNITY_TOLERANCE * abs(unity[1])
            and abs(margin[0] - margin[1]) <= MARGIN_TOLERANCE)


def least_margin(rows):
    """Corner and figure of the least measured phase margin, the first of equals."""
    if not rows:
        raise CheckError("loop: no corner to take the least phase margin of")
    values = {name: figure(row.get("measured"), "phase_margin_deg", f"loop probe at {name}")
              for name, row in rows.items()}
    return min(values.items(), key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def probe_run(body, corner, run_dir, held=None):
    """Operating point and probe vectors of one corner, one ngspice run."""
    point = run_deck(probe_deck(body, corner, held), run_dir, ("gate_v", "vref_v"))
    frequency, vectors = read_probe(Path(run_dir) / PROBE)
    return point, frequency, return_ratio(*vectors)


def check_loop(sizing, body, run_dir):
    corners = sizing.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise CheckError("sizing.json: corners are missing")
    if HELD_CORNER not in corners:
        raise CheckError(f"sizing.json: corners.{HELD_CORNER} is missing, where the loop prediction is held")
    rows = {}
    for name, corner in corners.items():
        predicted = {key: figure(corner, key, f"sizing.json: corners.{name}") for key in FIGURES}
        point, frequency, ratio = probe_run(body, corner, Path(run_dir) / name)
        rows[name] = {"predicted": predicted, "measured": loop_figures(frequency, ratio, f"loop at {name}"),
                      "gate_v": point["gate_v"], "vref_v": point["vref_v"]}
    corner, margin = least_margin(rows)
    under = [name for name, row in rows.items() if row["measured"]["phase_margin_deg"] < MARGIN_LEAST]
    return {"held_corner": HELD_CORNER, "unity_tolerance": UNITY_TOLERANCE,
            "margin_tolerance_deg": MARGIN_TOLERANCE, "corners": rows,
            "least_margin": {"corner": corner, "phase_margin_deg": margin},
            "under_margin": {"bound_deg": MARGIN_LEAST, "corners": under},
            "passed": loop_holds(rows[HELD_CORNER]["predicted"], rows[HELD_CORNER]["measured"])}


def held_input_loops(sizing, body, run_dir, name=HELD_CORNER):
    """Loop gain at the lowest frequency with each pair gate held at its operating point."""
    corners = sizing.get("corners")
    corner = corners.get(name) if isinstance(corners, dict) else None
    if not isinstance(corner, dict):
        raise CheckError(f"sizing.json: corners.{name} is missing")
    rows = {}
    for held in PAIR_GATES:
        point, frequency, ratio = probe_run(body, corner, Path(run_dir) / f"held_{held}", held)
        gain_db, phase_deg = low_frequency(frequency, ratio, f"loop at {name} with {held} held")
        rows[held] = {"loop_gain_db": gain_db, "phase_deg": phase_deg,
                      "loop": "negative" if abs(phase_deg) < NEGATIVE_DEG else "positive",
                      "gate_v": point["gate_v"], "vref_v": point["vref_v"]}
    return rows


# ---------------------------------------------------------------------------
# Held inputs from the command line
# ---------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m seawall.loop BLOCK_DIR", file=sys.stderr)
        return 2
    block_dir = Path(arguments[0])
    try:
        sizing = read_json(block_dir / "sizing.json", "sizing file")
        body = cell_body(block_dir / "bandgap.spice", "bandgap")
        rows = held_input_loops(sizing, body, block_dir / "checks" / "loop_held")
    except CheckError as error:
        print(f"seawall.loop: {error}", file=sys.stderr)
        return 1
    for held, row in rows.items():
        print(f"{held} held at {HELD_CORNER}: loop gain {row['loop_gain_db']:.2f} dB at a phase of "
              f"{row['phase_deg']:.1f} deg, a {row['loop']} loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
