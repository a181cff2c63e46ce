# ---------------------------------------------------------------------------
# bandgap.unknown_row.toml   datasheet case with a row it cannot resolve
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/bandgap.limits.toml"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 60
unit   = "dB"
about  = "open-loop gain of the amplifier"

[[cell]]
name  = "bandgap"
ports = "VDD VSS VREF"
