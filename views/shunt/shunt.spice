* shunt.spice
* Written by seawall.netlist from shunt/sizing.json. Do not edit.

.subckt bandgap VDD VSS VREF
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
XMP1 D1 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMC1 VA VCP D1 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMP2 D2 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMC2 VB VCP D2 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMP3 D3 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMC3 VBG VCP D3 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPT_1 DT GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMCT_1 TAIL VCP DT VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPT_2 DT GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMCT_2 TAIL VCP DT VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMI1 F1 VA TAIL TAIL sg13_hv_pmos w=40.9u l=4u ng=5
XMI2 F2 VB TAIL TAIL sg13_hv_pmos w=40.9u l=4u ng=5
XMN1_1 F1 VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMN1_2 F1 VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMN2_1 F2 VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMN2_2 F2 VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMNC1 GATE VCN F1 VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMNC2 X2 VCN F2 VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMPL1 PL1 X2 VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPC1 GATE VCP PL1 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPL2 PL2 X2 VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPC2 X2 VCP PL2 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMPB1 VBN GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMNB VBN VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMPB2 DB2 GATE VDD VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMCB2 VCN VCP DB2 VDD sg13_hv_pmos w=16.35u l=4u ng=2
XMNCB1 VCN VCN NCM VSS sg13_hv_nmos w=7.1u l=8u ng=2
XMNCB2 NCM NCM VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMNS VCP VBN VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMBP VCP VCP VDD VDD sg13_hv_pmos w=1.35u l=4u ng=1
XRSU_1 VDD RSU_1 VSS rhigh w=0.5u l=50u b=0
XRSU_2 RSU_1 RSU_2 VSS rhigh w=0.5u l=50u b=0
XRSU_3 RSU_2 RSU_3 VSS rhigh w=0.5u l=50u b=0
XRSU_4 RSU_3 RSU_4 VSS rhigh w=0.5u l=50u b=0
XRSU_5 RSU_4 RSU_5 VSS rhigh w=0.5u l=50u b=0
XRSU_6 RSU_5 RSU_6 VSS rhigh w=0.5u l=50u b=0
XRSU_7 RSU_6 RSU_7 VSS rhigh w=0.5u l=50u b=0
XRSU_8 RSU_7 RSU_8 VSS rhigh w=0.5u l=50u b=0
XRSU_9 RSU_8 RSU_9 VSS rhigh w=0.5u l=50u b=0
XRSU_10 RSU_9 RSU_10 VSS rhigh w=0.5u l=50u b=0
XRSU_11 RSU_10 RSU_11 VSS rhigh w=0.5u l=50u b=0
XRSU_12 RSU_11 RSU_12 VSS rhigh w=0.5u l=50u b=0
XRSU_13 RSU_12 RSU_13 VSS rhigh w=0.5u l=50u b=0
XRSU_14 RSU_13 RSU_14 VSS rhigh w=0.5u l=50u b=0
XRSU_15 RSU_14 RSU_15 VSS rhigh w=0.5u l=50u b=0
XRSU_16 RSU_15 RSU_16 VSS rhigh w=0.5u l=50u b=0
XRSU_17 RSU_16 RSU_17 VSS rhigh w=0.5u l=50u b=0
XRSU_18 RSU_17 RSU_18 VSS rhigh w=0.5u l=50u b=0
XRSU_19 RSU_18 RSU_19 VSS rhigh w=0.5u l=50u b=0
XRSU_20 RSU_19 RSU_20 VSS rhigh w=0.5u l=50u b=0
XRSU_21 RSU_20 RSU_21 VSS rhigh w=0.5u l=50u b=0
XRSU_22 RSU_21 RSU_22 VSS rhigh w=0.5u l=50u b=0
XRSU_23 RSU_22 RSU_23 VSS rhigh w=0.5u l=50u b=0
XRSU_24 RSU_23 RSU_24 VSS rhigh w=0.5u l=50u b=0
XRSU_25 RSU_24 RSU_25 VSS rhigh w=0.5u l=50u b=0
XRSU_26 RSU_25 RSU_26 VSS rhigh w=0.5u l=50u b=0
XRSU_27 RSU_26 RSU_27 VSS rhigh w=0.5u l=50u b=0
XRSU_28 RSU_27 RSU_28 VSS rhigh w=0.5u l=50u b=0
XRSU_29 RSU_28 RSU_29 VSS rhigh w=0.5u l=50u b=0
XRSU_30 RSU_29 RSU_30 VSS rhigh w=0.5u l=50u b=0
XRSU_31 RSU_30 RSU_31 VSS rhigh w=0.5u l=50u b=0
XRSU_32 RSU_31 RSU_32 VSS rhigh w=0.5u l=50u b=0
XRSU_33 RSU_32 RSU_33 VSS rhigh w=0.5u l=50u b=0
XRSU_34 RSU_33 RSU_34 VSS rhigh w=0.5u l=50u b=0
XRSU_35 RSU_34 RSU_35 VSS rhigh w=0.5u l=50u b=0
XRSU_36 RSU_35 RSU_36 VSS rhigh w=0.5u l=50u b=0
XRSU_37 RSU_36 RSU_37 VSS rhigh w=0.5u l=50u b=0
XRSU_38 RSU_37 RSU_38 VSS rhigh w=0.5u l=50u b=0
XRSU_39 RSU_38 RSU_39 VSS rhigh w=0.5u l=50u b=0
XRSU_40 RSU_39 RSU_40 VSS rhigh w=0.5u l=50u b=0
XRSU_41 RSU_40 K VSS rhigh w=0.5u l=50u b=0
XMSD K NCTAT VSS VSS sg13_hv_nmos w=180u l=2u ng=18
XMSU GATE K VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XCC_1 GATE VDD cap_cmim w=33.35u l=33.35u
XCC_2 GATE VDD cap_cmim w=33.35u l=33.35u
XCC_3 GATE VDD cap_cmim w=33.35u l=33.35u
XR3_1 VBG R3_1 VSS rhigh w=0.5u l=50u b=0
XR3_2 R3_1 R3_2 VSS rhigh w=0.5u l=50u b=0
XR3_3 R3_2 R3_3 VSS rhigh w=0.5u l=50u b=0
XR3_4 R3_3 R3_4 VSS rhigh w=0.5u l=50u b=0
XR3_5 R3_4 R3_5 VSS rhigh w=0.5u l=50u b=0
XR3_6 R3_5 R3_6 VSS rhigh w=0.5u l=50u b=0
XR3_7 R3_6 R3_7 VSS rhigh w=0.5u l=50u b=0
XR3_8 R3_7 R3_8 VSS rhigh w=0.5u l=50u b=0
XR3_9 R3_8 R3_9 VSS rhigh w=0.5u l=50u b=0
XR3_10 R3_9 R3_10 VSS rhigh w=0.5u l=50u b=0
XR3_11 R3_10 R3_11 VSS rhigh w=0.5u l=50u b=0
XR3_12 R3_11 R3_12 VSS rhigh w=0.5u l=50u b=0
XR3_13 R3_12 R3_13 VSS rhigh w=0.5u l=50u b=0
XR3_14 R3_13 R3_14 VSS rhigh w=0.5u l=50u b=0
XR3_15 R3_14 R3_15 VSS rhigh w=0.5u l=50u b=0
XR3_16 R3_15 R3_16 VSS rhigh w=0.5u l=50u b=0
XR3_17 R3_16 R3_17 VSS rhigh w=0.5u l=50u b=0
XR3_18 R3_17 R3_18 VSS rhigh w=0.5u l=50u b=0
XR3_19 R3_18 R3_19 VSS rhigh w=0.5u l=50u b=0
XR3_20 R3_19 R3_20 VSS rhigh w=0.5u l=50u b=0
XR3_21 R3_20 R3_21 VSS rhigh w=0.5u l=50u b=0
XR3_22 R3_21 R3_22 VSS rhigh w=0.5u l=50u b=0
XR3_23 R3_22 R3_23 VSS rhigh w=0.5u l=50u b=0
XR3_24 R3_23 R3_24 VSS rhigh w=0.5u l=50u b=0
XR3_25 R3_24 R3_25 VSS rhigh w=0.5u l=50u b=0
XR3_26 R3_25 R3_26 VSS rhigh w=0.5u l=50u b=0
XR3_27 R3_26 R3_27 VSS rhigh w=0.5u l=50u b=0
XR3_28 R3_27 R3_28 VSS rhigh w=0.5u l=50u b=0
XR3_29 R3_28 R3_29 VSS rhigh w=0.5u l=50u b=0
XR3_30 R3_29 R3_30 VSS rhigh w=0.5u l=50u b=0
XR3_31 R3_30 VREF VSS rhigh w=0.5u l=50u b=0
XR4_1 VREF R4_1 VSS rhigh w=0.5u l=50u b=0
XR4_2 R4_1 R4_2 VSS rhigh w=0.5u l=50u b=0
XR4_3 R4_2 R4_3 VSS rhigh w=0.5u l=50u b=0
XR4_4 R4_3 R4_4 VSS rhigh w=0.5u l=50u b=0
XR4_5 R4_4 R4_5 VSS rhigh w=0.5u l=50u b=0
XR4_6 R4_5 R4_6 VSS rhigh w=0.5u l=50u b=0
XR4_7 R4_6 R4_7 VSS rhigh w=0.5u l=50u b=0
XR4_8 R4_7 R4_8 VSS rhigh w=0.5u l=50u b=0
XR4_9 R4_8 R4_9 VSS rhigh w=0.5u l=50u b=0
XR4_10 R4_9 R4_10 VSS rhigh w=0.5u l=50u b=0
XR4_11 R4_10 R4_11 VSS rhigh w=0.5u l=50u b=0
XR4_12 R4_11 R4_12 VSS rhigh w=0.5u l=50u b=0
XR4_13 R4_12 R4_13 VSS rhigh w=0.5u l=50u b=0
XR4_14 R4_13 R4_14 VSS rhigh w=0.5u l=50u b=0
XR4_15 R4_14 R4_15 VSS rhigh w=0.5u l=50u b=0
XR4_16 R4_15 R4_16 VSS rhigh w=0.5u l=50u b=0
XR4_17 R4_16 R4_17 VSS rhigh w=0.5u l=50u b=0
XR4_18 R4_17 R4_18 VSS rhigh w=0.5u l=50u b=0
XR4_19 R4_18 R4_19 VSS rhigh w=0.5u l=50u b=0
XR4_20 R4_19 R4_20 VSS rhigh w=0.5u l=50u b=0
XR4_21 R4_20 R4_21 VSS rhigh w=0.5u l=50u b=0
XR4_22 R4_21 VSS VSS rhigh w=0.5u l=50u b=0
XMDS_1 VSS VSS VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMDS_2 VSS VSS VSS VSS sg13_hv_nmos w=3.55u l=8u ng=1
XMDE_1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMDE_2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMDI_1 TAIL TAIL TAIL TAIL sg13_hv_pmos w=8.18u l=4u ng=1
XMDI_2 TAIL TAIL TAIL TAIL sg13_hv_pmos w=8.18u l=4u ng=1
XMDP_1 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XMDP_2 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XMDC_1 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XMDC_2 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XMDL_1 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XMDL_2 VDD VDD VDD VDD sg13_hv_pmos w=8.175u l=4u ng=1
XRD4_1 VSS VSS VSS rhigh w=0.5u l=50u b=0
XRD4_2 VSS VSS VSS rhigh w=0.5u l=50u b=0
XRDSU_1 VSS VSS VSS rhigh w=0.5u l=50u b=0
XRDSU_2 VSS VSS VSS rhigh w=0.5u l=50u b=0
.ends bandgap


.subckt shunt VOUT VSS GDRV GSH
XBG VOUT VSS VREF bandgap
XR5_1 VOUT R5_1 VSS rppd w=2u l=20u b=0
XR5_2 R5_1 R5_2 VSS rppd w=2u l=20u b=0
XR5_3 R5_2 R5_3 VSS rppd w=2u l=20u b=0
XR5_4 R5_3 R5_4 VSS rppd w=2u l=20u b=0
XR5_5 R5_4 R5_5 VSS rppd w=2u l=20u b=0
XR5_6 R5_5 R5_6 VSS rppd w=2u l=20u b=0
XR5_7 R5_6 R5_7 VSS rppd w=2u l=20u b=0
XR5_8 R5_7 R5_8 VSS rppd w=2u l=20u b=0
XR5_9 R5_8 R5_9 VSS rppd w=2u l=20u b=0
XR5_10 R5_9 R5_10 VSS rppd w=2u l=20u b=0
XR5_11 R5_10 R5_11 VSS rppd w=2u l=20u b=0
XR5_12 R5_11 R5_12 VSS rppd w=2u l=20u b=0
XR5_13 R5_12 R5_13 VSS rppd w=2u l=20u b=0
XR5_14 R5_13 R5_14 VSS rppd w=2u l=20u b=0
XR5_15 R5_14 R5_15 VSS rppd w=2u l=20u b=0
XR5_16 R5_15 R5_16 VSS rppd w=2u l=20u b=0
XR5_17 R5_16 R5_17 VSS rppd w=2u l=20u b=0
XR5_18 R5_17 R5_18 VSS rppd w=2u l=20u b=0
XR5_19 R5_18 R5_19 VSS rppd w=2u l=20u b=0
XR5_20 R5_19 R5_20 VSS rppd w=2u l=20u b=0
XR5_21 R5_20 R5_21 VSS rppd w=2u l=20u b=0
XR5_22 R5_21 R5_22 VSS rppd w=2u l=20u b=0
XR5_23 R5_22 R5_23 VSS rppd w=2u l=20u b=0
XR5_24 R5_23 R5_24 VSS rppd w=2u l=20u b=0
XR5_25 R5_24 R5_25 VSS rppd w=2u l=20u b=0
XR5_26 R5_25 R5_26 VSS rppd w=2u l=20u b=0
XR5_27 R5_26 R5_27 VSS rppd w=2u l=20u b=0
XR5_28 R5_27 R5_28 VSS rppd w=2u l=20u b=0
XR5_29 R5_28 R5_29 VSS rppd w=2u l=20u b=0
XR5_30 R5_29 R5_30 VSS rppd w=2u l=20u b=0
XR5_31 R5_30 R5_31 VSS rppd w=2u l=20u b=0
XR5_32 R5_31 R5_32 VSS rppd w=2u l=20u b=0
XR5_33 R5_32 R5_33 VSS rppd w=2u l=20u b=0
XR5_34 R5_33 R5_34 VSS rppd w=2u l=20u b=0
XR5_35 R5_34 R5_35 VSS rppd w=2u l=20u b=0
XR5_36 R5_35 R5_36 VSS rppd w=2u l=20u b=0
XR5_37 R5_36 R5_37 VSS rppd w=2u l=20u b=0
XR5_38 R5_37 R5_38 VSS rppd w=2u l=20u b=0
XR5_39 R5_38 R5_39 VSS rppd w=2u l=20u b=0
XR5_40 R5_39 R5_40 VSS rppd w=2u l=20u b=0
XR5_41 R5_40 R5_41 VSS rppd w=2u l=20u b=0
XR5_42 R5_41 R5_42 VSS rppd w=2u l=20u b=0
XR5_43 R5_42 R5_43 VSS rppd w=2u l=20u b=0
XR5_44 R5_43 R5_44 VSS rppd w=2u l=20u b=0
XR5_45 R5_44 R5_45 VSS rppd w=2u l=20u b=0
XR5_46 R5_45 R5_46 VSS rppd w=2u l=20u b=0
XR5_47 R5_46 R5_47 VSS rppd w=2u l=20u b=0
XR5_48 R5_47 R5_48 VSS rppd w=2u l=20u b=0
XR5_49 R5_48 R5_49 VSS rppd w=2u l=20u b=0
XR5_50 R5_49 R5_50 VSS rppd w=2u l=20u b=0
XR5_51 R5_50 TAPH VSS rppd w=2u l=20u b=0
XR5_52 TAPH R5_52 VSS rppd w=2u l=20u b=0
XR5_53 R5_52 R5_53 VSS rppd w=2u l=20u b=0
XR5_54 R5_53 R5_54 VSS rppd w=2u l=20u b=0
XR5_55 R5_54 R5_55 VSS rppd w=2u l=20u b=0
XR5_56 R5_55 R5_56 VSS rppd w=2u l=20u b=0
XR5_57 R5_56 R5_57 VSS rppd w=2u l=20u b=0
XR5_58 R5_57 R5_58 VSS rppd w=2u l=20u b=0
XR5_59 R5_58 FB VSS rppd w=2u l=20u b=0
XR6_1 FB R6_1 VSS rppd w=2u l=20u b=0
XR6_2 R6_1 R6_2 VSS rppd w=2u l=20u b=0
XR6_3 R6_2 R6_3 VSS rppd w=2u l=20u b=0
XR6_4 R6_3 R6_4 VSS rppd w=2u l=20u b=0
XR6_5 R6_4 R6_5 VSS rppd w=2u l=20u b=0
XR6_6 R6_5 R6_6 VSS rppd w=2u l=20u b=0
XR6_7 R6_6 VSS VSS rppd w=2u l=20u b=0
XRB_1 VOUT RB_1 VSS rhigh w=0.5u l=50u b=0
XRB_2 RB_1 RB_2 VSS rhigh w=0.5u l=50u b=0
XRB_3 RB_2 RB_3 VSS rhigh w=0.5u l=50u b=0
XRB_4 RB_3 RB_4 VSS rhigh w=0.5u l=50u b=0
XRB_5 RB_4 RB_5 VSS rhigh w=0.5u l=50u b=0
XRB_6 RB_5 RB_6 VSS rhigh w=0.5u l=50u b=0
XRB_7 RB_6 RB_7 VSS rhigh w=0.5u l=50u b=0
XRB_8 RB_7 RB_8 VSS rhigh w=0.5u l=50u b=0
XRB_9 RB_8 RB_9 VSS rhigh w=0.5u l=50u b=0
XRB_10 RB_9 RB_10 VSS rhigh w=0.5u l=50u b=0
XRB_11 RB_10 RB_11 VSS rhigh w=0.5u l=50u b=0
XRB_12 RB_11 RB_12 VSS rhigh w=0.5u l=50u b=0
XRB_13 RB_12 RB_13 VSS rhigh w=0.5u l=50u b=0
XRB_14 RB_13 RB_14 VSS rhigh w=0.5u l=50u b=0
XRB_15 RB_14 RB_15 VSS rhigh w=0.5u l=50u b=0
XRB_16 RB_15 RB_16 VSS rhigh w=0.5u l=50u b=0
XRB_17 RB_16 RB_17 VSS rhigh w=0.5u l=50u b=0
XRB_18 RB_17 RB_18 VSS rhigh w=0.5u l=50u b=0
XRB_19 RB_18 RB_19 VSS rhigh w=0.5u l=50u b=0
XRB_20 RB_19 RB_20 VSS rhigh w=0.5u l=50u b=0
XRB_21 RB_20 RB_21 VSS rhigh w=0.5u l=50u b=0
XRB_22 RB_21 RB_22 VSS rhigh w=0.5u l=50u b=0
XRB_23 RB_22 RB_23 VSS rhigh w=0.5u l=50u b=0
XRB_24 RB_23 RB_24 VSS rhigh w=0.5u l=50u b=0
XRB_25 RB_24 RB_25 VSS rhigh w=0.5u l=50u b=0
XRB_26 RB_25 RB_26 VSS rhigh w=0.5u l=50u b=0
XRB_27 RB_26 RB_27 VSS rhigh w=0.5u l=50u b=0
XRB_28 RB_27 RB_28 VSS rhigh w=0.5u l=50u b=0
XRB_29 RB_28 RB_29 VSS rhigh w=0.5u l=50u b=0
XRB_30 RB_29 RB_30 VSS rhigh w=0.5u l=50u b=0
XRB_31 RB_30 NB VSS rhigh w=0.5u l=50u b=0
XMB1 NB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMB2 PB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMB3 PB PB VOUT VOUT sg13_hv_pmos w=36u l=8u ng=36
XMPT TAIL PB VOUT VOUT sg13_hv_pmos w=1u l=8u ng=1
XMEA1 X FB TAIL VOUT sg13_hv_pmos w=60u l=8u ng=6
XMEA2 GDRV VREF TAIL VOUT sg13_hv_pmos w=60u l=8u ng=6
XMEN1 X X VSS VSS sg13_hv_nmos w=80u l=8u ng=8
XMEN2 GDRV X VSS VSS sg13_hv_nmos w=80u l=8u ng=8
XMPC CT PB VOUT VOUT sg13_hv_pmos w=1u l=8u ng=1
XMR1 RO VREF CT VOUT sg13_hv_pmos w=4u l=2u ng=1
XMR2 Y TAPH CT VOUT sg13_hv_pmos w=4u l=2u ng=1
XMRN1 Y Y VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMRN2 RO Y VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMPC2 CQ PB VOUT VOUT sg13_hv_pmos w=1u l=8u ng=1
XMQ1 Z VREF CQ VOUT sg13_hv_pmos w=8u l=2u ng=2
XMQ2 RO1 VSS CQ VOUT sg13_hv_pmos w=4u l=2u ng=1
XMQN1 Z Z VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMQN2 RO1 Z VSS VSS sg13_hv_nmos w=16u l=4u ng=4
XMPU NRDY VSS VOUT VOUT sg13_hv_pmos w=1u l=8u ng=1
XMIN NRDY RO NS VSS sg13_hv_nmos w=2u l=1u ng=1
XMIN1 NS RO1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMIP2 RDY NRDY VOUT VOUT sg13_hv_pmos w=1u l=1u ng=1
XMIN2 RDY NRDY VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XRH_1 VOUT HB VSS rhigh w=0.5u l=50u b=0
XMHD HB HB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMHK HB RDY VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMH GDRV HB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMD1 VOUT VOUT C1 VSS sg13_hv_nmos w=8u l=1u ng=1
XMD2 C1 C1 C2 VSS sg13_hv_nmos w=8u l=1u ng=1
XMCS C2 NRDY GDRV VSS sg13_hv_nmos w=2u l=1u ng=1
XCM_1 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_2 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_3 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_4 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_5 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_6 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_7 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_8 GDRV VOUT cap_cmim w=38.5u l=38.5u
XCM_9 GDRV VOUT cap_cmim w=38.5u l=38.5u
XMSH_1 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_2 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_3 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_4 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_5 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_6 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_7 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_8 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_9 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_10 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_11 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_12 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_13 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_14 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_15 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_16 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_17 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_18 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_19 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_20 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_21 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_22 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_23 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_24 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_25 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_26 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMSH_27 VOUT GSH VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
.ends shunt
