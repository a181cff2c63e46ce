* stand-in of Magic's extraction of bandgap for the record case
.subckt bandgap VDD VSS VREF
X0 VA VA VSS VSS sg13_hv_nmos w=50u l=1u
X1 D1 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u
X2 VREF VBG VSS rppd w=0.5u l=50u
R0 VA VA.n1 20.0
C0 VA VSS 40f
C1 VREF VSS 35f
C2 VDD VSS 25f
.ends
