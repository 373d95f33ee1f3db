Design review
=============

The plan was reviewed before design work by reading and hand calculation, in passes that each saw only the
specification and the plan. Each finding below was fixed in the plan and is covered by a bench or test. The
first two tables keep the figures of the revision-1 run (commit 548731b, schematic), as tt / ss_cold /
ff_hot unless stated. The revision-2 table gives the figures of the whole signoff run named in the README,
with the drawn core extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This run
   * - 1
     - Quad gates at VDD give an excess factor r of about 9, so the quads' noise reaches 14 to 21 uVrms and the
       summing node's total conductance cuts the feedback factor about tenfold.
     - breaks noise and offset
     - Fixed gate on the threshold-tracking rail VA (a replica of a quad device at VCM plus a buffer), loads R_L
       tied to VA. Revision 2 replaced the rail: the fixed gates sit at VDD and D tracks the overdrive instead.
     - noise and offset benches; core bench (r1, r2 and sum G / G1 at maximum and mid volume)
     - noise 5.8 / 4.6 / 8.2 uVrms; sum G / G1 2.7 at maximum and 4.9 at mid volume (tt)
   * - 2
     - Two paralleled devices add their currents, so the output rises 4 to 8 dB for 12 dB more input.
     - breaks limit_rise
     - Envelope amplifier (G_E about 5) on ENV minus VTHR ahead of the paralleled device.
     - limit bench, rise_db
     - rise 0.67 / 0.44 / 0.82 dB
   * - 3
     - With a loop gain of 2.4 the limiting tail settles with a time constant near 11 ms.
     - margin on limit_settle
     - Loop gain of 8 or more through G_E.
     - limit bench, settle_ms
     - settle 1.7 / 1.2 / 2.2 ms
   * - 4
     - The gain span falls to about 17.5 dB at ff_hot because the pair flattens when hot.
     - breaks gain_span
     - Design for x = 0.6 at ff_hot, VC through a divider straight to the pair.
     - vc_sweep at every corner
     - span 25.7 / 31.8 / 22.0 dB
   * - 5
     - The THD and tone benches sat on the knee, so the gain followed the ripple on C_E.
     - breaks thd and function_tt
     - VTH placed 6 dB (thd) or 10 dB (tone, wakeup) above the signal.
     - thd, tone and wakeup benches print knee_margin_db
     - margins 7.3 (thd), 12.8 (tone), 12.8 (wakeup) dB at tt, at least 6.6 and 11.5 dB at every corner
   * - 6
     - A minimum discharge switch leaks 100 to 150 pA at ff_hot against a 35 pA bleed.
     - margin; breaks thd at ff_hot with 5
     - Stacked long-channel switch, ENV leakage at most a tenth of I_REL, the VTH replica carries the same switch.
     - leakage bench at ff_hot
     - ENV leakage 4.8 pA at ff_hot, misses 3.5 pA (pending); 3.08 pA in revision 2
   * - 7
     - A 330 kHz summing-node pole against 0.7 MHz of GBW leaves 49 to 54 degrees.
     - breaks pm_diff
     - Lower quad impedance from 1; summing-node pole at least 3 GBW beta.
     - loop bench, pm_dm_deg and pm_cm_deg
     - pm_dm 85.6 / 88.6 / 84.1 deg, pm_cm 87.6 / 87.5 / 85.5 deg
   * - 8
     - With a soft knee a tone just below it is compressed 1.5 dB, and after wake-up C_E takes 4.5 ms to return.
     - breaks wakeup
     - Sharp knee from 2, tone 10 dB below the knee.
     - wakeup bench
     - peak error 0.024 / 0.023 / 0.021 dB

Second review
-------------

A second reading of the plan raised six cases. We ran each against the first-cut circuit with the bench
named below, at every CI corner in the whole signoff run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - Failing case
     - Fix
     - Covered by
     - This run
   * - 1
     - With the limiter dead, the limit bench found the knee where the output clips and passed on clipping.
     - The limit bench sets the knee through VTH, fails unless the knee found agrees with VTH minus VCM, and
       checks that the limited output is not clipped (THD of the limited tone).
     - own rows knee_tracks_vth (within 2 dB) and limited_unclipped (at most -26 dB)
     - knee error 0.11 / 2.12 / -0.06 dB, misses at ss_cold (pending); limited THD -33.2 / -32.7 / -32.2 dB.
       The bench ran one VTH value in revision 1; revision 2 runs two and meets both (see R2-4).
   * - 2
     - VTH is referred to the internal VCM and VC to VMID, neither of which has a port, so a poly corner moves
       the knee by about 8 dB for one user setting.
     - VC now feeds the gain-control divider against VDD/2, which the user can make. VTH still needs a
       buffered reference or an accurate internal one.
     - pending item vth_reference in revision 1
     - still open in revision 1; revision 2 refers VTH to VSS and VC to VDD (closed, see R2-4)
   * - 3
     - At ss_cold the gain at maximum volume could fall 5 dB at 8 kHz, and every gain row is taken at 1 kHz.
     - The OTA's GBW was raised (tail current and Miller capacitor) until the cold corner meets the row.
     - own row audio_band (8 kHz against 1 kHz at maximum volume, at most 1 dB)
     - droop 0.35 / 0.86 / 0.26 dB
   * - 4
     - Release from 10 dB of compression takes about 36 ms, not 100 ms, and no bench steps the input down.
     - C_E, I_REL, G_E and the knee must be solved together for 100 ms release and 10 ms settling.
     - pending item release_bench
     - not built yet
   * - 5
     - The offset bench ran at mid volume only, while minimum volume doubles the input-referred offset.
     - The offset bench runs at minimum, mid and maximum volume. A larger input pair and quads come with the
       drawn core.
     - own rows offset_min_volume and offset_max_volume, and the locked offset row at mid volume
     - 2.54 mV at minimum (misses, pending), 0.86 mV at mid, 0.47 mV at maximum (tt, 50 seeded samples);
       met in revision 2, see R2-3
   * - 6
     - The VA buffer's stability was never shown.
     - The loop bench breaks the VA buffer's loop with its real quad gates and GCU load.
     - own row pm_va (at least 55 deg), removed in revision 2 with the VA rail and its buffer
     - 96.5 / 95.1 / 97.7 deg (revision 1)

Revision 2
----------

The first circuit missed THD by 11 dB, and revision 2 of the plan answered it. One more reading pass, given
the specification, the revised plan and the quad-alone measurements, raised R2-1 to R2-4; R2-5 was found
in a revision-1 netlist with revision 2's quads. Figures are tt / ss_cold / ff_hot of the CI run at commit b66d69c
(``bash .ci/run`` in a clean clone), with the drawn core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 24 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This run
   * - R2-0
     - THD -44.1 / -45.6 / -45.7 dB against -55 dB (revision 1): the MRC2 cross devices kept about 0.24 V of
       overdrive against 0.15 V of signal, and BSIM4 bends a triode device's conductance with abs(V_DS).
     - breaks thd
     - Fixed quad gates at VDD with the GCU tail tracking the overdrive (D near 0.36 Vov), MRC2 as eight
       series segments a device, both quads in an isolated p-well on VCM. The VA rail, its buffer and the
       pm_va row went.
     - thd at every corner; own row quad_hd3 (MRC2 alone, at most -57 dB)
     - thd -64.1 / -58.8 / -68.4 dB; quad_hd3 -61.8 / -57.5 / -65.6 dB
   * - R2-1
     - Each input sees all four MRC1 devices into virtual grounds, so R_in is about 6 kOhm a side and the
       1 kOhm source costs 1.3 dB at mid volume.
     - breaks function_tt
     - K1/K2 re-centred for the source loading. The plan's 7.3 gave 17.7 dB at tt in the whole amplifier,
       so it sits near 6.6 (see the design notes).
     - tone bench (function_tt, function); vc_sweep (gain_span)
     - gain 16.7 / 17.0 / 16.4 dB; span 25.0 / 26.6 / 24.3 dB
   * - R2-2
     - At maximum gain beta falls to about 1/170 at ss_cold, so a 0.65 MHz OTA loses 3.6 to 7.4 dB at 8 kHz
       and the noise reaches 9.3 uVrms at ff_hot.
     - breaks audio_band; margin on noise
     - OTA GBW of at least 2 MHz at ss_cold and OTA noise of at most 1.4 uVrms at its input.
     - own rows ota_gbw, audio_band, noise_gain_max; noise at every corner
     - GBW 15.4 / 13.3 / 16.3 MHz; droop 0.0097 / 0.018 / 0.0074 dB; noise 5.66 / 4.69 / 6.84 uVrms
   * - R2-3
     - Input-referred offset is the OTA's offset times sum G / G1, 17 at x = -0.6, so 1.5 to 1.8 mV at
       minimum volume.
     - breaks offset at minimum volume
     - x from -0.5 at minimum volume to +0.65 at maximum, input pair of 12,000 um2 a side (three attempts in
       the design notes).
     - offset bench at three volumes (offset, offset_min_volume, offset_max_volume; 50 seeded samples at tt)
     - 1.33 / 0.506 / 0.286 mV at minimum, mid and maximum volume
   * - R2-4
     - A knee formed by a difference amplifier on ENV sits 3.9 to 4.3 dB above its VTH setting.
     - knee off its setting
     - V_CM + VTH formed from a VTH/R current into a matched resistor on the output common mode, through a
       follower matched to the rectifier at its crest current; VTH referred to VSS.
     - limit bench at VTH = 0.20 and 0.30 V (own rows knee_tracks_vth and knee_tracks_vth_high, within 1 dB)
     - 0.305 / 0.172 / 0.288 dB and 0.316 / 0.186 / 0.482 dB
   * - R2-5
     - The output stage drives the feedback quad's total conductance, about 40 uS a side at ff_hot; at 8 uA
       a side its gain is 3.3 and THD was -50 dB at ff_hot from the OTA.
     - breaks thd at ff_hot
     - Output stage at 60 uA a side with a W = 120, L = 2 driver; open-loop gain at 1 kHz under the quads'
       load of at least 75 dB at every corner.
     - own row ota_gain_1k (loop bench); thd at every corner
     - 78.3 / 78.7 / 75.9 dB
   * - R2-6
     - Opened only at O1, the common-mode loop read 67 deg while ringing near 30 kHz.
     - breaks pm_cm
     - Lead capacitors 1.25 pF a side.
     - pm_cm_integral, cm_step_damping
     - 68.7 / 91.6 / 69.2 deg; 0.77 / 0.70 / 0.75 (CI run 2fe2de0)
