.subckt anolevel_gain_control VDD VSS VC VMID E IBIAS V1 V2 VBN TAIL_DRIVE TAIL_BIAS PD PDB

* CONTROL DIVIDER
* Four of twenty-one load units to VMID give x from -0.5 to +0.65 at tt.
Xtop1 VC divider1 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop2 divider1 divider2 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop3 divider2 divider3 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop4 divider3 divider4 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop5 divider4 divider5 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop6 divider5 divider6 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop7 divider6 divider7 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop8 divider7 divider8 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop9 divider8 divider9 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop10 divider9 divider10 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop11 divider10 divider11 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop12 divider11 divider12 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop13 divider12 divider13 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop14 divider13 divider14 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop15 divider14 divider15 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop16 divider15 divider16 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xtop17 divider16 control_scaled VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom1 control_scaled divider17 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom2 divider17 divider18 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom3 divider18 divider19 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom4 divider19 divider_return VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xdivider_switch divider_return PDB VMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; no VC pin current in power-down

* LOAD RESISTORS
Xload_a VDD V1 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xload_b VDD V2 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45

* INPUT PAIR
* Nine VC units against eight VMID units put x near +0.1 at mid volume.
Xpair_a1 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; weak inversion, lvt for tail headroom at ss_cold
Xpair_a2 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a3 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a4 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a5 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a6 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a7 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a8 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_a9 V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b1 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b2 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b3 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b4 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b5 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b6 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b7 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_b8 V2 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e1 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e2 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e3 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e4 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e5 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e6 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e7 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpair_e8 V2 E tail VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* TAIL
Xtail1 tail TAIL_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four copies of the overdrive current
Xtail2 tail TAIL_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail3 tail TAIL_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail4 tail TAIL_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_off TAIL_BIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OVERDRIVE REFERENCE
* The IBIAS pin sits one reference V_GS above VCM, close to VCM + Vt of the quads, so the
* amplifier holds about Vov across 5 1/3 load units. Four tail copies then give
* D = R_L I_T / 2 = 0.375 (VDD - V(IBIAS)), which is 0.36 Vov.
Xoverdrive1 VDD overdrive1 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive2 overdrive1 overdrive2 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive3 overdrive2 overdrive3 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive4 overdrive3 overdrive4 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive5 overdrive4 overdrive5 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive6 overdrive5 overdrive VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive7 overdrive5 overdrive VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xoverdrive8 overdrive5 overdrive VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
* The cascode is four pair units on VMID, so the sink drain sits at the tail voltage.
Xcascode1 overdrive VMID sink VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xcascode2 overdrive VMID sink VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xcascode3 overdrive VMID sink VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xcascode4 overdrive VMID sink VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink sink TAIL_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one tail unit

* OVERDRIVE AMPLIFIER
* The pair is degenerated so that a small capacitor sets the dominant pole. TAIL_DRIVE
* and TAIL_BIAS are one net in the top cell, and the loop bench opens the loop there.
Xamp_sink_a1 amp_source_a VBN amp_sink_a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, 1/2 uA
Xamp_sink_a2 amp_sink_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_sink_b1 amp_source_b VBN amp_sink_b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_sink_b2 amp_sink_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_degen1 amp_source_a amp_degen1 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_degen2 amp_degen1 amp_degen2 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_degen3 amp_degen2 amp_degen3 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_degen4 amp_degen3 amp_degen4 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_degen5 amp_degen4 amp_degen5 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_degen6 amp_degen5 amp_source_b VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xamp_sense amp_mirror overdrive amp_source_a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; high V_GS leaves the pair in saturation at ss_cold
Xamp_reference TAIL_DRIVE IBIAS amp_source_b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_diode amp_mirror amp_mirror amp_supply VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low V_SG at ss_cold
Xamp_mirror TAIL_DRIVE amp_mirror amp_supply VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The sense input sits near VDD in power-down and would drive current through the
* degeneration into the grounded tail bias, so the amplifier supply is switched off.
Xamp_switch amp_supply PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_comp TAIL_BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; dominant pole of the overdrive loop

* WIRE LOADS (estimated)
Cwire_control control_scaled VSS 5f
Cwire_tail tail VSS 5f
Cwire_v1 V1 VSS 20f
Cwire_v2 V2 VSS 20f
Cwire_e E VSS 10f
Cwire_overdrive overdrive VSS 10f
Cwire_tail_bias TAIL_BIAS VSS 10f
Cwire_ibias IBIAS VSS 20f
.ends anolevel_gain_control
