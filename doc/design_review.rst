Design review
=============

The plan was reviewed before design work by reading and hand calculation, in passes that each saw only the
specification and the plan. Each finding below was fixed in the plan and is covered by a bench or test. The
result column gives the figure of the run named in the README (schematic, every CI corner unless stated).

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
       tied to VA.
     - noise and offset benches; core bench (r1, r2 and sum G / G1 at maximum and mid volume)
     - see `Results`_
   * - 2
     - Two paralleled devices add their currents, so the output rises 4 to 8 dB for 12 dB more input.
     - breaks limit_rise
     - Envelope amplifier (G_E about 5) on ENV minus VTHR ahead of the paralleled device.
     - limit bench, rise_db
     - see `Results`_
   * - 3
     - With a loop gain of 2.4 the limiting tail settles with a time constant near 11 ms.
     - margin on limit_settle
     - Loop gain of 8 or more through G_E.
     - limit bench, settle_ms
     - see `Results`_
   * - 4
     - The gain span falls to about 17.5 dB at ff_hot because the pair flattens when hot.
     - breaks gain_span
     - Design for x = 0.6 at ff_hot, VC through a divider straight to the pair.
     - vc_sweep at every corner
     - see `Results`_
   * - 5
     - The THD and tone benches sat on the knee, so the gain followed the ripple on C_E.
     - breaks thd and function_tt
     - VTH placed 6 dB (thd) or 10 dB (tone, wakeup) above the signal.
     - thd, tone and wakeup benches print knee_margin_db
     - see `Results`_
   * - 6
     - A minimum discharge switch leaks 100 to 150 pA at ff_hot against a 35 pA bleed.
     - margin; breaks thd at ff_hot with 5
     - Stacked long-channel switch, ENV leakage at most a tenth of I_REL, the VTH replica carries the same switch.
     - leakage bench at ff_hot
     - see `Results`_
   * - 7
     - A 330 kHz summing-node pole against 0.7 MHz of GBW leaves 49 to 54 degrees.
     - breaks pm_diff
     - Lower quad impedance from 1; summing-node pole at least 3 GBW beta.
     - loop bench, pm_dm_deg and pm_cm_deg
     - see `Results`_
   * - 8
     - With a soft knee a tone just below it is compressed 1.5 dB, and after wake-up C_E takes 4.5 ms to return.
     - breaks wakeup
     - Sharp knee from 2, tone 10 dB below the knee.
     - wakeup bench
     - see `Results`_
