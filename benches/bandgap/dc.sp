* bandgap dc bench
* ---------------------------------------------------------------------------
* dc.sp   VREF and supply current of the bandgap
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap

.control
op
let vref_mv = v(vref) * 1000
let idd_ua = -i(vdd) * 1e6
print vref_mv idd_ua
.endc
.end
