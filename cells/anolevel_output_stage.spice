.subckt anolevel_output_stage VDD VSS O1P O1N OUTP OUTN VCM VBP VCMFB

* COMMON SOURCE
XDRIVER_P OUTP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XDRIVER_N OUTN O1N VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XSOURCE_P_1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* MILLER COMPENSATION
XZERO_P O1P ZERO_P VSS sky130_fd_pr__res_high_po w=0.35 l=10.62 ; about 1.4 / gm of the driver
XZERO_N O1N ZERO_N VSS sky130_fd_pr__res_high_po w=0.35 l=10.62
XMILLER_P1 ZERO_P OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_N1 ZERO_N OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_P2 ZERO_P OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_N2 ZERO_N OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_P3 ZERO_P OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_N3 ZERO_N OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_P4 ZERO_P OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XMILLER_N4 ZERO_N OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* COMMON MODE SENSE
XSENSE_P1 OUTP SENSE_P1 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25 ; 1.2 Mohm a side
XSENSE_P2 SENSE_P1 SENSE_P2 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P3 SENSE_P2 SENSE_P3 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_P4 SENSE_P3 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N1 OUTN SENSE_N1 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N2 SENSE_N1 SENSE_N2 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N3 SENSE_N2 SENSE_N3 VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XSENSE_N4 SENSE_N3 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=321.25
XBYPASS_P OUTP SENSE sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; keeps the sense node fast
XBYPASS_N OUTN SENSE sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* COMMON MODE AMPLIFIER
XCMFB_TAIL_1 CMFB_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units of 1 uA
XCMFB_TAIL_2 CMFB_TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMFB_SENSE VCMFB SENSE CMFB_TAIL CMFB_TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCMFB_REFERENCE CMFB_RETURN VCM CMFB_TAIL CMFB_TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCMFB_DIODE VCMFB VCMFB CMFB_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; replica of one load unit
XCMFB_DEGEN CMFB_DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=774
XCMFB_RETURN CMFB_RETURN CMFB_RETURN CMFB_RETURN_DEGEN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCMFB_RETURN_DEGEN CMFB_RETURN_DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=774

* WIRE LOADS (estimated)
CWIRE_OUTP OUTP VSS 20f
CWIRE_OUTN OUTN VSS 20f
CWIRE_VCMFB VCMFB VSS 15f
CWIRE_SENSE SENSE VSS 10f
.ends anolevel_output_stage
