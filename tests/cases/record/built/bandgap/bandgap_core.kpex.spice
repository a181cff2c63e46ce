* bandgap_core.kpex.spice, stand-in of two devices for the record case
.subckt bandgap_core VA VB VBG VSS
XM1 VA VA VSS VSS sg13_hv_nmos w=50u l=1u
XM3 VBG VBG VSS VSS sg13_hv_nmos w=130u l=2u
R1 VA VA_1 12.5
C1 VA VSS 1.5f
C2 VB VSS 2.5f
C3 VBG VSS 0.25f
.ends bandgap_core
