* bandgap line bench
* ---------------------------------------------------------------------------
* line.sp   VREF span over the supply range
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap

* the working operating point, away from the state without current
.nodeset v(xdut.GATE)={2.7 - 0.8}

.control
dc VDD 2.7 3.6 0.05
let line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print line_mv
.endc
.end
