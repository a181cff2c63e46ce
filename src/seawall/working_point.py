# ---------------------------------------------------------------------------
# working_point.py   shunt module's working point from its own start
# ---------------------------------------------------------------------------

import math
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from seawall.checks import RESULTS, CheckError, corner_libraries, echo, run_deck

NODESETS   = "shunt.nodesets.spice"
TYPICAL    = "tt"
START_LOAD = "10p"
START_STOP = "6m"

# The bandgap's start under a slowly rising supply stops ngspice with a
# timestep too small unless the step stays under about 200 ns, so a train of
# breakpoints every 100 ns covers the first 100 us.
TICKS = "VTICK tick 0 pulse(0 1 0 10n 10n 40n 100n 1000)"

# the tag of each corner class in the benches, which carry the corner's vdd
CLASSES = (("low", 2.7), ("typical", 3.3), ("high", 3.6))


def probed_nets(cell):
    """Bench names of every net that a transistor of the module or its bandgap touches."""
    ports = {"VOUT": "vout", "VSS": None, "GDRV": "gdrv", "GSH": "gsh"}
    names = {}
    for item in cell.instances:
        if item.device not in ("nmos", "pmos"):
            continue
        for net in item.nets.values():
            if net not in ports:
                names[f"xdut.{net.lower()}"] = None
            elif ports[net]:
                names[ports[net]] = None
    for sub in cell.subcells:
        top = {port: None for port in sub.ports}
        for item in sub.instances:
            if item.device not in ("nmos", "pmos"):
                continue
            for net in item.nets.values():
                if net not in top:
                    names[f"xdut.xbg.{net.lower()}"] = None
    return sorted(names)


def start_deck(body, corner, current, nets):
    """The module started by a step of input current into 10 pF, its nets printed at the end."""
    lines = ["* seawall working point of the shunt module", *corner_libraries(corner),
             f".temp {corner['temperature_c']:g}", "", *body, "",
             f"IIN 0 vout dc 0 pwl(0 0 1u {current:g})",
             f"CL vout 0 {START_LOAD}",
             "XDUT vout 0 gdrv gsh shunt",
             "VJOIN gdrv gsh 0",
             TICKS, "RTICK tick 0 1k",
             ".options klu",
             "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}", f"tran 1u {START_STOP} 0 5u", "let last = length(time) - 1"]
    for index, net in enumerate(nets):
        lines += [f"let node_{index} = v({net})[last]", echo(f"node_{index}", f"node_{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def class_corners(sizing):
    """The corner of each supply class that the start runs at, by name."""
    chosen = {}
    for tag, vdd in CLASSES:
        names = [name for name, corner in sizing["corners"].items() if abs(corner.get("vdd_v", 0) - vdd) < 1e-9]
        if not names:
            raise CheckError(f"sizing.json: no corner runs at {vdd:g} V for the {tag} class")
        chosen[tag] = TYPICAL if TYPICAL in names else sorted(names)[0]
    return chosen


def sweep_deck(body, corner, nets, start, least, greatest):
    """From the working point at the least current, whose nets are nodeset, along the input current."""
    lines = ["* seawall working point of the shunt module along its input current", *corner_libraries(corner),
             f".temp {corner['temperature_c']:g}", "", *body, "",
             f"IIN 0 vout dc {least:g}", "XDUT vout 0 gdrv gsh shunt", "VJOIN gdrv gsh 0",
             ".nodeset " + " ".join(f"v({net})={start[net]:.6g}" for net in nets),
             ".options klu rshunt=1e15 reltol=1e-5",
             "", ".control", "set num_threads=1", f"shell rm -f {RESULTS}",
             f"dc iin {least:g} {greatest:g} {(greatest - least) / 36:g}", "let last = length(v(vout)) - 1"]
    for index, net in enumerate(nets):
        lines += [f"let node_{index} = v({net})[last]", echo(f"node_{index}", f"node_{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(sizing, body, nets, run_dir, workers=1):
    """Net voltages by class at the least current, from the start, and at the greatest, along a sweep."""
    least, greatest = (point["iin_a"] for point in sizing["operating_point"]["points"])
    chosen = class_corners(sizing)
    names = [f"node_{index}" for index in range(len(nets))]

    def one(tag):
        corner = sizing["corners"][chosen[tag]]
        started = run_deck(start_deck(body, corner, least, nets), Path(run_dir) / f"{chosen[tag]}_start", names)
        start = {net: started[f"node_{index}"] for index, net in enumerate(nets)}
        swept = run_deck(sweep_deck(body, corner, nets, start, least, greatest),
                         Path(run_dir) / f"{chosen[tag]}_sweep", names)
        return [((tag, least), start),
                ((tag, greatest), {net: swept[f"node_{index}"] for index, net in enumerate(nets)})]

    values = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for pairs in pool.map(one, [tag for tag, _ in CLASSES]):
            values.update(pairs)
    return values, chosen, (least, greatest)


def parameter(net):
    return "ns_" + net.replace(".", "_")


def nodeset_text(values, chosen, currents):
    least, greatest = currents[0], currents[-1]
    split = math.sqrt(least * greatest)
    nets = list(values[("typical", least)])
    lines = [f"* {NODESETS}",
             f"* Written by seawall.working_point from the start of the module at {chosen['low']}, "
             f"{chosen['typical']} and {chosen['high']} at {least * 1e3:g} mA, swept on to {greatest * 1e3:g} mA. "
             "Do not edit.",
             "* The corner's vdd picks the class: 2.7 V for the cold, 3.6 V for the hot and 3.3 V for the rest.",
             f"* A bench's iin picks the current, {least * 1e3:g} mA below {split * 1e3:.3g} mA.", ""]

    def choice(net, current):
        low, typical, high = (values[(tag, current)][net] for tag, _ in CLASSES)
        return f"(vdd < 3 ? {low:.6g} : vdd > 3.45 ? {high:.6g} : {typical:.6g})"

    for net in nets:
        lines.append(f".param {parameter(net)} = {{iin < {split:.6g} ? {choice(net, least)} : "
                     f"{choice(net, greatest)}}}")
    lines += ["", ".nodeset " + " ".join(f"v({net})={{{parameter(net)}}}" for net in nets), ""]
    return "\n".join(lines)


def write_nodesets(block_dir, cell, sizing, body, workers=1):
    block_dir = Path(block_dir)
    nets = probed_nets(cell)
    values, chosen, currents = measure(sizing, body, nets, block_dir / "working_point", workers)
    path = block_dir / NODESETS
    handle, temporary = tempfile.mkstemp(dir=block_dir, prefix=".nodesets.")
    with os.fdopen(handle, "w") as stream:
        stream.write(nodeset_text(values, chosen, currents))
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
