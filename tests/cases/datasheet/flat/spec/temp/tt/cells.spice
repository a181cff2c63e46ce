* The cells of bench temp
* bandgap, a stand-in of one current source and two resistors without temperature coefficients
.subckt bandgap VDD VSS VREF
I1 VSS VREF 350u
R1 VREF VSS 1k
R2 VDD VREF 1meg
.ends bandgap
