.subckt anolevel_gain_control VDD VSS VC VMID E VCM V1 V2 VBN PD PDB

* CONTROL DIVIDER
* The divider is built from the load resistor unit. Three of fourteen units to VMID
* give x = 0.6 at VC = VMID + 0.3 V and 85 C.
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
Xtop11 divider10 control_scaled VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom1 control_scaled divider11 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom2 divider11 divider12 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xbottom3 divider12 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=139.45

* LOAD RESISTORS
Xload_a VDD V1 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45
Xload_b VDD V2 VSS sky130_fd_pr__res_high_po w=0.35 l=139.45

* INPUT PAIR
Xpair_a V1 control_scaled tail VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; gm/ID 25 at 1 uA, large area for offset
Xpair_b V2 VMID tail VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair_e V2 E tail VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* TAIL
Xtail1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS (estimated)
Cwire_control control_scaled VSS 5f
Cwire_tail tail VSS 5f
Cwire_v1 V1 VSS 20f
Cwire_v2 V2 VSS 20f
Cwire_e E VSS 10f
.ends anolevel_gain_control
