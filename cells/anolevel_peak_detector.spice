.subckt anolevel_peak_detector VDD VSS OUTP OUTN VTH VMID E VCM PD PDB VBP VBN KNEE_DRIVE KNEE_GATE

* ATTACK CURRENT FROM VBP
* Ratios are made with series and parallel copies of the bias units, so every
* device sits in the same model bin as the diode it mirrors.
Xattack_feed1 attack_nbias VBP attack_feed1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 in series, 1/8 uA
Xattack_feed2 attack_feed1 VBP attack_feed2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed3 attack_feed2 VBP attack_feed3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed4 attack_feed3 VBP attack_feed4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed5 attack_feed4 VBP attack_feed5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed6 attack_feed5 VBP attack_feed6 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed7 attack_feed6 VBP attack_feed7 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_feed8 attack_feed7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_ndiode1 attack_nbias attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_ndiode2 attack_nbias attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_ndiode3 attack_nbias attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_ndiode4 attack_nbias attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide1 attack_pbias attack_nbias attack_divide1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/32 of the feed
Xattack_divide2 attack_divide1 attack_nbias attack_divide2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide3 attack_divide2 attack_nbias attack_divide3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide4 attack_divide3 attack_nbias attack_divide4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide5 attack_divide4 attack_nbias attack_divide5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide6 attack_divide5 attack_nbias attack_divide6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide7 attack_divide6 attack_nbias attack_divide7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_divide8 attack_divide7 attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xattack_pdiode1 attack_pbias attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_pdiode2 attack_pbias attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RELEASE CURRENT FROM VBN
Xrelease_feed1 release_pbias VBN release_feed1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 in series, 1/8 uA
Xrelease_feed2 release_feed1 VBN release_feed2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed3 release_feed2 VBN release_feed3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed4 release_feed3 VBN release_feed4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed5 release_feed4 VBN release_feed5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed6 release_feed5 VBN release_feed6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed7 release_feed6 VBN release_feed7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_feed8 release_feed7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_pdiode1 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_pdiode2 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_pdiode3 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_pdiode4 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_pdiode5 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_pdiode6 release_pbias release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide1 release_nbias release_pbias release_divide1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/72 of the feed
Xrelease_divide2 release_divide1 release_pbias release_divide2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide3 release_divide2 release_pbias release_divide3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide4 release_divide3 release_pbias release_divide4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide5 release_divide4 release_pbias release_divide5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide6 release_divide5 release_pbias release_divide6 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide7 release_divide6 release_pbias release_divide7 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide8 release_divide7 release_pbias release_divide8 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide9 release_divide8 release_pbias release_divide9 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide10 release_divide9 release_pbias release_divide10 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide11 release_divide10 release_pbias release_divide11 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_divide12 release_divide11 release_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_ndiode1 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode2 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode3 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode4 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode5 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode6 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode7 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_ndiode8 release_nbias release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PEAK FOLLOWERS
* The two followers are fingers on one source diffusion, which halves their junction on ENV.
Xattack_limit1 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 12 nA, attack slew
Xattack_limit2 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_limit3 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_limit4 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_limit5 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xattack_limit6 attack attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfollower_p attack OUTP env VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 ; narrow for a small source junction
Xfollower_n attack OUTN env VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.29

* HOLD CAPACITOR
Xhold1 env VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79 ; 50 pF in four plates
Xhold2 env VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
Xhold3 env VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
Xhold4 env VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* BLEED
Xbleed1 env release_nbias bleed1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width for little junction on ENV, about 40 pA
Xbleed2 bleed1 release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISCHARGE SWITCH
* Four long devices in series keep the off current below 1 pA at 85 C. L=20 is avoided:
* at W=0.42 it stopped the operating point converging at ss_cold.
Xdischarge1 env PD discharge1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdischarge2 discharge1 PD discharge2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdischarge3 discharge2 PD discharge3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdischarge4 discharge3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KNEE REFERENCE BIAS
Xknee_feed4 knee_feed3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 in series, about 1/4 uA
Xknee_feed3 knee_feed2 VBP knee_feed3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_feed2 knee_feed1 VBP knee_feed2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_feed1 knee_nbias VBP knee_feed1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_ndiode knee_nbias knee_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknee_turn knee_pbias knee_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknee_pdiode knee_pbias knee_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, so its copies need little headroom at ss_cold

* VTH TO CURRENT
* The amplifier holds knee_set at VTH, so R1 carries VTH/R1 out of the mirror. The loop
* leaves the block at KNEE_DRIVE and comes back at KNEE_GATE, where the loop bench breaks it.
Xknee_tail knee_tail knee_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xknee_plus knee_load VTH knee_tail knee_tail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xknee_minus KNEE_DRIVE knee_set knee_tail knee_tail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xknee_load_diode knee_load knee_load VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknee_load KNEE_DRIVE knee_load VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xknee_comp KNEE_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; dominant pole of the loop
Xknee_convert knee_mirror KNEE_GATE knee_set VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt keeps KNEE_GATE inside the amplifier's range at ss_cold
Xknee_r1_1 knee_set knee_r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5 ; R1, 1 Mohm in four units
Xknee_r1_2 knee_r1_1 knee_r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5
Xknee_r1_3 knee_r1_2 knee_r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5
Xknee_r1_4 knee_r1_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=253.5
Xknee_mirror_diode knee_mirror knee_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* In power-down these hold the converter off. R1 would otherwise draw 0.5 uA from the mirror diode.
Xknee_gate_off KNEE_GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xknee_mirror_off knee_mirror PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xknee_pbias_off knee_pbias PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMMON MODE COPY
* Two matched PMOS carry equal currents, so cm_copy sits at VCM while it takes the current
* of R2 and VCM itself gives none.
Xcm_feed1 cm_shift knee_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units, twice the current of each shifter
Xcm_feed2 cm_shift knee_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcm_up VSS VCM cm_shift cm_shift sky130_fd_pr__pfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
Xcm_down cm_copy cm_copy cm_shift cm_shift sky130_fd_pr__pfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; matched to Xcm_up, same source and well
Xcm_sink_unit cm_sink knee_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcm_sink_copy cm_sink knee_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcm_sink_diode cm_sink cm_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_sink cm_copy cm_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT TO VCM + VTH
Xknee_source knee_top knee_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xknee_r2_1 knee_top knee_r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5 ; R2, matched to R1
Xknee_r2_2 knee_r2_1 knee_r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5
Xknee_r2_3 knee_r2_2 knee_r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=253.5
Xknee_r2_4 knee_r2_3 cm_copy VSS sky130_fd_pr__res_high_po w=0.35 l=253.5

* THRESHOLD REPLICA
* The replica follower sees VCM + VTH, the crest of an output whose peak per side is VTH,
* and runs at three times the hold bleed, the followers' current near the crest.
Xreplica_limit1 replica_drain attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica_limit2 replica_drain attack_pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica replica_drain knee_top threshold VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.29
Xreplica_dummy replica_drain VSS threshold VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.29 ; junction match
Xreplica_hold threshold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xreplica_bleed1a threshold release_nbias replica_bleed1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three copies of the hold bleed
Xreplica_bleed1b replica_bleed1 release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_bleed2a threshold release_nbias replica_bleed2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_bleed2b replica_bleed2 release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_bleed3a threshold release_nbias replica_bleed3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_bleed3b replica_bleed3 release_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_discharge1 threshold PD replica_discharge1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_discharge2 replica_discharge1 PD replica_discharge2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_discharge3 replica_discharge2 PD replica_discharge3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_discharge4 replica_discharge3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENVELOPE AMPLIFIER
Xamp_tail1 amp_source VBP amp_tail1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/8 uA
Xamp_tail2 amp_tail1 VBP amp_tail2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail3 amp_tail2 VBP amp_tail3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail4 amp_tail3 VBP amp_tail4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail5 amp_tail4 VBP amp_tail5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail6 amp_tail5 VBP amp_tail6 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail7 amp_tail6 VBP amp_tail7 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_tail8 amp_tail7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_env amp_env env amp_source VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, low gate voltage
Xamp_threshold amp_threshold threshold amp_source VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xamp_env_diode amp_env amp_env VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_threshold_diode amp_threshold amp_threshold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_turn amp_turn amp_threshold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_turn_diode amp_turn amp_turn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_source E amp_turn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_sink E amp_env VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT OFFSET
* A sixteenth of the attack feed pulls E below VMID when ENV equals VTHR.
Xoffset1 E attack_nbias offset1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffset2 offset1 attack_nbias offset2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffset3 offset2 attack_nbias offset3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffset4 offset3 attack_nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN RESISTOR
Xgain1 E gain1 VSS sky130_fd_pr__res_high_po w=0.35 l=1127 ; 4.5 Mohm in all, G_E about 5
Xgain2 gain1 gain2 VSS sky130_fd_pr__res_high_po w=0.35 l=1127
Xgain3 gain2 gain3 VSS sky130_fd_pr__res_high_po w=0.35 l=1127
Xgain4 gain3 gain_return VSS sky130_fd_pr__res_high_po w=0.35 l=1127

* POWER DOWN
Xreturn_switch gain_return PDB VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, still on at VMID = 0.81 V
Xpulldown E PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS (estimated)
Cwire_env env VSS 10f
Cwire_threshold threshold VSS 5f
Cwire_attack attack VSS 5f
Cwire_e E VSS 20f
Cwire_attack_pbias attack_pbias VSS 10f
Cwire_release_nbias release_nbias VSS 10f

Cwire_knee_gate KNEE_GATE VSS 5f
Cwire_knee_top knee_top VSS 5f
.ends anolevel_peak_detector
