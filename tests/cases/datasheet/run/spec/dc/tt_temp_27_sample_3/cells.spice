* The cells of bench dc
* bandgap, a stand-in of one current source and two resistors
.subckt bandgap VDD VSS VREF
I1 VSS VREF 350u
R1 VREF VSS 1k tc1=2e-5 tc2=-4e-7
R2 VDD VREF 1meg
.ends bandgap
