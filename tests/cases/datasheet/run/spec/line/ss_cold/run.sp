* run at ss_cold, 2.7 V, -40 C
.option seed=1
.temp -40
.param vdd=2.7
.include cells.spice
VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap
.control
dc VDD 2.7 3.6 0.05
let line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print line_mv
.endc
.end
