# ---------------------------------------------------------------------------
# bandgap.py   specification of the all-MOS bandgap reference
# ---------------------------------------------------------------------------

from seawall.spec import BandgapSpec, Quantity, Range, Target


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

# binding rows at their locked bounds
TARGETS = (
    Target("vref",    "mV", min=330, max=370),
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
    diode_fingers  = 4,
    ctat_units     = 1,

    # short units of M2
    # Their threshold moves more over the process sections than that of M1,
    # so the pair difference falls where VGS3 rises and takes out most of
    # the threshold spread of VREF.
    large_length   = Quantity(0.6, "um"),

    # output divider and unit resistor
    # Thirteen R1 segments let an odd R2 count land within 0.5 % of the
    # zero-slope ratio, where seven leave it 1.6 % short.
    divider_share  = 0.1,
    vref           = Quantity(350, "mV"),
    resistor_width = Quantity(1, "um"),
    r1_segments    = 13,

    # divider segments
    # rhigh has about five times the sheet of rppd, and the ratio of like
    # units keeps VREF off its larger spread and temperature law.
    divider_model  = "rhigh",
    divider_width  = Quantity(0.5, "um"),
    divider_length = Quantity(50, "um"),

    # mirrors and amplifier
    mirror_length  = Quantity(4, "um"),
    mirror_gm_id   = Quantity(12, "1/V"),
    sink_length    = Quantity(8, "um"),
    sink_gm_id     = Quantity(8, "1/V"),
    pair_length    = Quantity(4, "um"),
    pair_gm_id     = Quantity(16, "1/V"),
    amplifier_gain = Quantity(56, "dB"),
    compensation   = Quantity(5, "pF"),

    # start-up
    startup_current  = Quantity(0.5, "uA"),
    release_fraction = 0.4,
)
