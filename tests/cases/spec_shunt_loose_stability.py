# ---------------------------------------------------------------------------
# spec_shunt_loose_stability.py   shunt spec with phase margin below the lock
# ---------------------------------------------------------------------------

from seawall.spec import Quantity, Range, ShuntSpec, Target


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

# binding rows, the stability row 1 deg below its lock
TARGETS = (
    Target("regulation",          "%",   max=1),
    Target("regulation_mismatch", "%",   max=1),
    Target("stability",           "deg", min=44),
)


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

SPEC = ShuntSpec(
    name          = "shunt",
    kit           = "ihp-sg13g2",
    topology      = "shunt_regulator",
    reference     = "bandgap",

    # The module makes its own supply. The corners' supplies are those of the
    # bandgap that VOUT feeds.
    supply        = Range(2.7, 3.3, 3.6, "V"),
    temperature   = Range(-40, 27, 120, "C"),
    targets       = TARGETS,

    # set point and range of use
    vout          = Quantity(3.3, "V"),
    vref          = Quantity(350, "mV"),
    input_current = Range(1, 1, 10, "mA"),
    load          = Range(10, 10, 10_000_000, "pF"),

    # feedback divider units
    divider_width  = Quantity(2, "um"),
    divider_length = Quantity(20, "um"),

    # shunt device, in weak inversion at 1 mA so that its gm sets the second
    # pole at the 10 uF end
    shunt_length       = Quantity(0.45, "um"),
    shunt_gm_id        = Quantity(22, "1/V"),
    shunt_unit_width   = Quantity(100, "um"),
    shunt_unit_fingers = 10,
    gate_margin        = Quantity(0.1, "V"),

    # error amplifier, its pair in the n-well on VOUT
    pair_width     = Quantity(60, "um"),
    pair_length    = Quantity(8, "um"),
    load_width     = Quantity(80, "um"),
    load_length    = Quantity(8, "um"),
    amplifier_gain = 300.0,
    compensation   = Quantity(20, "pF"),
    unity_fraction = 0.7,
    bias_current   = Quantity(0.5, "uA"),

    # regulation budget at VOUT, random lines at random_sigmas
    offset_budget = Quantity(0.5, "mV"),
    static_budget = Quantity(4, "mV"),
    load_budget   = Quantity(5, "mV"),
    random_sigmas = 4.0,

    # start-up
    ready_level  = Quantity(1.55, "V"),
    hold_current = Quantity(10, "uA"),
    clamp_diodes = 2,
    clamp_width  = Quantity(8, "um"),
    clamp_length = Quantity(1, "um"),
    clamp_margin = Quantity(0.1, "V"),
)
