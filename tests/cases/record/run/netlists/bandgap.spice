* bandgap, stand-in of Magic's extraction for the record case
.subckt bandgap VDD VSS VREF
X0 va va VSS VSS sg13_hv_nmos w=50u l=1u
X1 d1 gate VDD VDD sg13_hv_pmos w=16.35u l=4u
X2 VREF vbg VSS rppd w=0.5u l=50u
Rw0 va va__a_10_20n0 20.0
Cw0 va__a_10_20n0 VSS 40f
Cw1 VREF__label6xn0 VSS 35f
Cw2 VDD__label4xn1 gate__a_5_5n1 15f
Cw3 vbg vb 10f
.ends
