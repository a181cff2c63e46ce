# ---------------------------------------------------------------------------
# extraction.py   R and C extraction of the laid-out cells by klayout-pex
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from seawall.kit import KIT, KitError, pdk_root

KPEX_VERSION  = "0.11.1"
PROBES        = {"bandgap": ("GATE", "VBG", "VA", "VB")}
KIT_DEVICES   = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")
TEXT_DATATYPE = 25
DRAWING       = 0
SUBCKT        = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS          = re.compile(r"^\.ends\b", re.IGNORECASE)
NUMBER        = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")
SUFFIXES      = {"meg": 1e6,   "mil": 25.4e-6,
                 "t":   1e12,  "g":   1e9,   "k": 1e3,   "m": 1e-3,  "u": 1e-6,
                 "n":   1e-9,  "p":   1e-12, "f": 1e-15, "a": 1e-18}


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout handed to klayout-pex
# ---------------------------------------------------------------------------

def probe_labelled(gds, cell, probes, out):
    """A copy of the GDS whose probed nets are also labelled on the text datatype.

    klayout-pex names a net only from a text label, and such a label makes the
    net a port of its netlist, which the conversion takes out again.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds}: the layout has no cell {cell}")
    found = set()
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != DRAWING:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string in probes:
                target = layout.layer(info.layer, TEXT_DATATYPE)
                top.shapes(target).insert(shape.text)
                found.add(shape.text.string)
    missing = [name for name in probes if name not in found]
    if missing:
        raise ExtractionError(f"{gds}: no label of the probed net {', '.join(missing)} in {cell}")
    layout.write(str(out))
    return out


def probe_ports(schematic, cell, probes, out):
    """A copy of the LVS form with the probed nets as ports, as the labelled copy has them."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ExtractionError(f"extraction of {cell}: the LVS netlist {schematic} is missing")
    lines = schematic.read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)
             and SUBCKT.match(line).group(1) == cell]
    if len(heads) != 1:
        raise ExtractionError(f"extraction of {cell}: {schematic} holds {len(heads)} subcircuits {cell}, not one")
    lines[heads[0]] += " " + " ".join(probes)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------------------
# One run of klayout-pex
# ---------------------------------------------------------------------------

def run_kpex(kpex, gds, schematic, cell, run_dir):
    """Runs the 2.5D engine in RC mode on one cell; returns its netlist and time."""
    kpex = Path(kpex)
    if not kpex.is_file():
        raise ExtractionError(f"extraction of {cell}: klayout-pex is not installed at {kpex}")
    try:
        root = pdk_root()
    except KitError as error:
        raise ExtractionError(str(error)) from None
    version = subprocess.run([str(kpex), "--version"], capture_output=True, text=True)
    if version.returncode != 0 or KPEX_VERSION not in version.stdout.split():
        found = (version.stdout + version.stderr).strip() or f"exit code {version.returncode}"
        raise ExtractionError(f"extraction of {cell}: {kpex} is not klayout-pex {KPEX_VERSION} ({found})")
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # the MIM capacitors stay devices, so their plates are not counted as wiring
    command = [str(kpex), "extract", "--pdk", KIT, "--gds", str(gds), "--schematic", str(schematic),
               "--cell", cell, "--2.5D", "--mode", "RC", "--blackbox", "y", "--threads", "1",
               "--log-level", "warning", "--out-dir", str(run_dir)]
    start = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(root), PDK=KIT))
    seconds = time.perf_counter() - start
    (run_dir / "kpex.out").write_text(result.stdout + result.stderr)
    return result_netlist(run_dir / f"{cell}__{cell}" / "kpex_result.json", cell, result.returncode), seconds


def result_netlist(path, cell, code):
    """The SPICE netlist of the 2.5D engine named in kpex_result.json."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"extraction of {cell}: klayout-pex exited with {code} and wrote no {path.name}")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ExtractionError(f"extraction of {cell}: {path} cannot be read ({error})") from None
    if code != 0 or not isinstance(result, dict) or result.get("exit_code") != 0 or result.get("stage") != "done":
        errors = result.get("errors") if isinstance(result, dict) else None
        raise ExtractionError(f"extraction of {cell}: klayout-pex exited with {code} "
                              f"({'; '.join(map(str, errors or [])) or 'no error given'})")
    netlists = [item for item in result.get("files", []) if isinstance(item, dict)
                and item.get("kind") == "netlist" and item.get("format") == "spice" and not item.get("reduced")]
    if len(netlists) != 1:
        raise ExtractionError(f"extraction of {cell}: {path} names {len(netlists)} SPICE netlists, not one")
    return Path(netlists[0]["path"])


# ---------------------------------------------------------------------------
# Conversion to the cell's own netlist
# ---------------------------------------------------------------------------

def node(token):
    """A node name that ngspice reads as it stands, without the escaped dollars."""
    return token.replace("\\$", "n").replace("$", "n")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def convert(text, cell, ports, probes=(), source="klayout-pex"):
    """The extracted .subckt of a cell with its ports in the schematic's order."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(heads) != 1 or SUBCKT.match(lines[heads[0]]).group(1) != cell:
        raise ExtractionError(f"the extracted netlist holds {len(heads)} subcircuits, not one named {cell}")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if ENDS.match(lines[index])]
    if not ends:
        raise ExtractionError(f"the extracted subcircuit {cell} has no .ends")

    found = SUBCKT.match(lines[start]).group(2).split()
    expected = set(ports) | set(probes)
    if set(found) != expected or len(found) != len(expected):
        raise ExtractionError(f"the extracted subcircuit {cell} has the ports {' '.join(found)}, "
                              f"not {' '.join(ports + tuple(probes))}")

    body, counts = [], {"R": 0, "C": 0, "X": 0}
    for line in lines[start + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind == "X":
            model = next((token for token in tokens[1:] if "=" not in token and token in KIT_DEVICES), None)
            if model is None:
                raise ExtractionError(f"the extracted device {tokens[0]} is no kit device")
            at = tokens.index(model)
            # ngspice can drop m= on a subcircuit without a word, so only m=1 is taken, and left out
            multipliers = [token for token in tokens[at:] if token.lower().startswith("m=")]
            if any(spice_number(token[2:]) != 1 for token in multipliers):
                raise ExtractionError(f"the extracted device {tokens[0]} has {' '.join(multipliers)}")
            tokens = [node(tokens[0]), *map(node, tokens[1:at]),
                      *(token for token in tokens[at:] if token not in multipliers)]
        elif kind in ("R", "C"):
            if len(tokens) != 4:
                raise ExtractionError(f"the extracted element {tokens[0]} is not NAME NODE NODE VALUE")
            try:
                spice_number(tokens[3])
            except ExtractionError as error:
                raise ExtractionError(f"the extracted element {tokens[0]} has no readable value, {error}") from None
            tokens = [tokens[0], node(tokens[1]), node(tokens[2]), tokens[3]]
        else:
            raise ExtractionError(f"the extracted line {line[:60]!r} is no device, resistor or capacitor")
        counts[kind] += 1
        body.append(" ".join(tokens))
    if counts["R"] == 0:
        raise ExtractionError(f"the extracted subcircuit {cell} holds no resistor, so it is no R and C extraction")
    if counts["C"] == 0:
        raise ExtractionError(f"the extracted subcircuit {cell} holds no capacitor, so it is no R and C extraction")
    if counts["X"] == 0:
        raise ExtractionError(f"the extracted subcircuit {cell} holds no device")

    out = [f"* {cell}.kpex.spice, generated by seawall.extraction from {source}. Do not edit.",
           f"* {counts['X']} devices, {counts['R']} resistors and {counts['C']} capacitors",
           "", f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""]
    return "\n".join(out), counts


def read_extraction(path, cell, ports, probes=()):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"extraction of {cell}: the netlist {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise ExtractionError(f"extraction of {cell}: {path} cannot be read ({error})") from None
    try:
        return convert(text, cell, tuple(ports), tuple(probes), source=f"klayout-pex {KPEX_VERSION}")
    except ExtractionError as error:
        raise ExtractionError(f"extraction of {cell}: {error}") from None


def total_capacitance(text):
    """Sum of the capacitors of a converted netlist, in farad."""
    total, count = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        tokens = line.split()
        if len(tokens) != 4:
            raise ExtractionError(f"line {number} of the converted netlist, {line[:60]!r}, "
                                  f"is no capacitor NAME NODE NODE VALUE")
        total += spice_number(tokens[3])
        count += 1
    if count == 0:
        raise ExtractionError("the converted netlist holds no capacitor")
    return total


def spice_number(text):
    """A SPICE value in base units, with the scale suffixes that ngspice reads.

    ngspice passes over letters it does not know as a unit, so "50x" is 50 to
    it. Such a suffix is refused here, so that a garbled value cannot pass as a
    plain number.
    """
    found = NUMBER.fullmatch(text.lower())
    if found is None:
        raise ExtractionError(f"{text!r} is not a SPICE number")
    number, letters = found.groups()
    if not letters:
        return float(number)

    # meg and mil before m, then any unit letters after the suffix
    suffix = next((key for key in SUFFIXES if letters.startswith(key)), None)
    if suffix is None:
        unknown = text[found.start(2):]
        raise ExtractionError(f"{text!r} is not a SPICE number, since {unknown!r} starts with no scale suffix")
    return float(number) * SUFFIXES[suffix]


def extract_cell(kpex, cell, ports, block_dir):
    """klayout-pex on one cell, converted into block_dir/CELL.kpex.spice."""
    block_dir = Path(block_dir)
    run_dir = block_dir / "kpex" / cell
    probes = PROBES.get(cell, ())
    gds = block_dir / f"{cell}.gds"
    if not gds.is_file():
        raise ExtractionError(f"extraction of {cell}: the layout {gds} is missing")
    schematic = block_dir / "lvs" / f"{cell}.lvs.spice"
    if probes:
        (block_dir / "kpex").mkdir(parents=True, exist_ok=True)
        gds = probe_labelled(gds, cell, probes, block_dir / "kpex" / f"{cell}.probes.gds")
        schematic = probe_ports(schematic, cell, probes, block_dir / "kpex" / f"{cell}.probes.spice")
    netlist, seconds = run_kpex(kpex, gds, schematic, cell, run_dir)
    text, counts = read_extraction(netlist, cell, ports, probes)
    out = block_dir / f"{cell}.kpex.spice"
    out.write_text(text)
    return {"netlist": str(out), "seconds": round(seconds, 1), **counts,
            "capacitance_f": total_capacitance(text)}
