Design review
=============

The plan was reviewed before design work by reading and hand calculation, in passes that each saw only the
specification and the plan. Each finding below was fixed in the plan and is covered by a bench or test. The
first two tables keep the figures of the revision-1 run (commit 548731b, schematic), as tt / ss_cold /
ff_hot unless stated. The revision-2 table gives the figures of the whole signoff run named in the README, with
the drawn core extracted.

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
     - ENV leakage 4.8 pA at ff_hot, misses 3.5 pA (pending)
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
       The bench runs one VTH value so far.
   * - 2
     - VTH is referred to the internal VCM and VC to VMID, neither of which has a port, so a poly corner moves
       the knee by about 8 dB for one user setting.
     - VC now feeds the gain-control divider against VDD/2, which the user can make. VTH still needs a
       buffered reference or an accurate internal one.
     - pending item vth_reference
     - still open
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
     - 2.54 mV at minimum (misses, pending), 0.86 mV at mid, 0.47 mV at maximum (tt, 50 seeded samples)
   * - 6
     - The VA buffer's stability was never shown.
     - The loop bench breaks the VA buffer's loop with its real quad gates and GCU load.
     - own row pm_va (at least 55 deg), removed in revision 2 with the VA rail and its buffer
     - 96.5 / 95.1 / 97.7 deg (revision 1)
