.subckt anolevel_output_stage VDD VSS O1P O1N OUTP OUTN VCM VBP VCMFB TRIMP TRIMN INTEGRAL INT_GATE

* COMMON SOURCE
XDRIVER_P OUTP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; gm/ID near 18 at 60 uA for the 1 kHz gain, holds O1 near 0.63 V for the first-stage loads
XDRIVER_N OUTN O1N VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6
XSOURCE_P_1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 60 units of 1 uA: the quads' load sets this stage's gain near gm/20 uS
XSOURCE_P_2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_3 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_4 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_5 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_6 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_7 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_8 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_9 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_10 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_11 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_12 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_13 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_14 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_15 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_16 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_17 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_18 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_19 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_20 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_21 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_22 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_23 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_24 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_25 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_26 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_27 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_28 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_29 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_30 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_31 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_32 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_33 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_34 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_35 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_36 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_37 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_38 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_39 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_40 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_41 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_42 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_43 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_44 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_45 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_46 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_47 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_48 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_49 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_50 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_51 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_52 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_53 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_54 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_55 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_56 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_57 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_58 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_59 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_P_60 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_1 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_3 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_4 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_5 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_6 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_7 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_8 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_9 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_10 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_11 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_12 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_13 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_14 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_15 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_16 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_17 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_18 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_19 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_20 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_21 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_22 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_23 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_24 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_25 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_26 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_27 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_28 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_29 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_30 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_31 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_32 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_33 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_34 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_35 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_36 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_37 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_38 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_39 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_40 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_41 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_42 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_43 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_44 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_45 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_46 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_47 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_48 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_49 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_50 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_51 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_52 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_53 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_54 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_55 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_56 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_57 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_58 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_59 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE_N_60 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER COMPENSATION
XZERO_P O1P ZERO_P VSS sky130_fd_pr__res_high_po w=0.35 l=110 ; about 100 kohm: zero near 0.8 MHz offsets the summing nodes' pole
XZERO_N O1N ZERO_N VSS sky130_fd_pr__res_high_po w=0.35 l=110
XMILLER_P ZERO_P OUTP sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, GBW near 15 MHz so the 1 kHz gain clears 75 dB
XMILLER_N ZERO_N OUTN sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMMON MODE SENSE
XSENSE_P1 OUTP SENSE_P1 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25 ; 2.5 Mohm a side
XSENSE_P2 SENSE_P1 SENSE_P2 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P3 SENSE_P2 SENSE_P3 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P4 SENSE_P3 SENSE_P4 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P5 SENSE_P4 SENSE_P5 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P6 SENSE_P5 SENSE_P6 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P7 SENSE_P6 SENSE_P7 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P8 SENSE_P7 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N1 OUTN SENSE_N1 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N2 SENSE_N1 SENSE_N2 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N3 SENSE_N2 SENSE_N3 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N4 SENSE_N3 SENSE_N4 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N5 SENSE_N4 SENSE_N5 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N6 SENSE_N5 SENSE_N6 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N7 SENSE_N6 SENSE_N7 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N8 SENSE_N7 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XBYPASS_P OUTP SENSE sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XBYPASS_N OUTN SENSE sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INTEGRATOR BIAS
XINT_FEED1 INT_FEED1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 in series, about 1/8 uA
XINT_FEED2 INT_FEED2 VBP INT_FEED1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED3 INT_FEED3 VBP INT_FEED2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED4 INT_FEED4 VBP INT_FEED3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED5 INT_FEED5 VBP INT_FEED4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED6 INT_FEED6 VBP INT_FEED5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED7 INT_FEED7 VBP INT_FEED6 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_FEED8 INT_NBIAS VBP INT_FEED7 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_NDIODE INT_NBIAS INT_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_DIVIDE1 INT_PBIAS INT_NBIAS INT_DIVIDE1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four in series, about 30 nA for the slew after power-down
XINT_DIVIDE2 INT_DIVIDE1 INT_NBIAS INT_DIVIDE2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_DIVIDE3 INT_DIVIDE2 INT_NBIAS INT_DIVIDE3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_DIVIDE4 INT_DIVIDE3 INT_NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_PDIODE INT_PBIAS INT_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
* A symmetrical transconductor at 30 nA charges INTEGRAL, so the output common mode
* settles with no static error whatever current the first stage leaves to the sinks.
XINT_TAIL INT_TAIL INT_PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_SENSE INT_SENSE SENSE INT_TAIL INT_TAIL sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_REFERENCE INT_REFERENCE VCM INT_TAIL INT_TAIL sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_SENSE_DIODE INT_SENSE INT_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_SINK INTEGRAL INT_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_REFERENCE_DIODE INT_REFERENCE INT_REFERENCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_TURN INT_UP INT_REFERENCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT_UP_DIODE INT_UP INT_UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_SOURCE INTEGRAL INT_UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINT_HOLD INTEGRAL VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; 7 pF
* The outputs fed forward to INTEGRAL give the loop a zero under its crossover near 45 kHz.
* The two plates cancel for differential signals.
XINT_LEAD_P OUTP INTEGRAL sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF: the zero falls and the crossover rises
XINT_LEAD_N OUTN INTEGRAL sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* STEER
* VBP goes to VDD in power-down and opens INT_SUPPLY, so the steer and the release stay off.
XINT_SUPPLY INT_SUPPLY VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINT_STEER_DEGEN INT_SUPPLY INT_STEER VSS sky130_fd_pr__res_high_po w=0.35 l=102 ; about 93 kohm, 1.8 uA still reaches the trims at ss_cold
XINT_STEER TRIM_GATE INT_GATE INT_STEER VDD sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; wide for headroom at ss_cold

* TRIM SINKS
XTRIM_DIODE TRIM_GATE TRIM_GATE TRIM_DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRIM_DEGEN TRIM_DEGEN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=102
XTRIM_P TRIMP TRIM_GATE TRIM_DEGEN_P VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long and degenerated for low gds and 1/f on O1
XTRIM_DEGEN_P TRIM_DEGEN_P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=102
XTRIM_N TRIMN TRIM_GATE TRIM_DEGEN_N VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRIM_DEGEN_N TRIM_DEGEN_N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=102
* The first-stage trim device is held off. At ff_hot it entered triode above 2 uA and
* cost 3 dB of open-loop gain, so the sinks above take over its job.
XCORE_TRIM_OFF VCMFB VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH RELEASE
* With the output common mode high the input pair is cut off and the first-stage loads
* can hold O1 low, a second operating point that ss_cold reaches. The bleed keeps a
* current into O1 there, and the release followers conduct only with INTEGRAL near its top.
XBLEED_P1 BLEED_P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 in series at four times the width, about 0.7 uA with little 1/f noise
XBLEED_P2 BLEED_P2 VBP BLEED_P1 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_P3 BLEED_P3 VBP BLEED_P2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_P4 TRIMP VBP BLEED_P3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_N1 BLEED_N1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_N2 BLEED_N2 VBP BLEED_N1 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_N3 BLEED_N3 VBP BLEED_N2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_N4 TRIMN VBP BLEED_N3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRELEASE_P INT_SUPPLY INT_GATE TRIMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRELEASE_N INT_SUPPLY INT_GATE TRIMN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS (estimated)
CWIRE_OUTP OUTP VSS 20f
CWIRE_OUTN OUTN VSS 20f
CWIRE_SENSE SENSE VSS 10f
CWIRE_INTEGRAL INTEGRAL VSS 5f
CWIRE_TRIM_GATE TRIM_GATE VSS 15f
.ends anolevel_output_stage
