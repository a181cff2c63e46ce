* bandgap_core.spice
* Written by seawall.netlist from bandgap/sizing.json. Do not edit.

.subckt bandgap_core VA VB VBG VSS
XM1 VA VA VSS VSS sg13_hv_nmos w=50u l=1u ng=5
XM2_1 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_2 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_3 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_4 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_5 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_6 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_7 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XM2_8 NPAIR NPAIR VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_1 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_2 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_3 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_4 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_5 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_6 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_7 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_8 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_9 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_10 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_11 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_12 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_13 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_14 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_15 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD_16 VSS VSS VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5
XMD3_1 VSS VSS VSS VSS sg13_hv_nmos w=130u l=2u ng=13
XM3_1 NCTAT NCTAT VSS VSS sg13_hv_nmos w=130u l=2u ng=13
XMD3_2 VSS VSS VSS VSS sg13_hv_nmos w=130u l=2u ng=13
XRD_1 VSS VSS VSS rppd w=1u l=20.31u b=0
XR1_1 NPAIR R1_1 VSS rppd w=1u l=20.31u b=0
XR1_2 R1_2 R1_1 VSS rppd w=1u l=20.31u b=0
XR1_3 R1_2 R1_3 VSS rppd w=1u l=20.31u b=0
XR1_4 R1_4 R1_3 VSS rppd w=1u l=20.31u b=0
XR1_5 R1_4 R1_5 VSS rppd w=1u l=20.31u b=0
XR1_6 R1_6 R1_5 VSS rppd w=1u l=20.31u b=0
XR1_7 R1_6 R1_7 VSS rppd w=1u l=20.31u b=0
XR1_8 R1_8 R1_7 VSS rppd w=1u l=20.31u b=0
XR1_9 R1_8 R1_9 VSS rppd w=1u l=20.31u b=0
XR1_10 R1_10 R1_9 VSS rppd w=1u l=20.31u b=0
XR1_11 R1_10 R1_11 VSS rppd w=1u l=20.31u b=0
XR1_12 R1_12 R1_11 VSS rppd w=1u l=20.31u b=0
XR1_13 R1_12 VB VSS rppd w=1u l=20.31u b=0
XR2_1 NCTAT R2_1 VSS rppd w=1u l=20.31u b=0
XR2_2 R2_2 R2_1 VSS rppd w=1u l=20.31u b=0
XR2_3 R2_2 R2_3 VSS rppd w=1u l=20.31u b=0
XR2_4 R2_4 R2_3 VSS rppd w=1u l=20.31u b=0
XR2_5 R2_4 R2_5 VSS rppd w=1u l=20.31u b=0
XR2_6 R2_6 R2_5 VSS rppd w=1u l=20.31u b=0
XR2_7 R2_6 R2_7 VSS rppd w=1u l=20.31u b=0
XR2_8 R2_8 R2_7 VSS rppd w=1u l=20.31u b=0
XR2_9 R2_8 R2_9 VSS rppd w=1u l=20.31u b=0
XR2_10 R2_10 R2_9 VSS rppd w=1u l=20.31u b=0
XR2_11 R2_10 R2_11 VSS rppd w=1u l=20.31u b=0
XR2_12 R2_12 R2_11 VSS rppd w=1u l=20.31u b=0
XR2_13 R2_12 R2_13 VSS rppd w=1u l=20.31u b=0
XR2_14 R2_14 R2_13 VSS rppd w=1u l=20.31u b=0
XR2_15 R2_14 R2_15 VSS rppd w=1u l=20.31u b=0
XR2_16 R2_16 R2_15 VSS rppd w=1u l=20.31u b=0
XR2_17 R2_16 R2_17 VSS rppd w=1u l=20.31u b=0
XR2_18 R2_18 R2_17 VSS rppd w=1u l=20.31u b=0
XR2_19 R2_18 R2_19 VSS rppd w=1u l=20.31u b=0
XR2_20 R2_20 R2_19 VSS rppd w=1u l=20.31u b=0
XR2_21 R2_20 R2_21 VSS rppd w=1u l=20.31u b=0
XR2_22 R2_22 R2_21 VSS rppd w=1u l=20.31u b=0
XR2_23 R2_22 R2_23 VSS rppd w=1u l=20.31u b=0
XR2_24 R2_24 R2_23 VSS rppd w=1u l=20.31u b=0
XR2_25 R2_24 R2_25 VSS rppd w=1u l=20.31u b=0
XR2_26 R2_26 R2_25 VSS rppd w=1u l=20.31u b=0
XR2_27 R2_26 R2_27 VSS rppd w=1u l=20.31u b=0
XR2_28 R2_28 R2_27 VSS rppd w=1u l=20.31u b=0
XR2_29 R2_28 R2_29 VSS rppd w=1u l=20.31u b=0
XR2_30 R2_30 R2_29 VSS rppd w=1u l=20.31u b=0
XR2_31 R2_30 R2_31 VSS rppd w=1u l=20.31u b=0
XR2_32 R2_32 R2_31 VSS rppd w=1u l=20.31u b=0
XR2_33 R2_32 R2_33 VSS rppd w=1u l=20.31u b=0
XR2_34 R2_34 R2_33 VSS rppd w=1u l=20.31u b=0
XR2_35 R2_34 R2_35 VSS rppd w=1u l=20.31u b=0
XR2_36 R2_36 R2_35 VSS rppd w=1u l=20.31u b=0
XR2_37 R2_36 R2_37 VSS rppd w=1u l=20.31u b=0
XR2_38 R2_38 R2_37 VSS rppd w=1u l=20.31u b=0
XR2_39 R2_38 R2_39 VSS rppd w=1u l=20.31u b=0
XR2_40 R2_40 R2_39 VSS rppd w=1u l=20.31u b=0
XR2_41 R2_40 R2_41 VSS rppd w=1u l=20.31u b=0
XR2_42 R2_42 R2_41 VSS rppd w=1u l=20.31u b=0
XR2_43 R2_42 R2_43 VSS rppd w=1u l=20.31u b=0
XR2_44 R2_44 R2_43 VSS rppd w=1u l=20.31u b=0
XR2_45 R2_44 R2_45 VSS rppd w=1u l=20.31u b=0
XR2_46 R2_46 R2_45 VSS rppd w=1u l=20.31u b=0
XR2_47 R2_46 R2_47 VSS rppd w=1u l=20.31u b=0
XR2_48 R2_48 R2_47 VSS rppd w=1u l=20.31u b=0
XR2_49 R2_48 R2_49 VSS rppd w=1u l=20.31u b=0
XR2_50 R2_50 R2_49 VSS rppd w=1u l=20.31u b=0
XR2_51 R2_50 R2_51 VSS rppd w=1u l=20.31u b=0
XR2_52 R2_52 R2_51 VSS rppd w=1u l=20.31u b=0
XR2_53 R2_52 R2_53 VSS rppd w=1u l=20.31u b=0
XR2_54 R2_54 R2_53 VSS rppd w=1u l=20.31u b=0
XR2_55 R2_54 R2_55 VSS rppd w=1u l=20.31u b=0
XR2_56 R2_56 R2_55 VSS rppd w=1u l=20.31u b=0
XR2_57 R2_56 R2_57 VSS rppd w=1u l=20.31u b=0
XR2_58 R2_58 R2_57 VSS rppd w=1u l=20.31u b=0
XR2_59 R2_58 R2_59 VSS rppd w=1u l=20.31u b=0
XR2_60 R2_60 R2_59 VSS rppd w=1u l=20.31u b=0
XR2_61 R2_60 R2_61 VSS rppd w=1u l=20.31u b=0
XR2_62 R2_62 R2_61 VSS rppd w=1u l=20.31u b=0
XR2_63 R2_62 R2_63 VSS rppd w=1u l=20.31u b=0
XR2_64 R2_64 R2_63 VSS rppd w=1u l=20.31u b=0
XR2_65 R2_64 R2_65 VSS rppd w=1u l=20.31u b=0
XR2_66 R2_66 R2_65 VSS rppd w=1u l=20.31u b=0
XR2_67 R2_66 R2_67 VSS rppd w=1u l=20.31u b=0
XR2_68 R2_68 R2_67 VSS rppd w=1u l=20.31u b=0
XR2_69 R2_68 R2_69 VSS rppd w=1u l=20.31u b=0
XR2_70 R2_70 R2_69 VSS rppd w=1u l=20.31u b=0
XR2_71 R2_70 R2_71 VSS rppd w=1u l=20.31u b=0
XR2_72 R2_72 R2_71 VSS rppd w=1u l=20.31u b=0
XR2_73 R2_72 VBG VSS rppd w=1u l=20.31u b=0
XRD_2 VSS VSS VSS rppd w=1u l=20.31u b=0
.ends bandgap_core
