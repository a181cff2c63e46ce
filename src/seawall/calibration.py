# ---------------------------------------------------------------------------
# calibration.py   poly resistor segments measured in ngspice
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from seawall.kit import KitError, run_ngspice

SECTIONS     = ("typ", "bcs", "wcs")
TEMPERATURES = (-40.0, 27.0, 120.0)
LENGTHS      = (10e-6, 50e-6)


class CalibrationError(Exception):
    pass


def micron(value):
    return f"{value * 1e6:.4f}u"


# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """One drawn resistor segment, with its resistance at each section and temperature."""

    model:  str
    width:  float
    length: float
    ohms:   dict

    def at(self, section, temperature):
        key = (section, float(temperature))
        if key not in self.ohms:
            raise CalibrationError(f"{self.model}: no calibration at res_{section}, {temperature:g} C")
        return self.ohms[key]


@dataclass(frozen=True)
class Sheet:
    """Resistance of a poly resistor of one width as heads plus a length term."""

    model:     str
    width:     float
    per_metre: dict
    heads:     dict

    def segment(self, length):
        ohms = {key: self.heads[key] + self.per_metre[key] * length for key in self.heads}
        return Segment(self.model, self.width, length, ohms)

    def length_for(self, ohms, section="typ", temperature=27.0):
        """Drawn length whose resistance is the given one at a section and temperature."""
        key = (section, float(temperature))
        return (ohms - self.heads[key]) / self.per_metre[key]


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def calibration_deck(model, width, section):
    lines = [
        f"* seawall {model} calibration at res_{section}",
        f".lib cornerRES.lib res_{section}",
        "",
        "ISHORT 0 short 1e-6",
        f"XSHORT short 0 0 {model} w={micron(width)} l={micron(LENGTHS[0])} b=0",
        "ILONG 0 long 1e-6",
        f"XLONG long 0 0 {model} w={micron(width)} l={micron(LENGTHS[1])} b=0",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, temperature in enumerate(TEMPERATURES):
        lines += [f"option temp={temperature:g}",
                  "op",
                  f"let short_{index} = v(short) / 1e-6",
                  f"let long_{index} = v(long) / 1e-6",
                  f"print short_{index} long_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def calibrate(model, width, run_dir):
    """Heads and resistance per metre of one resistor width, from two lengths."""
    per_metre, heads = {}, {}
    for section in SECTIONS:
        names = [f"{kind}_{index}" for index in range(len(TEMPERATURES)) for kind in ("short", "long")]
        try:
            values = run_ngspice(calibration_deck(model, width, section),
                                 Path(run_dir) / f"{model}_{width * 1e6:g}u_{section}", names)
        except KitError as error:
            raise CalibrationError(str(error)) from None
        for index, temperature in enumerate(TEMPERATURES):
            short, long = values[f"short_{index}"], values[f"long_{index}"]
            slope = (long - short) / (LENGTHS[1] - LENGTHS[0])
            if not slope > 0:
                raise CalibrationError(f"{model}: resistance does not grow with length at res_{section}")
            per_metre[(section, temperature)] = slope
            heads[(section, temperature)] = short - slope * LENGTHS[0]
    return Sheet(model, width, per_metre, heads)
