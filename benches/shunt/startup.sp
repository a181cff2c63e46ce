* shunt regulator module start-up bench
* ---------------------------------------------------------------------------
* startup.sp   peak and final VOUT after a step of input current
* ---------------------------------------------------------------------------

IIN 0 vout dc 0 pwl(0 0 1u {iin})
CL vout 0 {cload}
XDUT vout 0 gdrv gsh shunt
VJOIN gdrv gsh 0

* The bandgap's start under a slowly rising supply stops ngspice with a
* timestep too small unless the step stays under about 200 ns. A train of
* breakpoints covers the first 100 us, in which 10 pF charges, and the step
* limit is held low over the whole charge of 10 uF at the cold corner, whose
* bandgap needs it, where 5 us served at every hot and typical run.
VTICK tick 0 pulse(0 1 0 10n 10n 40n 100n 1000)
RTICK tick 0 1k
VSTOP stop 0 {cload > 1n ? (iin > 5m ? 12m : 50m) : 8m}
RSTOP stop 0 1k
VSTEP step 0 {cload > 1n ? (vdd < 3 ? (iin > 5m ? 0.5u : 1u) : 5u) : 5u}
RSTEP step 0 1k

* Gear integration, since the trapezoidal rule lost its step to 6e-19 s at
* VOUT near 1.53 V in the cold 10 uF and 10 mA run, where the bandgap starts
* inside the module.
.option method=gear

.control
let stop_time = @vstop[dc]
let step_limit = @vstep[dc]
tran 1u $&stop_time 0 $&step_limit

* the set point is the specification's gain times VREF at the end
let last = length(time) - 1
let setpoint = 9.4286 * v(xdut.vref)[last]
let peak_v = vecmax(v(vout))
let settle_pct = 100 * abs(v(vout)[last] - setpoint) / setpoint
print peak_v settle_pct
.endc
.end
