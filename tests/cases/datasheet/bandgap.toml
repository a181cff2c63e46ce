# ---------------------------------------------------------------------------
# bandgap.toml   configuration of the datasheet case at three corners
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/bandgap.limits.toml"

[[cell]]
name  = "bandgap"
ports = "VDD VSS VREF"
