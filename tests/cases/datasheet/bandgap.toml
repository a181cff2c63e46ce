# ---------------------------------------------------------------------------
# bandgap.toml   configuration of the datasheet case at three corners
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/bandgap.limits.toml"

[[cell]]
name  = "bandgap"
ports = "VDD VSS VREF"

[[spec]]
name    = "loop_overshoot"
figure  = "step.overshoot_pct"
max     = 28
unit    = "%"
about   = "overshoot of VB - VA after a current step into the gate line"
stretch = true
