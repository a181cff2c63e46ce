* bandgap dc bench
* ---------------------------------------------------------------------------
* dc.sp   VREF and supply current of the bandgap
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap

* the working operating point, away from the state without current
.nodeset v(xdut.GATE)={vdd - 0.8}

.control
op
let vref_mv = v(vref) * 1000
let idd_ua = -i(vdd) * 1e6
print vref_mv idd_ua
.endc
.end
