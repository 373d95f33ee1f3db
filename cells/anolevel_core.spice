.subckt anolevel_core VDD VSS INP INN OUTP OUTN V1 V2 VCM VBP VCMFB O1P O1N

* INPUT QUAD MRC1
XMRC1_DUMMY_LEFT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_P1 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; G1 near 50 uS at maximum gain, R_MRC1 about 40 kOhm differential
XMRC1_CROSS_N1 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_P1 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_N1 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_N2 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_P2 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_N2 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_P2 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_P3 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_N3 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_P3 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_N3 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_N4 INN VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_P4 INP V1 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_CROSS_N4 INN V1 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_FIXED_P4 INP VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRC1_DUMMY_RIGHT VCM VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1.4 l=12 ad=0.406 as=0.406 pd=3.38 ps=3.38

* FEEDBACK QUAD MRC2
* Four stacks a device, each eight segments on one diffusion. The diffusion between two segments
* is uncontacted and 0.21 um long, and each segment carries half of it.
XMRC2_DUMMY_LEFT_S1 VCM VCM MRC2_DUMMY_LEFT_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_DUMMY_LEFT_S2 MRC2_DUMMY_LEFT_1 VCM MRC2_DUMMY_LEFT_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S3 MRC2_DUMMY_LEFT_2 VCM MRC2_DUMMY_LEFT_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S4 MRC2_DUMMY_LEFT_3 VCM MRC2_DUMMY_LEFT_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S5 MRC2_DUMMY_LEFT_4 VCM MRC2_DUMMY_LEFT_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S6 MRC2_DUMMY_LEFT_5 VCM MRC2_DUMMY_LEFT_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S7 MRC2_DUMMY_LEFT_6 VCM MRC2_DUMMY_LEFT_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_LEFT_S8 MRC2_DUMMY_LEFT_7 VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_P1_S1 OUTP VDD MRC2_FIXED_P1_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21 ; K1/K2 near 6.6, long segments for HD3 at ss_cold
XMRC2_FIXED_P1_S2 MRC2_FIXED_P1_1 VDD MRC2_FIXED_P1_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S3 MRC2_FIXED_P1_2 VDD MRC2_FIXED_P1_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S4 MRC2_FIXED_P1_3 VDD MRC2_FIXED_P1_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S5 MRC2_FIXED_P1_4 VDD MRC2_FIXED_P1_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S6 MRC2_FIXED_P1_5 VDD MRC2_FIXED_P1_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S7 MRC2_FIXED_P1_6 VDD MRC2_FIXED_P1_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P1_S8 MRC2_FIXED_P1_7 VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_P1_S1 OUTP V2 MRC2_CROSS_P1_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_P1_S2 MRC2_CROSS_P1_1 V2 MRC2_CROSS_P1_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S3 MRC2_CROSS_P1_2 V2 MRC2_CROSS_P1_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S4 MRC2_CROSS_P1_3 V2 MRC2_CROSS_P1_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S5 MRC2_CROSS_P1_4 V2 MRC2_CROSS_P1_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S6 MRC2_CROSS_P1_5 V2 MRC2_CROSS_P1_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S7 MRC2_CROSS_P1_6 V2 MRC2_CROSS_P1_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P1_S8 MRC2_CROSS_P1_7 V2 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_N1_S1 OUTN V2 MRC2_CROSS_N1_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_N1_S2 MRC2_CROSS_N1_1 V2 MRC2_CROSS_N1_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S3 MRC2_CROSS_N1_2 V2 MRC2_CROSS_N1_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S4 MRC2_CROSS_N1_3 V2 MRC2_CROSS_N1_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S5 MRC2_CROSS_N1_4 V2 MRC2_CROSS_N1_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S6 MRC2_CROSS_N1_5 V2 MRC2_CROSS_N1_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S7 MRC2_CROSS_N1_6 V2 MRC2_CROSS_N1_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N1_S8 MRC2_CROSS_N1_7 V2 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_N1_S1 OUTN VDD MRC2_FIXED_N1_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_N1_S2 MRC2_FIXED_N1_1 VDD MRC2_FIXED_N1_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S3 MRC2_FIXED_N1_2 VDD MRC2_FIXED_N1_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S4 MRC2_FIXED_N1_3 VDD MRC2_FIXED_N1_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S5 MRC2_FIXED_N1_4 VDD MRC2_FIXED_N1_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S6 MRC2_FIXED_N1_5 VDD MRC2_FIXED_N1_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S7 MRC2_FIXED_N1_6 VDD MRC2_FIXED_N1_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N1_S8 MRC2_FIXED_N1_7 VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_N2_S1 OUTN VDD MRC2_FIXED_N2_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_N2_S2 MRC2_FIXED_N2_1 VDD MRC2_FIXED_N2_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S3 MRC2_FIXED_N2_2 VDD MRC2_FIXED_N2_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S4 MRC2_FIXED_N2_3 VDD MRC2_FIXED_N2_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S5 MRC2_FIXED_N2_4 VDD MRC2_FIXED_N2_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S6 MRC2_FIXED_N2_5 VDD MRC2_FIXED_N2_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S7 MRC2_FIXED_N2_6 VDD MRC2_FIXED_N2_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N2_S8 MRC2_FIXED_N2_7 VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_N2_S1 OUTN V2 MRC2_CROSS_N2_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_N2_S2 MRC2_CROSS_N2_1 V2 MRC2_CROSS_N2_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S3 MRC2_CROSS_N2_2 V2 MRC2_CROSS_N2_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S4 MRC2_CROSS_N2_3 V2 MRC2_CROSS_N2_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S5 MRC2_CROSS_N2_4 V2 MRC2_CROSS_N2_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S6 MRC2_CROSS_N2_5 V2 MRC2_CROSS_N2_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S7 MRC2_CROSS_N2_6 V2 MRC2_CROSS_N2_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N2_S8 MRC2_CROSS_N2_7 V2 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_P2_S1 OUTP V2 MRC2_CROSS_P2_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_P2_S2 MRC2_CROSS_P2_1 V2 MRC2_CROSS_P2_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S3 MRC2_CROSS_P2_2 V2 MRC2_CROSS_P2_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S4 MRC2_CROSS_P2_3 V2 MRC2_CROSS_P2_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S5 MRC2_CROSS_P2_4 V2 MRC2_CROSS_P2_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S6 MRC2_CROSS_P2_5 V2 MRC2_CROSS_P2_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S7 MRC2_CROSS_P2_6 V2 MRC2_CROSS_P2_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P2_S8 MRC2_CROSS_P2_7 V2 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_P2_S1 OUTP VDD MRC2_FIXED_P2_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_P2_S2 MRC2_FIXED_P2_1 VDD MRC2_FIXED_P2_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S3 MRC2_FIXED_P2_2 VDD MRC2_FIXED_P2_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S4 MRC2_FIXED_P2_3 VDD MRC2_FIXED_P2_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S5 MRC2_FIXED_P2_4 VDD MRC2_FIXED_P2_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S6 MRC2_FIXED_P2_5 VDD MRC2_FIXED_P2_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S7 MRC2_FIXED_P2_6 VDD MRC2_FIXED_P2_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P2_S8 MRC2_FIXED_P2_7 VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_P3_S1 OUTP VDD MRC2_FIXED_P3_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_P3_S2 MRC2_FIXED_P3_1 VDD MRC2_FIXED_P3_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S3 MRC2_FIXED_P3_2 VDD MRC2_FIXED_P3_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S4 MRC2_FIXED_P3_3 VDD MRC2_FIXED_P3_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S5 MRC2_FIXED_P3_4 VDD MRC2_FIXED_P3_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S6 MRC2_FIXED_P3_5 VDD MRC2_FIXED_P3_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S7 MRC2_FIXED_P3_6 VDD MRC2_FIXED_P3_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P3_S8 MRC2_FIXED_P3_7 VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_P3_S1 OUTP V2 MRC2_CROSS_P3_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_P3_S2 MRC2_CROSS_P3_1 V2 MRC2_CROSS_P3_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S3 MRC2_CROSS_P3_2 V2 MRC2_CROSS_P3_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S4 MRC2_CROSS_P3_3 V2 MRC2_CROSS_P3_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S5 MRC2_CROSS_P3_4 V2 MRC2_CROSS_P3_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S6 MRC2_CROSS_P3_5 V2 MRC2_CROSS_P3_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S7 MRC2_CROSS_P3_6 V2 MRC2_CROSS_P3_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P3_S8 MRC2_CROSS_P3_7 V2 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_N3_S1 OUTN V2 MRC2_CROSS_N3_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_N3_S2 MRC2_CROSS_N3_1 V2 MRC2_CROSS_N3_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S3 MRC2_CROSS_N3_2 V2 MRC2_CROSS_N3_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S4 MRC2_CROSS_N3_3 V2 MRC2_CROSS_N3_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S5 MRC2_CROSS_N3_4 V2 MRC2_CROSS_N3_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S6 MRC2_CROSS_N3_5 V2 MRC2_CROSS_N3_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S7 MRC2_CROSS_N3_6 V2 MRC2_CROSS_N3_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N3_S8 MRC2_CROSS_N3_7 V2 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_N3_S1 OUTN VDD MRC2_FIXED_N3_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_N3_S2 MRC2_FIXED_N3_1 VDD MRC2_FIXED_N3_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S3 MRC2_FIXED_N3_2 VDD MRC2_FIXED_N3_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S4 MRC2_FIXED_N3_3 VDD MRC2_FIXED_N3_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S5 MRC2_FIXED_N3_4 VDD MRC2_FIXED_N3_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S6 MRC2_FIXED_N3_5 VDD MRC2_FIXED_N3_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S7 MRC2_FIXED_N3_6 VDD MRC2_FIXED_N3_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N3_S8 MRC2_FIXED_N3_7 VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_N4_S1 OUTN VDD MRC2_FIXED_N4_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_N4_S2 MRC2_FIXED_N4_1 VDD MRC2_FIXED_N4_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S3 MRC2_FIXED_N4_2 VDD MRC2_FIXED_N4_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S4 MRC2_FIXED_N4_3 VDD MRC2_FIXED_N4_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S5 MRC2_FIXED_N4_4 VDD MRC2_FIXED_N4_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S6 MRC2_FIXED_N4_5 VDD MRC2_FIXED_N4_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S7 MRC2_FIXED_N4_6 VDD MRC2_FIXED_N4_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_N4_S8 MRC2_FIXED_N4_7 VDD SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_N4_S1 OUTN V2 MRC2_CROSS_N4_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_N4_S2 MRC2_CROSS_N4_1 V2 MRC2_CROSS_N4_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S3 MRC2_CROSS_N4_2 V2 MRC2_CROSS_N4_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S4 MRC2_CROSS_N4_3 V2 MRC2_CROSS_N4_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S5 MRC2_CROSS_N4_4 V2 MRC2_CROSS_N4_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S6 MRC2_CROSS_N4_5 V2 MRC2_CROSS_N4_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S7 MRC2_CROSS_N4_6 V2 MRC2_CROSS_N4_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_N4_S8 MRC2_CROSS_N4_7 V2 SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_CROSS_P4_S1 OUTP V2 MRC2_CROSS_P4_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_CROSS_P4_S2 MRC2_CROSS_P4_1 V2 MRC2_CROSS_P4_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S3 MRC2_CROSS_P4_2 V2 MRC2_CROSS_P4_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S4 MRC2_CROSS_P4_3 V2 MRC2_CROSS_P4_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S5 MRC2_CROSS_P4_4 V2 MRC2_CROSS_P4_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S6 MRC2_CROSS_P4_5 V2 MRC2_CROSS_P4_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S7 MRC2_CROSS_P4_6 V2 MRC2_CROSS_P4_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_CROSS_P4_S8 MRC2_CROSS_P4_7 V2 SUMP VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_FIXED_P4_S1 OUTP VDD MRC2_FIXED_P4_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_FIXED_P4_S2 MRC2_FIXED_P4_1 VDD MRC2_FIXED_P4_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S3 MRC2_FIXED_P4_2 VDD MRC2_FIXED_P4_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S4 MRC2_FIXED_P4_3 VDD MRC2_FIXED_P4_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S5 MRC2_FIXED_P4_4 VDD MRC2_FIXED_P4_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S6 MRC2_FIXED_P4_5 VDD MRC2_FIXED_P4_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S7 MRC2_FIXED_P4_6 VDD MRC2_FIXED_P4_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_FIXED_P4_S8 MRC2_FIXED_P4_7 VDD SUMN VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58
XMRC2_DUMMY_RIGHT_S1 VCM VCM MRC2_DUMMY_RIGHT_1 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMRC2_DUMMY_RIGHT_S2 MRC2_DUMMY_RIGHT_1 VCM MRC2_DUMMY_RIGHT_2 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S3 MRC2_DUMMY_RIGHT_2 VCM MRC2_DUMMY_RIGHT_3 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S4 MRC2_DUMMY_RIGHT_3 VCM MRC2_DUMMY_RIGHT_4 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S5 MRC2_DUMMY_RIGHT_4 VCM MRC2_DUMMY_RIGHT_5 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S6 MRC2_DUMMY_RIGHT_5 VCM MRC2_DUMMY_RIGHT_6 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S7 MRC2_DUMMY_RIGHT_6 VCM MRC2_DUMMY_RIGHT_7 VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMRC2_DUMMY_RIGHT_S8 MRC2_DUMMY_RIGHT_7 VCM VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=6.72 ad=0.105 as=0.29 pd=0.21 ps=2.58

* INPUT PAIR
XPAIR_DUMMY_LEFT TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P1 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501 ; 12000 um2 a side for offset at minimum volume
XPAIR_N1 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501 ; L = 1 for gm/ID near 22 and the least flicker noise
XPAIR_N2 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P2 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P3 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N3 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N4 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P4 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P5 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N5 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N6 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P6 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P7 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N7 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N8 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P8 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P9 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N9 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N10 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P10 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P11 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N11 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N12 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P12 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P13 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N13 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N14 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P14 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P15 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N15 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_N16 O1N SUMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_P16 O1P SUMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XPAIR_DUMMY_RIGHT TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501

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
XLOAD_P1 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 18 units of 0.5 uA a side
XLOAD_N1 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N2 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P2 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P3 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N3 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N4 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P4 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P5 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N5 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N6 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P6 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P7 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N7 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N8 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P8 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P9 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N9 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N10 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P10 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P11 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N11 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N12 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P12 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P13 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N13 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N14 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P14 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P15 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N15 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N16 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P16 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P17 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N17 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_N18 O1N BIAS DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOAD_P18 O1P BIAS DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDEGEN_P DEGEN_P VSS VSS sky130_fd_pr__res_high_po w=5 l=427 ; 0.25 V at 9 uA, wide for matching
XDEGEN_N DEGEN_N VSS VSS sky130_fd_pr__res_high_po w=5 l=427

* COMMON MODE TRIM
* Each trim device has its own degeneration. Sharing the load resistor let the loads take back
* whatever the trim gave up, and some mismatch samples latched with the outputs at VDD.
XTRIM_P O1P VCMFB TRIM_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; one load unit at 1 uA, as the common-mode amplifier's diode
XTRIM_N O1N VCMFB TRIM_N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTRIM_DEGEN_P TRIM_P VSS VSS sky130_fd_pr__res_high_po w=1 l=774 ; same as the common-mode amplifier's
XTRIM_DEGEN_N TRIM_N VSS VSS sky130_fd_pr__res_high_po w=1 l=774

* START-UP PULL-UP
* About 20 nA into each first-stage output. Without it the operating point can settle at ss_cold
* with the outputs at VDD, the summing nodes a threshold below and the pair off.
XSTART_P1 START_P_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_P2 START_P_2 VBP START_P_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_P3 START_P_3 VBP START_P_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_P4 O1P VBP START_P_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_N1 START_N_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_N2 START_N_2 VBP START_N_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_N3 START_N_3 VBP START_N_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_N4 O1N VBP START_N_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOAD BIAS
XREPLICA_TAIL_1 REPLICA_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units of 1 uA
XREPLICA_TAIL_2 REPLICA_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPLICA_P BIAS SUMP REPLICA_TAIL REPLICA_TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501 ; one pair unit a side, follows the pair current
XREPLICA_N BIAS SUMN REPLICA_TAIL REPLICA_TAIL sky130_fd_pr__pfet_01v8 w=750 l=1 ad=217.5 as=217.5 pd=1501 ps=1501
XBIAS_DIODE_1 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DIODE_2 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DIODE_3 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DIODE_4 BIAS BIAS BIAS_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBIAS_DEGEN BIAS_DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=387 ; 0.25 V at 2 uA, as the loads
.ends anolevel_core
