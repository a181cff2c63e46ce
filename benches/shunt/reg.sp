* shunt regulator module regulation bench
* ---------------------------------------------------------------------------
* reg.sp   deviation of VOUT over the input current range
* ---------------------------------------------------------------------------

.param iin=1m
IIN 0 vout dc {iin}
XDUT vout 0 gdrv gsh shunt
VJOIN gdrv gsh 0

* Newton finds the working point of the ready logic only from close by, so
* the nodesets are those that the module reaches by its own start.
.include $ROOT/build/shunt/shunt.nodesets.spice

* the closed loop gain of about 80 dB needs a tight reltol to place VOUT within microvolts
.options reltol=1e-5

.control
dc iin 1m 10m 0.25m

* the set point is the specification's gain times VREF at 1 mA
let last = length(v(vout)) - 1
let setpoint = 9.4286 * v(xdut.vref)[0]
let regulation_pct = 100 * vecmax(abs(v(vout) - setpoint)) / setpoint
let load_line_mv = 1000 * (v(vout)[last] - v(vout)[0])
let vref_change_mv = 1000 * (vecmax(v(xdut.vref)) - vecmin(v(xdut.vref)))
print regulation_pct load_line_mv vref_change_mv
.endc
.end
