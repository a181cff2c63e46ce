* shunt regulator module loop bench
* ---------------------------------------------------------------------------
* loop.sp   loop gain by a Tian probe between GDRV and GSH
* ---------------------------------------------------------------------------

IIN 0 vout dc {iin}
CL vout 0 {cload}
XDUT vout 0 gdrv gsh shunt

* Tian probe: a voltage source in series and a current into the gate side
VI gsh gdrv dc 0 ac 0
II 0 gsh dc 0 ac 0

* nodesets of the working point that the module reaches by its own start
.include $ROOT/build/shunt/shunt.nodesets.spice
.options reltol=1e-5

.control
* voltage injection, then current injection
alter vi acmag = 1
ac dec 5 1m 100g
let v_voltage = v(gsh)
let i_voltage = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 5 1m 100g
let v_current = v(gsh)
let i_current = i(vi)

* return ratio of the loop, the DC gain and the margin at the last unity crossing
let loop = -1 / (1 - 1 / (2 * (ac1.i_voltage * v_current - ac1.v_voltage * i_current) + ac1.v_voltage + i_current))
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac loop_gain_db find gain_db at=1m
meas ac unity_hz when gain_db=0 fall=last
meas ac phase_at_unity find phase_deg when gain_db=0 fall=last
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg
.endc
.end
