.subckt anolevel_core VDD VSS INP INN OUTP OUTN V1 V2 VCM VBP VCMFB O1P O1N

* INPUT QUAD MRC1
XMRC1_DUMMY_LEFT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_FIXED_P1 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; two units a position, K1 = 7.3 K2
XMRC1_CROSS_N1 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_CROSS_P1 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_FIXED_N1 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_FIXED_P2 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_CROSS_N2 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_CROSS_P2 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_FIXED_N2 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC1_DUMMY_RIGHT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1.25 l=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* FEEDBACK QUAD MRC2
* Each device is eight series segments, so each segment sees an eighth of the swing.
XMRC2_DUMMY_LEFT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P1 OUTP VDD MRC2_FIXED_P_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P2 MRC2_FIXED_P_1 VDD MRC2_FIXED_P_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P3 MRC2_FIXED_P_2 VDD MRC2_FIXED_P_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P4 MRC2_FIXED_P_3 VDD MRC2_FIXED_P_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P5 MRC2_FIXED_P_4 VDD MRC2_FIXED_P_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P6 MRC2_FIXED_P_5 VDD MRC2_FIXED_P_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P7 MRC2_FIXED_P_6 VDD MRC2_FIXED_P_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_P8 MRC2_FIXED_P_7 VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P1 OUTP V2 MRC2_CROSS_P_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P2 MRC2_CROSS_P_1 V2 MRC2_CROSS_P_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P3 MRC2_CROSS_P_2 V2 MRC2_CROSS_P_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P4 MRC2_CROSS_P_3 V2 MRC2_CROSS_P_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P5 MRC2_CROSS_P_4 V2 MRC2_CROSS_P_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P6 MRC2_CROSS_P_5 V2 MRC2_CROSS_P_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P7 MRC2_CROSS_P_6 V2 MRC2_CROSS_P_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_P8 MRC2_CROSS_P_7 V2 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N1 OUTN V2 MRC2_CROSS_N_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N2 MRC2_CROSS_N_1 V2 MRC2_CROSS_N_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N3 MRC2_CROSS_N_2 V2 MRC2_CROSS_N_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N4 MRC2_CROSS_N_3 V2 MRC2_CROSS_N_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N5 MRC2_CROSS_N_4 V2 MRC2_CROSS_N_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N6 MRC2_CROSS_N_5 V2 MRC2_CROSS_N_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N7 MRC2_CROSS_N_6 V2 MRC2_CROSS_N_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_CROSS_N8 MRC2_CROSS_N_7 V2 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N1 OUTN VDD MRC2_FIXED_N_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N2 MRC2_FIXED_N_1 VDD MRC2_FIXED_N_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N3 MRC2_FIXED_N_2 VDD MRC2_FIXED_N_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N4 MRC2_FIXED_N_3 VDD MRC2_FIXED_N_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N5 MRC2_FIXED_N_4 VDD MRC2_FIXED_N_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N6 MRC2_FIXED_N_5 VDD MRC2_FIXED_N_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N7 MRC2_FIXED_N_6 VDD MRC2_FIXED_N_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_FIXED_N8 MRC2_FIXED_N_7 VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2_DUMMY_RIGHT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
XPAIR_DUMMY_LEFT TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P1 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6 ; large area for offset and 1/f
XPAIR_N1 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P2 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N2 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P3 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N3 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P4 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N4 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P5 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N5 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P6 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N6 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P7 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N7 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_P8 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_N8 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPAIR_DUMMY_RIGHT TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.6 ps=900.6

* TAIL
XTAIL_1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 units of 1 uA
XTAIL_2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_6 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_7 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_8 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_9 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_10 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_11 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_12 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_13 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_14 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_15 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_16 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_17 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_18 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_19 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_20 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOADS
XLOAD_TRIM_P1 O1P VCMFB DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; common mode trim
XLOAD_P1 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P2 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P3 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P4 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P5 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P6 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P7 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P8 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P9 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_TRIM_N1 O1N VCMFB DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N1 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N2 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N3 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N4 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N5 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N6 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N7 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N8 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N9 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDEGEN_P DEGEN_P VSS VSS sky130_fd_pr__res_high_po w=2 l=154 ; degeneration cuts load 1/f, wide for matching
XDEGEN_N DEGEN_N VSS VSS sky130_fd_pr__res_high_po w=2 l=154

* LOAD BIAS
XREPLICA_TAIL_1 REPLICA_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units of 1 uA
XREPLICA_TAIL_2 REPLICA_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPLICA_P BIAS SUMP REPLICA_TAIL REPLICA_TAIL sky130_fd_pr__pfet_01v8 w=225 l=1 ad=65.25 as=65.25 pd=450.6 ps=450.6 ; follows the pair current
XREPLICA_N BIAS SUMN REPLICA_TAIL REPLICA_TAIL sky130_fd_pr__pfet_01v8 w=225 l=1 ad=65.25 as=65.25 pd=450.6 ps=450.6
XBIAS_DIODE_1 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DIODE_2 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DEGEN BIAS_DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=387 ; same drop as the load degeneration

* WIRE LOADS (estimated)
CWIRE_SUMP SUMP VSS 15f
CWIRE_SUMN SUMN VSS 15f
CWIRE_TAIL TAIL VSS 10f
CWIRE_BIAS BIAS VSS 5f
CWIRE_REPLICA REPLICA_TAIL VSS 5f
CWIRE_O1P O1P VSS 10f
CWIRE_O1N O1N VSS 10f
.ends anolevel_core
