* run at ff_hot, 3.6 V, 120 C
.option seed=1
.temp 120
.param vdd=3.6
.include cells.spice
VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap
.control
dc VDD 2.7 3.6 0.05
let line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print line_mv
.endc
.end
