# ---------------------------------------------------------------------------
# bandgap.toml   stand-in configuration of two corners for the record case
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 2.7
temp    = -40
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "vref"
figure = "dc.vref_mv"
min    = 330
max    = 370
unit   = "mV"
about  = "VREF at 27 C"
at     = {temp = 27}

[[spec]]
name   = "drift"
figure = "temp.drift_mv"
max    = 12
unit   = "mV"
about  = "VREF span from -40 C to 120 C"

[[spec]]
name      = "mismatch"
figure    = "dc.vref_mv"
max       = 10
unit      = "mV"
about     = "sigma of VREF over mismatch samples at 27 C"
at        = {temp = 27}
samples   = 30
statistic = "sigma"
stretch   = true

[[spec]]
name    = "area"
figure  = "bandgap.area_um2"
max     = 40000
unit    = "um2"
about   = "bounding box of the block"
stretch = true

[[cell]]
name  = "bandgap_core"
ports = "VA VB VBG VSS"

[[cell]]
name  = "bandgap"
ports = "VDD VSS VREF"
