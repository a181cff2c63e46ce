* bandgap start-up bench
* ---------------------------------------------------------------------------
* tran.sp   settling of VREF after a supply ramp
* ---------------------------------------------------------------------------

* The ramp sets the supply from 0 V at time zero, and its dc value sets the
* working operating point that the settling is measured against.
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
XDUT vdd 0 vref bandgap
.nodeset v(xdut.GATE)={vdd - 0.8}

.control
op
let working = v(vref)
set working = $&working

* settled from the sample after the last one outside the 1 % band, or the
* stop time when VREF is still outside it at the end
tran 10n 100u 0 50n
let outside = abs(v(vref) - $working) gt (0.01 * $working)
let index = vector(length(time))
let last = vecmax(outside * index)
let final = length(time) - 1
if last < final
  let next = last + 1
  let settle_us = time[$&next] * 1e6
else
  let settle_us = time[$&final] * 1e6
end
print settle_us
.endc
.end
