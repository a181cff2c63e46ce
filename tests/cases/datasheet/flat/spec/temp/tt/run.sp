* run at tt, 3.3 V, 27 C
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap
.control
dc temp -40 120 5
let drift_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print drift_mv
.endc
.end
