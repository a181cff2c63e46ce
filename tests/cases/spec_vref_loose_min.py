# ---------------------------------------------------------------------------
# spec_vref_loose_min.py   bandgap spec with VREF min below the lock
# ---------------------------------------------------------------------------

from seawall.spec import BandgapSpec, Quantity, Range, Target


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

# binding rows
TARGETS = (
    Target("vref",    "mV", min=320, max=370),
    Target("drift",   "mV",          max=12),
    Target("line",    "mV",          max=5),
    Target("psrr",    "dB", min=50),
    Target("idd",     "uA",          max=30),
    Target("startup", "us",          max=50),
)


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

SPEC = BandgapSpec(
    name           = "bandgap",
    kit            = "ihp-sg13g2",
    topology       = "all_mos_bandgap",
    supply         = Range(2.7, 3.3, 3.6, "V"),
    temperature    = Range(-40, 27, 120, "C"),
    targets        = TARGETS,

    # core
    diode_ratio    = 8,
    branch_current = Quantity(1, "uA"),
    diode_width    = Quantity(40, "um"),
    diode_length   = Quantity(1, "um"),
    large_length   = Quantity(1, "um"),
    diode_fingers  = 4,
    ctat_units     = 1,

    # output divider
    divider_share  = 0.1,
    vref           = Quantity(350, "mV"),
    resistor_width = Quantity(1, "um"),
    r1_segments    = 13,

    # divider segments
    divider_model  = "rhigh",
    divider_width  = Quantity(0.5, "um"),
    divider_length = Quantity(50, "um"),

    # mirrors and amplifier
    mirror_length  = Quantity(4, "um"),
    mirror_gm_id   = Quantity(12, "1/V"),
    sink_length    = Quantity(4, "um"),
    sink_gm_id     = Quantity(8, "1/V"),
    pair_length    = Quantity(2, "um"),
    pair_gm_id     = Quantity(16, "1/V"),
    amplifier_gain = Quantity(56, "dB"),
    compensation   = Quantity(5, "pF"),

    # start-up
    startup_current  = Quantity(0.5, "uA"),
    release_fraction = 0.4,
)
