* bandgap supply rejection bench
* ---------------------------------------------------------------------------
* ac.sp   PSRR of VREF to 10 kHz and at 1 MHz
* ---------------------------------------------------------------------------

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref bandgap

* the working operating point, away from the state without current
.nodeset v(xdut.GATE)={vdd - 0.8}

.control
ac dec 20 1 10k
let psrr_db = -vecmax(db(v(vref)))
print psrr_db

ac lin 1 1meg 1meg
let psrr_1meg_db = -db(v(vref))
print psrr_1meg_db
.endc
.end
