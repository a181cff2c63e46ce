* bandgap loop step bench
* ---------------------------------------------------------------------------
* step.sp   overshoot of VB - VA after a current step into the gate line
* ---------------------------------------------------------------------------

VDD vdd 0 {vdd}
XDUT vdd 0 vref bandgap

* the working operating point, away from the state without current
.nodeset v(xdut.GATE)={vdd - 0.8}

* 5 nA into the gate line moves VB - VA by about 0.3 mV, far inside the
* linear range of the input pair. Halving the step moved the overshoot by
* less than 0.2 % of itself on a loop near 42 degrees of margin.
ISTEP 0 xdut.GATE dc 0 pulse(0 5n 1u 10n 10n 1 2)

.control
tran 20n 13u 0 20n
let split = v(xdut.VB) - v(xdut.VA)

* step and excursion, the split holding its dc value until the step at 1 us
let index = vector(length(time))
let start = vecmax((time le 1u) * index)
let before = split[$&start]
let final = split[length(split) - 1]
let step = final - before
if step < 0
  let excursion = final - vecmin(split)
else
  let excursion = vecmax(split) - final
end
let overshoot_pct = 100 * excursion / abs(step)
print overshoot_pct
.endc
.end
