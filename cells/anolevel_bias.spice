.subckt anolevel_bias VDD VSS IBIAS PD INP INN VCM VMID VBP VBN PDB COPY_DRIVE COPY_GATE

* REFERENCE FROM IBIAS
Xreference1 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six MRC2 segments, V_GS near the quads' threshold at 1 uA
Xreference2 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference3 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference4 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference5 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference6 IBIAS IBIAS VCM VCM sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcm1 VCM cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm2 cm1 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm3 cm2 cm3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm4 cm3 cm4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm5 cm4 cm5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm6 cm5 cm6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm7 cm6 cm7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm8 cm7 cm8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcm9 cm8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* CURRENT COPY
* The follower matches the reference, so its source sits at VCM and the copy resistor
* carries IBIAS. The PMOS gate is driven by a follower from the copy drain instead of a
* diode, because a plain PMOS diode (V_SG up to 1.33 V at ss) would push the follower into triode.
Xfollower1 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollower2 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollower3 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollower4 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollower5 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollower6 copy_drain IBIAS copy_source copy_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcopy1 copy_source copy1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy2 copy1 copy2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy3 copy2 copy3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy4 copy3 copy4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy5 copy4 copy5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy6 copy5 copy6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy7 copy6 copy7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy8 copy7 copy8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy9 copy8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xcopy_source copy_drain COPY_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshift VDD copy_drain COPY_DRIVE VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A resistor load rather than a VBN mirror, so the copy loop starts by itself. COPY_DRIVE
* and COPY_GATE are one net in the top cell, and the loop bench opens the loop there.
Xshift_load1 COPY_DRIVE shift1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load2 shift1 shift2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load3 shift2 shift3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load4 shift3 shift4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load5 shift4 shift5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load6 shift5 shift6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load7 shift6 shift7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_load8 shift7 shift_bottom VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xshift_switch shift_bottom PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcopy_comp VDD copy_drain sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; dominant pole of the copy loop
Xcopy_off COPY_GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN
Xvbn_source VBN COPY_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbn_off VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBP
Xvbp_diode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbp_sink VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbp_off VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VMID DIVIDER
Xmid_switch mid_top PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; a few kohm at ss, VMID error under 0.5 %
Xmid_upper1 mid_top upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_upper2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_upper3 upper2 upper3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_upper4 upper3 upper4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_upper5 upper4 upper5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_upper6 upper5 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower1 VMID lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower5 lower4 lower5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xmid_lower6 lower5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* POWER-DOWN LOGIC AND KEEPERS
Xpd_invert_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpd_invert_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkeep_p INP PD VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage when off
Xkeep_n INN PD VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS (estimated)
Cwire_vbp VBP VDD 20f
Cwire_vbn VBN VSS 20f
Cwire_vcm VCM VSS 10f
Cwire_vmid VMID VSS 10f
Cwire_pdb PDB VSS 10f
Cwire_copy_gate COPY_GATE VDD 10f
.ends anolevel_bias
