# ---------------------------------------------------------------------------
# netlist.py   SPICE subcircuits from the instance list
# ---------------------------------------------------------------------------

from pathlib import Path

TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "n", "b"),
    "rhigh": ("p", "n", "b"),
    "cmim": ("p", "n"),
}


class NetlistError(Exception):
    pass


def micron(value):
    return f"{round(value * 1e6, 4):g}u"


def device_line(item):
    if item.device not in TERMINALS:
        raise NetlistError(f"instance {item.name}: no netlist form for device {item.device}")
    nets = " ".join(item.nets[terminal] for terminal in TERMINALS[item.device])
    if item.device in ("rppd", "rhigh"):
        return f"X{item.name} {nets} {item.model} w={micron(item.w)} l={micron(item.l)} b=0"
    if item.device == "cmim":
        return f"X{item.name} {nets} {item.model} w={micron(item.w)} l={micron(item.l)}"
    return f"X{item.name} {nets} {item.model} w={micron(item.w)} l={micron(item.l)} ng={item.fingers}"


def subcircuit(cell, source):
    lines = [
        f"* {cell.name}.spice",
        f"* Written by seawall.netlist from {source}. Do not edit.",
        "",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    lines += [device_line(item) for item in cell.instances]
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)


def write_netlists(cells, out_dir, source="sizing.json"):
    written = []
    for cell in cells:
        path = Path(out_dir) / f"{cell.name}.spice"
        path.write_text(subcircuit(cell, source))
        written.append(path)
    return written
