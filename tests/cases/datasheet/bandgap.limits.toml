# ---------------------------------------------------------------------------
# bandgap.limits.toml   rows and corners of the datasheet case
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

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

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 120
res     = "bcs"
cap     = "bcs"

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
name   = "line"
figure = "line.line_mv"
max    = 5
unit   = "mV"
about  = "VREF span for VDD from 2.7 V to 3.6 V"

[[spec]]
name   = "psrr"
figure = "ac.psrr_db"
min    = 50
unit   = "dB"
about  = "least PSRR of VREF from 1 Hz to 10 kHz"

[[spec]]
name   = "idd"
figure = "dc.idd_ua"
max    = 30
unit   = "uA"
about  = "supply current at VDD = 3.6 V"
at     = {vdd = 3.6}

[[spec]]
name    = "psrr_1meg"
figure  = "ac.psrr_1meg_db"
min     = 30
unit    = "dB"
about   = "PSRR of VREF at 1 MHz"
stretch = true

[[spec]]
name      = "mismatch"
figure    = "dc.vref_mv"
max       = 10
unit      = "mV"
about     = "sigma of VREF over mismatch samples at 27 C"
at        = {temp = 27}
samples   = 6
statistic = "sigma"
stretch   = true

[[spec]]
name    = "area"
figure  = "bandgap.area_um2"
max     = 40000
unit    = "um2"
about   = "bounding box of the block"
stretch = true
