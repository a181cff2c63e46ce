* bandgap digital noise bench
* ---------------------------------------------------------------------------
* ripple.sp   VREF while a buffer chain toggles on shared ground
* ---------------------------------------------------------------------------

* The chain, the kit's sg13g2_buf_4 that signoff takes from the kit's netlist,
* runs from its own 1.2 V supply and returns through the
* bandgap's ground pin, which reaches ground through 2 ohm.
VDD vdd 0 {vdd}
XDUT vdd shared vref bandgap
RSHARED shared 0 2

VLOGIC logic 0 1.2
VTOGGLE chain0 shared pulse(0 1.2 0 100p 100p 4.9n 10n)
XB1 chain1 chain0 logic shared sg13g2_buf_4
XB2 chain2 chain1 logic shared sg13g2_buf_4
XB3 chain3 chain2 logic shared sg13g2_buf_4
XB4 chain4 chain3 logic shared sg13g2_buf_4
XB5 chain5 chain4 logic shared sg13g2_buf_4
XB6 chain6 chain5 logic shared sg13g2_buf_4
XB7 chain7 chain6 logic shared sg13g2_buf_4
XB8 chain8 chain7 logic shared sg13g2_buf_4
XB9 chain9 chain8 logic shared sg13g2_buf_4
XB10 chain10 chain9 logic shared sg13g2_buf_4
XB11 chain11 chain10 logic shared sg13g2_buf_4
XB12 chain12 chain11 logic shared sg13g2_buf_4
XB13 chain13 chain12 logic shared sg13g2_buf_4
XB14 chain14 chain13 logic shared sg13g2_buf_4
XB15 chain15 chain14 logic shared sg13g2_buf_4
XB16 chain16 chain15 logic shared sg13g2_buf_4
CLOAD chain16 shared 50f
.nodeset v(xdut.GATE)={vdd - 0.8}

.control
tran 20p 600n 0 50p
meas tran high max v(vref) from=200n to=600n
meas tran low min v(vref) from=200n to=600n
let excursion_mv = (high - low) * 1000
print excursion_mv
.endc
.end
