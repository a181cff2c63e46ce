* bandgap.kpex.spice, stand-in of three devices for the record case
.subckt bandgap VDD VSS VREF
XM1 VA VA VSS VSS sg13_hv_nmos w=50u l=1u
XMP1 D1 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u
XR1 VREF VBG VSS rppd w=0.5u l=50u
R1 VA VA.n1 12.5
R2 VREF VREF.n1 3.1
C1 VA VSS 10f
C2 VREF.n1.Metal1 VSS 20f
C3 VDD.n1.Metal4 GATE.n2.Metal3 4f
C4 VBG VB 1f
.ends bandgap
