# ---------------------------------------------------------------------------
# bandgap.py   typed specification of the all-MOS bandgap
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, fields

from seawall.spec.common import (
    _UNSET,
    KITS,
    Quantity,
    Range,
    SpecError,
    _check_choice,
    _check_count,
    _check_number,
    _check_positive,
    _check_targets,
    _check_text,
    _check_value,
)

BANDGAP_TOPOLOGIES = ("all_mos_bandgap",)
DIVIDER_MODELS     = ("rppd", "rhigh")


@dataclass(frozen=True)
class BandgapSpec:
    """Specification of an all-MOS bandgap reference."""

    name:             str      = _UNSET
    kit:              str      = _UNSET
    topology:         str      = _UNSET
    supply:           Range    = _UNSET
    temperature:      Range    = _UNSET
    targets:          tuple    = _UNSET
    diode_ratio:      int      = _UNSET
    branch_current:   Quantity = _UNSET
    diode_width:      Quantity = _UNSET
    diode_length:     Quantity = _UNSET
    large_length:     Quantity = _UNSET
    diode_fingers:    int      = _UNSET
    ctat_units:       int      = _UNSET
    divider_share:    float    = _UNSET
    vref:             Quantity = _UNSET
    resistor_width:   Quantity = _UNSET
    r1_segments:      int      = _UNSET
    divider_model:    str      = _UNSET
    divider_width:    Quantity = _UNSET
    divider_length:   Quantity = _UNSET
    mirror_length:    Quantity = _UNSET
    mirror_gm_id:     Quantity = _UNSET
    sink_length:      Quantity = _UNSET
    sink_gm_id:       Quantity = _UNSET
    pair_length:      Quantity = _UNSET
    pair_gm_id:       Quantity = _UNSET
    amplifier_gain:   Quantity = _UNSET
    compensation:     Quantity = _UNSET
    startup_current:  Quantity = _UNSET
    release_fraction: float    = _UNSET

    def __post_init__(self):
        for item in fields(self):
            if getattr(self, item.name) is _UNSET:
                raise SpecError(item.name, "is missing")

        # The name also picks signoff/<name>.limits.toml, so it may not carry a path.
        _check_text(self.name, "name")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.name):
            raise SpecError("name", f"{self.name!r} may hold only lower-case letters, digits and _")

        _check_choice(self.kit, "kit", KITS)
        _check_choice(self.topology, "topology", BANDGAP_TOPOLOGIES)

        # operating conditions
        _check_value(self.supply, "supply", Range)
        self.supply.check("supply", "voltage")
        _check_value(self.temperature, "temperature", Range)
        self.temperature.check("temperature", "temperature")

        _check_targets(self.targets, "targets")

        # core
        _check_count(self.diode_ratio, "diode_ratio", 2)
        _check_positive(self.branch_current, "branch_current", "current")
        _check_positive(self.diode_width, "diode_width", "length")
        _check_positive(self.diode_length, "diode_length", "length")
        _check_positive(self.large_length, "large_length", "length")
        _check_count(self.diode_fingers, "diode_fingers", 1)
        _check_count(self.ctat_units, "ctat_units", 1)

        # output divider
        _check_number(self.divider_share, "divider_share", "value")
        if not 0 < self.divider_share < 0.5:
            share = self.divider_share
            raise SpecError("divider_share", f"must lie between 0 and 0.5, not {share}")
        _check_positive(self.vref, "vref", "voltage")
        _check_positive(self.resistor_width, "resistor_width", "length")
        _check_count(self.r1_segments, "r1_segments", 1)
        if self.r1_segments % 2 == 0:
            raise SpecError("r1_segments", f"must be odd, not {self.r1_segments}")
        _check_choice(self.divider_model, "divider_model", DIVIDER_MODELS)
        _check_positive(self.divider_width, "divider_width", "length")
        _check_positive(self.divider_length, "divider_length", "length")

        # mirrors and amplifier
        for name in ("mirror", "sink", "pair"):
            _check_positive(getattr(self, f"{name}_length"), f"{name}_length", "length")
            _check_positive(getattr(self, f"{name}_gm_id"), f"{name}_gm_id", "efficiency")
        _check_positive(self.amplifier_gain, "amplifier_gain", "ratio")
        _check_positive(self.compensation, "compensation", "capacitance")

        # start-up
        _check_positive(self.startup_current, "startup_current", "current")
        _check_number(self.release_fraction, "release_fraction", "value")
        if not 0 < self.release_fraction < 1:
            fraction = self.release_fraction
            raise SpecError("release_fraction", f"must lie between 0 and 1, not {fraction}")
