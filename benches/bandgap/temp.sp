* bandgap temperature bench
* ---------------------------------------------------------------------------
* temp.sp   VREF span from -40 C to 120 C
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap

* the working operating point, away from the state without current
.nodeset v(xdut.GATE)={vdd - 0.8}

* a tight reltol, as in the model decks, keeps the stopping error of Newton out
* of the drift at the cost of a few more iterations
.options reltol=1e-5

.control
dc temp -40 120 5
let drift_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print drift_mv
.endc
.end
