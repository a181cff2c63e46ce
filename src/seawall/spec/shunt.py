# ---------------------------------------------------------------------------
# shunt.py   typed specification of the shunt regulator module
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

SHUNT_TOPOLOGIES = ("shunt_regulator",)


def _check_span(value, field, dimension):
    _check_value(value, field, Range)
    value.check(field, dimension)
    if value.min <= 0:
        raise SpecError(field, f"min must be above zero, not {value.min:g} {value.unit}")


def _check_fraction(value, field):
    _check_number(value, field, "value")
    if not 0 < value < 1:
        raise SpecError(field, f"must lie between 0 and 1, not {value}")


@dataclass(frozen=True)
class ShuntSpec:
    """Specification of a shunt regulator module fed by a bandgap of the project."""

    name:              str      = _UNSET
    kit:               str      = _UNSET
    topology:          str      = _UNSET
    reference:         str      = _UNSET
    supply:            Range    = _UNSET
    temperature:       Range    = _UNSET
    targets:           tuple    = _UNSET
    vout:              Quantity = _UNSET
    vref:              Quantity = _UNSET
    input_current:     Range    = _UNSET
    load:              Range    = _UNSET
    divider_width:     Quantity = _UNSET
    divider_length:    Quantity = _UNSET
    shunt_length:      Quantity = _UNSET
    shunt_gm_id:       Quantity = _UNSET
    shunt_unit_width:  Quantity = _UNSET
    shunt_unit_fingers: int     = _UNSET
    gate_margin:       Quantity = _UNSET
    pair_width:        Quantity = _UNSET
    pair_length:       Quantity = _UNSET
    load_width:        Quantity = _UNSET
    load_length:       Quantity = _UNSET
    amplifier_gain:    float    = _UNSET
    compensation:      Quantity = _UNSET
    unity_fraction:    float    = _UNSET
    bias_current:      Quantity = _UNSET
    offset_budget:     Quantity = _UNSET
    static_budget:     Quantity = _UNSET
    load_budget:       Quantity = _UNSET
    random_sigmas:     float    = _UNSET
    ready_level:       Quantity = _UNSET
    hold_current:      Quantity = _UNSET
    clamp_diodes:      int      = _UNSET
    clamp_width:       Quantity = _UNSET
    clamp_length:      Quantity = _UNSET
    clamp_margin:      Quantity = _UNSET

    def __post_init__(self):
        for item in fields(self):
            if getattr(self, item.name) is _UNSET:
                raise SpecError(item.name, "is missing")

        # The name also picks signoff/<name>.limits.toml, so it may not carry a path.
        _check_text(self.name, "name")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.name):
            raise SpecError("name", f"{self.name!r} may hold only lower-case letters, digits and _")
        _check_choice(self.kit, "kit", KITS)
        _check_choice(self.topology, "topology", SHUNT_TOPOLOGIES)
        _check_text(self.reference, "reference")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.reference):
            raise SpecError("reference", f"{self.reference!r} is no block name")

        # operating conditions
        _check_value(self.supply, "supply", Range)
        self.supply.check("supply", "voltage")
        _check_value(self.temperature, "temperature", Range)
        self.temperature.check("temperature", "temperature")
        _check_targets(self.targets, "targets")

        # set point and its range of use
        _check_positive(self.vout, "vout", "voltage")
        _check_positive(self.vref, "vref", "voltage")
        if self.vref.si >= self.vout.si:
            raise SpecError("vref", f"{self.vref} is not below the set point of {self.vout}")
        _check_span(self.input_current, "input_current", "current")
        _check_span(self.load, "load", "capacitance")

        # divider and shunt device
        for name in ("divider_width", "divider_length", "shunt_length", "shunt_unit_width",
                     "pair_width", "pair_length", "load_width", "load_length", "clamp_width", "clamp_length"):
            _check_positive(getattr(self, name), name, "length")
        _check_positive(self.shunt_gm_id, "shunt_gm_id", "efficiency")
        _check_count(self.shunt_unit_fingers, "shunt_unit_fingers", 1)
        _check_positive(self.gate_margin, "gate_margin", "voltage")

        # error amplifier and compensation
        _check_number(self.amplifier_gain, "amplifier_gain", "value")
        if self.amplifier_gain <= 1:
            raise SpecError("amplifier_gain", f"must be above 1, not {self.amplifier_gain}")
        _check_positive(self.compensation, "compensation", "capacitance")
        _check_fraction(self.unity_fraction, "unity_fraction")
        _check_positive(self.bias_current, "bias_current", "current")

        # regulation budget
        for name in ("offset_budget", "static_budget", "load_budget"):
            _check_positive(getattr(self, name), name, "voltage")
        _check_number(self.random_sigmas, "random_sigmas", "value")
        if self.random_sigmas < 1:
            raise SpecError("random_sigmas", f"must be at least 1, not {self.random_sigmas}")

        # start-up
        _check_positive(self.ready_level, "ready_level", "voltage")
        if not self.vref.si < self.ready_level.si < self.vout.si:
            raise SpecError("ready_level", f"{self.ready_level} does not lie between {self.vref} and {self.vout}")
        _check_positive(self.hold_current, "hold_current", "current")
        _check_count(self.clamp_diodes, "clamp_diodes", 1)
        _check_positive(self.clamp_margin, "clamp_margin", "voltage")
