Design notes
============

These notes keep each design failure met while building the first cut, with its cause and fix, and each
recorded attempt at a row that is still missed. Figures name the bench and corner that gave them.

Bias
----

- A PMOS diode on the drain of the copy follower put the follower in triode at every corner, because the
  pfet_01v8 threshold is high (a W=2 L=4 diode needs 1.24 V at 1 uA). The follower now drives a PMOS whose gate
  is held by an NMOS source follower, and VBP is a real diode fed from VBN.
- An NMOS pair loaded by PMOS diodes cannot run the VA buffer with inputs near 1.3 to 1.4 V. The buffer uses a
  folded cascode into a low-impedance output gate node.
- VBP read 5.5 % low at ss_cold because a resistor-biased cascode left the sink with 0.19 V. The cascode gate
  is tied to VSS and the error is 3.3 %.
- The replica overdrive was 0.29 V at L=4. At L=6 it is 0.36 V at tt, at the cost of 0.21 V of headroom under
  VA at ss_cold, so the output devices were widened to stay in weak inversion.
- VA overshot to 1.76 V on wake-up because the fold source hung on the slow VBP node. It now hangs on the copy
  gate and the overshoot is gone.

Gain control and peak detector
------------------------------

- The pair's slope factor is 1.55, not 1.3, so a divider ratio of 0.185 gave x = 0.53 at 85 C. The ratio is
  3/14, built from the same 140 kOhm unit as R_L so that it tracks.
- The first bleed was 56 pA because series stacks divide less than their count. The PMOS divider went from 8
  to 12 devices, giving 35 to 39 pA over the corners.
- With the replica bled like ENV, ENV sat about 40 mV under VTHR at the knee, because the followers conduct
  only near the peaks. The replica is bled at four times I_REL.
- A fast amplitude ramp lagged ENV by 45 mV and made the knee look late. Block tests use a slow staircase.
- A pull-down on E alone drew 0.2 uA from VMID through the 4.5 MOhm gain resistor in power-down. An lvt series
  switch now opens that path.

Benches
-------

- ngspice keeps vectors per plot, so a loop over analyses lost its own variables after the first analysis.
  Loop variables are made in the const plot, and each result is written or printed inside the loop.
- The tone and wakeup benches first ran 8.9 dB under the knee at tt, because the gain came out near 16.9 dB
  and the internal VCM is not 0.45 V at every corner. The tone is now 18 mV and VTH sits 0.28 V above 0.45 V,
  and each bench prints the margin it used.
- The post scripts failed with ModuleNotFoundError in a copy of the tree that had no editable install, because
  they imported the measurement package from the environment. They now put the project's root on the path
  themselves.

Core and output stage
---------------------

- The first closed-loop bandwidth was too low at maximum gain, because the quads' total conductance cuts the
  feedback factor. The OTA's GBW was raised with the tail current (20 uA) and a 12 pF Miller capacitor.
- The first-stage loads gave most of the 1/f noise. They are now long nfet_01v8 devices with source
  degeneration in res_high_po.
- The outputs latched high or low on start-up when the load bias came straight from VBP and the tail
  starved. The loads are biased from a replica of the pair, with a trim device driven by the common-mode
  amplifier. A later revision with the replica on the pair's own tail also held at every corner, but gave
  2.91 mV offset sigma at minimum volume against 2.54 mV, and 2.43 dB of knee error at ss_cold against 2.12 dB
  (whole signoff runs of both revisions), so it was not taken.
- The gain came out 0.6 dB low because the quad's input conductance loads the 1 kOhm microphone source.
  MRC1 was widened so that K1/K2 is 6.9 rather than 6.3.
- An early draft left a common-mode offset on the outputs. The reference branch of the common-mode amplifier
  now carries the same diode load as its output branch, so that the two branches match.

THD at 0.6 Vpp (row missed)
---------------------------

The thd row asks for -55 dB at mid volume, and the bench drives 0.66 Vpp differential out. The distortion is mostly third harmonic, and it
comes from MRC2, whose lvt devices see about 0.17 V per side. In a bench of the quad alone, HD3 falls as the
gate rail VA rises (-30 dB at VA = 1.20 V, -42 dB at 1.35 V, -49 dB at 1.55 V, -51 dB at 1.75 V). The channel
length has little effect. VA is set by the replica device in anolevel_bias, so each attempt lengthened the
replica to raise VA. Every figure below is the thd bench alone (`signoff sim signoff/preamp.toml thd`).

- First cut, replica L=6: -44.1 dB at tt, -45.6 dB at ss_cold, -45.7 dB at ff_hot (whole signoff run).
- Attempt 1, replica L=9: -48.7 dB at tt and -48.9 dB at ss_cold.
- Attempt 2, replica L=14: -52.0 dB at tt and -51.6 dB at ss_cold.
- Attempt 3, replica L=20: -55.0 dB at tt. At ss_cold the thd run did not finish within 30 minutes. VA then
  sits close to VDD, and the VA buffer has almost no headroom left (0.21 V at L=6 already), so we take this
  point as beyond the rail's reach. No lvt model covers L=28.

None of the three holds at every corner with headroom left on VA, so the first cut stays and the row stays
pending. A lower output common mode helped in a block bench (-46 dB with VCM at 0.424 V). The cures left are
a lower swing per quad device (longer MRC2 stacks with a higher VA buffer supply margin) or a linearised
quad, which belong to the drawn core.

Peak detector leakage (revision 1)
----------------------------------

The env_leakage row (at most 3.5 pA, a tenth of I_REL) reads 4.78 pA at ff_hot. The stacked discharge switch
is no longer the main path. The junctions of the envelope followers, the bleed stack and the switch on ENV add
up to the rest. Revision 2 meets the row (see Peak detector (revision 2) below).

Output stage (revision 2)
-------------------------

The second stage runs 42 uA a side into the feedback quad, with 2 pF Miller capacitors. The common-mode
loop senses the outputs through 2.5 MOhm a side, integrates the error against VCM in a 15 nA
transconductor and steers two degenerated sinks on the first-stage outputs (ports TRIMP and TRIMN). The
first-stage trim in the core is held off through VCMFB.

- The skeleton's common-mode amplifier sat 59 mV low at ss_cold. Its diode load turned the error into trim
  current at no more than the trim current over 2nU_T, and the core's load replica was 18 % short at
  ss_cold, so the pair ran out of range. The integrating loop now leaves about 1 mV at every corner.
- The open-loop gain at 1 kHz was 67 dB. With 12 pF of Miller capacitance the GBW was 2.2 MHz, so 1 kHz
  already lay on the one-pole slope. At 2 pF the GBW is 12 to 16 MHz, and the gain then rested on the DC
  gain at ff_hot (74 dB at maximum volume). The driver current went from 24 to 42 uA a side, which puts
  the supply at 122 uA at tt, over the 110 uA budget and well inside the power row.
- With the core's trim device steering the common mode, its current rose above 2 uA at ff_hot, the
  device entered triode and the open-loop gain fell by 3 dB. Long degenerated sinks in this block took
  over, and the trim device is held off.
- Sinks on O1P and O1N inside the block sat on the output-stage side of the loop bench's break, so the
  bench could not open the common-mode loop. They now hang on their own ports, which the top level ties
  to O1P and O1N and the loop bench ties to the first-stage side.
- A common-mode lead taken from the outputs straight to the sink gates was positive feedback. The lead
  now enters the integrator, whose output turns the sinks down through a PMOS steer.
- ss_cold has a second operating point with the outputs near VDD, because the input pair's tail has only
  0.17 V there and a rising common mode cuts the pair off. The operating point of vc_sweep, thd and noise
  at maximum volume fell back to a transient one and landed on it. A bleed of about 0.7 uA into each
  first-stage output and two weak lvt followers that conduct only with the integrator at its top remove
  that point. With bleeds of 0.25 and 0.5 uA, fresh operating points at some volumes still failed at
  ss_cold.
- The bleed as one VBP unit raised the noise at tt from 8.83 to 9.23 uVrms through its 1/f noise. Four
  units of four times the width in series carry a little less current, and the noise reads 8.81 uVrms.
- An early integrator with a resistor zero and no bleed relaxed between the rails with a period near 1 ms
  from a start with the outputs at VDD. With the lead capacitors and the bleed the outputs settle within
  1 ms from that start at every corner.
- The steer and the release followers drew 1.07 uA from VDD at ff_hot in power-down and pulled VCM down by
  0.19 V through the keepers and the quads. They now hang on a switch that VBP opens in power-down.

With 13 pF added on each summing node, as a stand-in for the larger input pair, pm_diff reads 58.3, 51.1
and 65.5 deg at tt, ss_cold and ff_hot, so a larger pair will need its summing-node pole placed with care.

Peak detector (revision 2)
--------------------------

The user sets VTH against VSS, and the knee's output peak per side above the output common mode equals
VTH. An amplifier holds VTH across R1 (1 MOhm to VSS), and a mirror drives VTH/R1 through the matched R2,
which hangs from a copy of VCM. Two matched PMOS at equal currents shift VCM up and back down, so the copy
takes the current of R2 while VCM gives none. The replica follower sees VCM + VTH and is bled at three
times the hold bleed, the followers' current near the crest. The loop leaves the block at KNEE_DRIVE and
returns at KNEE_GATE, where the loop bench breaks it.

- The first copy of VCM used shifters of W=8 L=8. At ss_cold the pfet threshold near 1 V put their source
  at 1.59 V, the feed ran out of headroom and the copy sat 95 mV under VCM. At W=160 L=4 the node that
  drives the replica lies within 7.7 mV of VCM + VTH at every corner for VTH of 0.2 and 0.3 V, the worst
  at ss_cold and 0.3 V (0.22 dB).
- The VTH-to-current path drew 0.55 uA in power-down through R1 and the mirror diode, because the
  converter's gate floated high. PD and PDB now hold the gate low and the mirror off.
- env_leakage read 4.78 pA at ff_hot. Of that, 1.49 pA came from the followers' source junctions, 1.96
  pA from the bleed stack and 1.33 pA from the discharge switch, mostly the off current of the stacks that
  feeds their inner junctions. The followers now share one source diffusion, the bleed is two devices of
  W=0.42 L=14 and the discharge switch four of W=0.42 L=15. The bench reads 3.08 pA.
- A discharge switch of W=0.42 L=20 stopped every operating point converging at ss_cold, so L=15 is
  used.
- Cutting the knee search's records from 20 to 12 ms raised the knee error to 0.5 to 0.97 dB, because
  near the knee the envelope settles with a time constant near 15 ms. The records stay at 20 ms, the
  search runs at a 10 us step and reads the gain at the knee from its last two trials.

The bleed is about 40 pA at tt, 49 pA at ss_cold and 36 pA at ff_hot, against 39, 35 and 41 pA before,
so release at ss_cold is about 30 % faster than in revision 1.

.. list-table:: Rows of the output stage and the peak detector on the schematic
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - ota_gain_1k (dB, at least 75)
     - 78.7
     - 79.4
     - 76.2
   * - ota_gbw (MHz, at least 2)
     - 14.7
     - 12.5
     - 16.5
   * - pm_diff (deg, at least 55)
     - 71.2
     - 65.3
     - 76.2
   * - pm_cm (deg, at least 55)
     - 90.1
     - 68.0
     - 91.1
   * - pm_knee (deg, at least 55)
     - 86.5
     - 86.4
     - 86.5
   * - output_common_mode (mV, within 10)
     - -0.40
     - -0.79
     - -0.34
   * - audio_band (dB, at most 1)
     - 0.02
     - 0.01
     - 0.04
   * - knee_tracks_vth, VTH 0.20 V (dB, within 1)
     - 0.19
     - 0.03
     - 0.13
   * - knee_tracks_vth_high, VTH 0.30 V (dB, within 1)
     - 0.24
     - 0.09
     - 0.34
   * - env_leakage (pA, at most 3.5 at ff_hot)
     - 1.86
     - 1.81
     - 3.08
