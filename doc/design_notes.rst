Design notes
============

These notes keep each design failure met while building the amplifier, with its cause and fix, and each
recorded attempt at a row that was or is still missed. Figures name the bench and corner that gave them.

Bias
----

IBIAS flows through a reference of six MRC2 segments (nfet_01v8_lvt, W=1 L=4.4) into the VCM resistor, with
the body on VCM as in the quads' p-well. At 0.73 uA per square its V_GS sits 0.04 to 0.05 V above the quads'
linear threshold at every corner, so the IBIAS pin carries VCM + Vt and the gain control reads the overdrive
from it. The copy follower is a copy of the reference, so its source sits at VCM and its resistor carries IBIAS.
Nothing else connects to VCM except gates and the quads' well.

- A PMOS diode on the drain of the copy follower put the follower in triode at every corner, because the
  pfet_01v8 threshold is high (a W=2 L=4 diode needs 1.24 V at 1 uA). The follower now drives a PMOS whose gate
  is held by an NMOS source follower, and VBP is a real diode fed from VBN.
- The single W=0.42 L=6 reference of the first cut ran at 14 uA per square, so the IBIAS pin sat 0.9 V above
  VCM and only 0.2 V under VDD at ss_cold. It said nothing about the quads' threshold, and it was replaced by
  the six segments above.
- A source follower that held VCM at the resistor-defined level took the common-mode loop's margin away
  (pm_cm 51.9, 48.7 and 48.6 deg at tt, ss_cold and ff_hot). The quads' well on VCM takes part in that loop
  above about 30 kHz, and the loop was compensated with the well on a 410 kOhm node. VCM stays the resistor
  node until the output stage's common-mode lead is sized for a held well (Output swing at the highest knee).

Gain control
------------

The pair is nfet_01v8_lvt in weak inversion, nine VC units against eight VMID units and eight E units. Its
tail is four copies of a sink that an amplifier sets so that VDD - VCM - V_GS(reference) stands across
5 1/3 load units. D = R_L I_T / 2 then follows the quads' overdrive with a ratio set by resistor and device
counts. The amplifier's sense input is the bottom of that resistor and its reference input is the IBIAS pin,
so no current is taken from VCM.

The vc_sweep bench prints x at both ends of the VC range and D over Vov at mid volume, with Vov = VDD - VCM - Vt
and Vt from a linear extrapolation of one MRC2 segment's conductance at its steepest point (zero source-body
bias, VCM at the source). The core bench gives the noise gains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Vov (V)
     - 0.880
     - 0.593
     - 1.162
   * - D / Vov at mid volume
     - 0.359
     - 0.356
     - 0.361
   * - x at minimum / maximum volume
     - -0.51 / +0.65
     - -0.55 / +0.69
     - -0.48 / +0.61
   * - noise_gain_max (at most 3.5)
     - 3.18
     - 3.29
     - 3.17
   * - noise_gain_mid (at most 6)
     - 5.60
     - 5.80
     - 5.61

We run D near 0.36 Vov, not the 0.31 to 0.34 that a square-law reading asks for. The lvt conductance bends
with overdrive (mobility reduction), so a cross device at VDD - D keeps more conductance than the linear law
predicts and r1 comes out higher. Three settings were run through the core bench:

- D = 0.318 Vov (six load units): noise_gain_max 3.74, 3.84 and 3.76, noise_gain_mid 6.51, 6.71 and 6.56 at tt,
  ss_cold and ff_hot. Both rows missed.
- D = 0.346 Vov (5.5 units): 3.32, 3.43, 3.32 and 5.83, 6.04, 5.84. noise_gain_mid missed at ss_cold.
- D = 0.357 Vov (5 1/3 units): the table above. The thd bench gives -64.1, -60.0 and -70.7 dB.

The pair's transfer scales with n U_T, so x spreads with temperature (and with VDD through the ratiometric
VC). We set x at tt and take the spread: the span is 24.8, 26.5 and 24.1 dB at tt, ss_cold and ff_hot. A
temperature-tracking VC scaling would need a PTAT multiplier ahead of the pair and was not built. The larger
x at ss_cold lowers the feedback factor at maximum volume, and the audio_band row reads 1.06 dB there. With
four of twenty-two units in the divider it reads 0.95 dB at ss_cold, but x at tt then runs from -0.49 to +0.63
and the span drops to 23.7 dB (vc_sweep at tt and ss_cold). We keep four of twenty-one and leave that row to
the OTA's bandwidth at ss_cold.

- The first overdrive amplifier had a W=2 L=4 PMOS mirror. At ss_cold its V_SG was 1.25 V, the sense device
  was left with 0.10 V and the loop settled 10 mV off. A W=20 L=2 mirror and an L=4 sense device leave 0.25 V.
- The sink sat at VDD - Vov while the tail sat near 0.3 to 0.55 V, and channel-length modulation spread D by
  2 % across the corners. A cascode of four pair units on VMID puts the sink drain at the tail voltage.
- In power-down the sense input sits at VDD, and 2.3 uA ran from the PMOS mirror through the degeneration
  into the grounded tail bias (pd bench, ff_hot). A PMOS switch now opens the amplifier supply, and the pd
  bench reads 0.66 nA.
- In power-down the VC pin fed about 0.4 uA through the divider into the unpowered VMID divider. An lvt switch
  at the divider's VMID end opens that path.
- A DC sweep of the threshold probe re-solved the whole amplifier at every point, and at ff_hot each point fell
  back to source stepping. The probe gate is ramped in a transient instead.

Start-up
--------

The startup bench ramps VDD from zero in 100 us with PD low and the coupling capacitors holding their
operating charge, and every on-chip node starts from zero. A node has started when it enters and stays within
1 % of its DC operating value. VBP, VBN, VCM, the tail bias and the output common mode all start by 0.103 ms at
every corner, so the ramp itself sets the time.

The same bench then ramps VDD with empty capacitors, as at the first power-up, and times INP and INN into 1 %
of their operating value. The capacitors charge through MRC1 and MRC2 in series from the outputs, which the
common-mode loop holds at VCM, with a time constant near 110 ms at tt. They take 482 ms at tt, 388 ms at
ss_cold and 495 ms at ff_hot. VCM reads low until the inputs have charged, because the empty inputs
forward-bias the junctions of MRC1 from the quads' well on VCM. A first power-up with PD high is much slower:
the keepers charge the capacitors from VCM, which IBIAS alone feeds. With PD held high through the ramp, INP was still 24 mV under its operating value
after 2.9 s at tt.

Peak detector
-------------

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

Core, revision 2
----------------

The core holds both quads in the isolated p-well on VCM, the input pair, its tail and the first-stage
loads. Every matched device is built from repeated units that a common-centroid layout can place, and
each group has a dummy at each end.

.. list-table::
   :header-rows: 1

   * - group
     - units
     - reason
   * - MRC1
     - four a device, W=1.4 L=12, ABCD DCBA
     - G1 = 48 to 56 uS at maximum gain at tt (R_MRC1 = 2/G1, 36 to 42 kOhm differential), R_in 5.1 to 6.7 kOhm
   * - MRC2
     - four stacks a device, eight segments of W=1 L=6.72 each
     - K1/K2 = 6.6 at x = 0
   * - input pair
     - 16 a side, pfet_01v8 W=750 L=1
     - 12,000 um2 a side for offset, gm/ID near 22
   * - loads
     - 18 a side, nfet_01v8 W=2.5 L=20 at 0.5 uA, 27.8 kOhm shared degeneration
     - offset and flicker noise
   * - trim
     - one load unit a side at 1 uA on its own 252 kOhm
     - copies the common-mode amplifier's diode
   * - start-up pull-up
     - four W=0.42 L=20 PMOS in series a side, gate on VBP
     - about 20 nA into O1P and O1N

The inner diffusions of an MRC2 stack are uncontacted and 0.21 um long, and each segment is given half of
one (ad = 0.105 W, pd = 0.21). The contacted ends keep ad = 0.29 W.

We set K1/K2 to 6.6 rather than 7.3. The gain control runs x from -0.5 to +0.65, so mid volume sits near
x = +0.06 in the core bench and +0.1 in the whole amplifier, which adds 1.0 to 1.7 dB. At K1/K2 = 7.5 the
whole amplifier gave 17.7 dB at 1 kHz and tt with the tail that tracks Vov. At 6.6 the tone bench reads
16.6 dB there, and 15.6 dB with the fixed gain-control tail, whose x is +0.04 at mid volume.

Results
~~~~~~~

The fixed-tail column comes from ``signoff sim signoff/preamp.toml BENCH --corner CORNER`` with the gain
control whose tail is fixed. The other column comes from the same decks and core, run outside signoff with
the gain control whose tail tracks Vov (D near 0.36 Vov). There the loop and core decks carry that gain
control's ports.

.. list-table::
   :header-rows: 1

   * - figure
     - fixed tail (tt, ss_cold, ff_hot)
     - tail tracking Vov (tt, ss_cold, ff_hot)
   * - tone.gain_db
     - 15.55, 15.92, 15.11
     - 16.61, 16.75, 16.38
   * - quad.hd3_db
     - -61.9, -56.2, -66.4
     - -61.8, -57.5, -65.6
   * - thd.thd_db
     - -65.2, -59.5, -70.9
     - -64.4, -60.4, -69.3
   * - noise.vn_in_uvrms
     - 6.82, 3.40, 13.24
     - 5.58, 5.23, 6.65
   * - loop.pm_dm_deg
     - 86.7, 87.3, 87.7
     - 86.0, 88.4, 84.4
   * - loop.pm_cm_deg
     - 82.0, 88.9, 83.4
     - 84.8, 90.9, 87.1
   * - core.noise_gain_max
     - 3.98, 2.18, 6.49
     - 3.25, 3.36, 3.25
   * - core.noise_gain_mid
     - 7.28, 4.34, 11.38
     - 5.73, 5.93, 5.73
   * - vc_sweep.droop_8k_db
     - 0.50, 0.30, 0.98
     - 0.37, 0.77, 0.30

With the fixed tail, D does not follow Vov. At ff_hot r1 reaches 5.5 at maximum gain, which breaks the noise
row and both noise-gain rows, and at ss_cold D is 0.27 V against a Vov near 0.6 V, which leaves the quad at
-56.2 dB. Both recover with the tail that tracks Vov. The quad bench reads the gate levels from the whole
amplifier at mid volume, so its figure follows the gain control and VCM (0.49 V at ss_cold). Those levels
also move with the envelope node's DC state. With the tail that tracks Vov, the same core gave D = 0.202 V
at ss_cold in the first version of this bench and 0.188 V in the present one (-57.6 and -57.5 dB).

The OTA's noise at its own input is 1.0, 1.04 and 1.14 uVrms at tt, ss_cold and ff_hot. We take it from the
per-device contributions of a .noise run at maximum volume (pair, loads, degeneration, trim and output
stage), divided by the noise gain and by the source loss (R_in + 1 kOhm)/R_in. No bench prints it, because
the summing nodes are inside the core and the noise gain cannot be measured from the ports.

MRC2 linearity
~~~~~~~~~~~~~~

A quad alone at ss_cold, VCM = 0.49 V and D = 0.19 V gives -57.1 dB with segments of L=3.36, -57.4 dB at
L=6.72 and -57.6 dB at L=10.1 (W=1, eight segments). At equal W/L a wider segment is worse (W/L = 0.25 gives
-57.6 dB at W=1 and -55.5 dB at W=4, with VCM = 0.45 V and D = 0.31 Vov), and a segment W/L of 0.5 costs
2 dB. MRC2 therefore uses four stacks a device of narrow, long segments.

Offset
~~~~~~

The input-referred offset is the OTA's offset times the noise gain, times the source loss. At minimum
volume that product is 16.8 with the tail that tracks Vov (x = -0.54) and 22.8 with the fixed tail
(x = -0.60). A small-signal split at minimum volume, with the tail that tracks Vov, gives:

.. list-table::
   :header-rows: 1

   * - group
     - share of the variance
   * - input pair
     - 89.6 %
   * - load degeneration resistors
     - 5.6 %
   * - load units
     - 3.8 %
   * - trim units
     - 0.7 %
   * - output stage and pull-up
     - 0.3 %

The quads add nothing while INP, INN and the outputs sit at one common mode. Three attempts were made on
the pair area, each with the offset bench at 50 samples (``signoff sim signoff/preamp.toml offset --corner
tt``) and with the same 50 seeds on the gain control whose tail tracks Vov.

.. list-table::
   :header-rows: 1

   * - attempt
     - pair a side
     - fixed tail (min, mid, max volume, mV)
     - tail tracking Vov (min, mid, max volume, mV)
   * - 1
     - 8,480 um2 (16 x W=530)
     - 1.87, 0.66, 0.36
     - 1.28, 0.49, 0.27
   * - 2
     - 12,000 um2 (16 x W=750)
     - 1.59, 0.56, 0.30
     - 1.08, 0.41, 0.23
   * - 3
     - 14,000 um2 (16 x W=875)
     - 1.48, 0.52, 0.28
     - 1.00, 0.38, 0.22

We keep attempt 2. With the fixed tail, offset_min_volume stays missed at 1.59 mV. With the tail that tracks
Vov it holds, and the small-signal split predicts 1.34 mV, so these 50 samples draw about 20 % below the
expected sigma. Attempt 3 holds both ways, but the pair then takes about 0.05 mm2 with its finger overhead,
against a core budget of 0.06 mm2.

Failures met
~~~~~~~~~~~~

- A pair at L=2 settled at ss_cold with the outputs at VDD, the summing nodes at 1.17 V and the pair off,
  because its threshold exceeded the 0.45 V left between VDD and the summing nodes. At L=1 the operating
  point was right.
- With the trim device on the loads' degeneration resistor and strong degeneration (gm R near 4), 5 and 6 of
  the 50 offset samples read 40 to 310 mV with the outputs at VDD. The loads took back the current that the
  trim gave up, so the common-mode loop had almost no authority, and a 2 % error of the replica tail used it
  up. Each trim device now has its own resistor.
- With the trim on its own resistor, the operating point at ss_cold settled in the state of the first item
  (pair off, O1P left floating between leakage currents). About 20 nA from VDD into O1P and O1N moves it, and
  the operating point is now right at every corner, also when started from the latched voltages.
- The first quad bench set reltol=1e-6 for the whole deck and left the second core's first-stage outputs
  open. Its operating point fell back to a transient one at ss_cold and ff_hot, and at ss_cold that state
  had VCM 17 mV low, which read -56.7 dB instead of -56.2 dB. The bench now holds O1P and O1N of the second
  core and tightens the tolerance (1e-5, with the same figures as 1e-6) only after the operating point.
- An ngspice run without the signoff start-up file gave a sane offset for a sample that signoff saw latched,
  because the default compatibility mode took another path to the operating point. Runs outside signoff must
  use its start-up file, which sets ngbehavior=hsa.

Core layout
-----------

layout/anolevel_core.py draws the core flat, from bottom to top: the degeneration resistors, the loads and
bias diodes in rows over p-tap strips, the tail and the start-up pull-ups in one n-well on VDD, the input
pair in two rows of 2-finger units (fingers of W = 125) in its own n-well on TAIL, and the two quads side
by side in one deep n-well. Each net runs in met2 along a row and reaches a met3 bus beside the arrays. The
replica pair stands beside the first pair row in a third n-well. The pair rows are ABBA and alternate from
row to row, each quad is a column of strips in centroid order (MRC1 ABCD DCBA twice, MRC2 likewise in
stacks), and every array ends in dummies. The drawing is checked with the core configuration (Magic DRC
and KLayout's deck, netgen LVS, and the gain of the extracted core at every corner).

- The first quad drawing shorted SUMP to SUMN. Both quads had the same strip pitch, so the summing-node
  stubs of MRC1 and MRC2 met on the shared buses. MRC2 now sits half a pitch off MRC1.
- Magic flagged every quad strip for LU.2.1 (no p-tap within 15 um in the deep n-well), because the MRC2
  strips are 55 um long. Each strip now has its own p-tap row on VCM under it, which also ties the dummies.
- Adjacent poly heads of one net drew their npc boxes 0.25 um apart (npc.2 asks 0.27 um). The npc now
  reaches 0.15 um past each head, so neighbours merge.
- Via2 cuts at centres off the 5 nm grid came out 0.195 um wide. Every via and wire centre is now snapped
  before its edges are placed.
- Mirrored resistor blocks ran their terminal lines across each other's drops and shorted DEGEN_N to
  TRIM_N. A terminal line now runs the higher the nearer its resistor is to its bus.
- The first pair drawing used fingers of W=25, 960 in all, and the extracted core held 1,320 devices. Whole-
  amplifier benches ran about ten times slower than on the schematic (vc_sweep 10 minutes at tt). The pair
  now uses fingers of W=125, six a schematic device, with an n-tap column after every eight units so that
  LU.2 still holds in rows 125 um tall. The extraction holds 492 devices and the thd bench takes 93 s at tt
  against 37 s on the schematic.
- The core takes 0.080 mm2 (signoff run of signoff/core.toml), against 0.06 mm2 in the plan's budget. The
  input pair alone fills about 0.04 mm2 at 12,000 um2 a side, which the offset row at minimum volume
  needed.

THD at 0.6 Vpp (revision 1)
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

Revision 2 of the plan took the other way out: the fixed quad gates went to VDD with D tracking the
overdrive, MRC2 became eight series segments a stack with its body on VCM in an isolated p-well, and the
output stage runs several times the current. The thd bench now reads -58.8 dB or better at every corner
(ss_cold is the worst; see Core, revision 2).

Peak detector leakage (revision 1)
----------------------------------

The env_leakage row (at most 3.5 pA, a tenth of I_REL) reads 4.78 pA at ff_hot. The stacked discharge switch
is no longer the main path. The junctions of the envelope followers, the bleed stack and the switch on ENV add
up to the rest. Revision 2 meets the row (see Peak detector (revision 2) below).

Output stage (revision 2)
-------------------------

The second stage ran 42 uA a side into the feedback quad (60 uA since the loop closure below), with 2 pF
Miller capacitors. The common-mode loop senses the outputs through 2.5 MOhm a side, integrates the error
against VCM in a 15 nA transconductor and steers two degenerated sinks on the first-stage outputs (ports
TRIMP and TRIMN). The first-stage trim in the core is held off through VCMFB.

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

Loop closure on the drawn core
------------------------------

With the extracted core in every preamp bench, the loop bench read pm_diff 53.1, 57.7 and 50.7 deg,
pm_cm 45.7, 50.0 and 38.2 deg, and ota_gain_1k 74.5, 75.5 and 71.9 dB at tt, ss_cold and ff_hot (the
last whole run). The pair's 12,000 um2 a side puts the summing nodes' pole near 0.9 MHz, under a
differential crossover near 0.48 MHz, and the OTA's DC gain rested at 75 dB at tt and 72 dB at ff_hot.
Each attempt below was run on the loop bench outside signoff, on the same decks, extracted core and
corner headers as ``signoff sim signoff/preamp.toml loop``, with only the output stage changed.

- Attempt 1, driver gm/ID and current: W = 44 (L = 1) at 42 uA raised ota_gain_1k by 1.4 dB at ff_hot;
  60 units with W = 30 by 2.3 dB; 60 units with W = 60, L = 2 by 2.6 dB. The phase margins moved by
  less than a degree, so gain alone could not close the margins.
- Attempt 2, the Miller zero resistor: from 10.6 to 40, 60, 100, 120 and 170 um of res_high_po (about
  10 to 150 kOhm) pm_diff at ff_hot went 50.7, 56.3, 59.8, 65.3, 67.0 and 64.4 deg. A left-half-plane
  zero near 0.8 MHz offsets the summing nodes' pole. Above 120 um the crossover moves up to 0.7 to 1 MHz
  and the margin at tt falls again (51.4 deg at 170 um). The common-mode margin rose only to 52.9 deg at
  ff_hot.
- Attempt 3, the common-mode loop: four times the steer degeneration gave pm_cm 63.3 deg at ff_hot, but
  at ss_cold the integrator then sat at 0.04 V, the steer could not pass the 1.8 uA that the trims need,
  and the output common mode read 12 mV low; the margin read there belonged to a loop with its integrator
  at the rail. Twice the degeneration (about 93 kOhm) and a smaller lead (0.5 pF a side from 0.8 pF)
  leave the integrator at 0.27 V at ss_cold and give the common-mode loop 62.5 deg at ff_hot.

The output stage now runs 60 units a side into a driver of W = 120, L = 2 (gm/ID near 18), with about
100 kOhm in series with each 2 pF Miller capacitor. At commit 62ab056, ``signoff sim signoff/preamp.toml
loop --corner C`` reads pm_diff 75.9, 83.2 and 70.1 deg, pm_cm 67.2, 72.5 and 62.5 deg and ota_gain_1k 78.3, 78.7 and
75.9 dB at tt, ss_cold and ff_hot, and the power bench 292 uW at tt against 360 uW. The integrator
change below (wake-up) then moved pm_cm at ff_hot to 59.4 deg (CI run at commit b66d69c).

- The project's phase-margin measure read only the first unity crossing. With four times the steer
  degeneration the common-mode loop dipped below unity near 30 kHz and rose above it again up to 0.25 MHz,
  and the first crossing read 100 deg where the second had 50. A loop gain that rose above unity near 2 MHz
  after turning a whole turn read -211 deg. The measure now takes every crossing, and every point above
  unity after the first, by its distance from the nearest odd multiple of 180 deg, and keeps the worst.

Wake-up at the corner crossings
-------------------------------

The first ``make crossings`` run read the wakeup row at 7.24 dB (ff, 1.98 V, 85 C, passives high), 3.55 dB
(ss, 1.62 V, 85 C) and 1.14 dB (ss, 1.98 V, -40 C). In every case the output stayed at zero for 340 to
520 us after power-down release and then jumped, so the first peak from 500 us on came out of that jump.
The CI corners came alive 370 to 460 us after release (the wakeup bench's own record), inside the 500 us
only by luck.

The cause is the common-mode integrator. In power-down INTEGRAL drifts to about 1.56 V, where the steer
is off, so after release the trims take nothing from the first-stage outputs, O1 rises to VDD within
10 us, the outputs fall to VSS, and VCM is dragged down to 0.41 V by the quads' p-well junctions. The loop
comes back only when the 15 nA integrator has slewed INTEGRAL down to its operating level (0.27 to 0.94 V
across the corners), about 1.4 V/ms at the worst crossing.

Four times the integrator current (two dividers in series) cut the common-mode margin to 43 deg, with a
crossing near 40 kHz, and the ss_cold operating point of the loop bench went wrong. Twice the current
(four dividers) keeps pm_cm at 59.4 deg at ff_hot in the loop bench and brings the worst crossing alive
286 us after release, with its peaks from 500 us on within 0.05 dB.

The second ``make crossings`` run, on that circuit, read every wakeup figure at 0.08 dB or less and every
phase margin at 59 deg or more. One case misses: gain_span is 19.56 dB at ff, 1.62 V, 85 C and 20.0 dB
at ss, 1.62 V, 85 C. VC is ratiometric, so its swing is a tenth smaller at 1.62 V than at 1.8 V, and the
hot GCU pair turns the same VC into less x (x from -0.41 to +0.55 there, against -0.48 to +0.61 at ff_hot).
A wider VC divider would raise x at every corner, but x at minimum volume sets the offset at minimum
volume, which reads 1.33 mV against 1.5 mV (CI run at commit b66d69c). The case stays in signoff/pending
as crossing_gain_span.

- The first crossings table marked twelve cells "did not run" that had run: tools/crossings.py took any
  non-zero exit of ``signoff sim`` as a failed run, and signoff sim exits non-zero when a row misses. It
  now takes the figures that the run wrote, after deleting any left from an earlier run, and a bench that
  writes none still reads "did not run".

Common-mode loop at the integrator
----------------------------------

The loop bench opened the common-mode loop only at O1P/O1N. There the return ratio passes unity near
34 kHz while its phase swings from -130 to -43 deg, and pm_cm read 66.8 deg at tt. The output common mode
nevertheless rang near 30 kHz after a step. The loop has two poles below about 100 Hz, one of them the
hold capacitor on INTEGRAL, which hold its phase near -180 deg up to the crossover, while the zero that the
0.5 pF lead capacitors give lay above it. The loop bench now also opens the loop between INTEGRAL and the
gates of the steer and the release followers (row pm_cm_integral), and the cm_step bench steps 2 uA into
each output at minimum volume and reads the damping of the output common mode (row cm_step_damping,
0.54 for 55 deg in a second-order loop). Before the mend ``signoff sim`` read pm_cm_integral 28.6, 57.5
and 28.0 deg and cm_step_damping 0.23, 0.49 and 0.21 at tt, ss_cold and ff_hot.

Opened at INTEGRAL, the rest of the path regenerates at DC, so the return ratio is negative below about 10 Hz and the project's phase-margin measure refused
it. measure.crossing_margin reads every unity crossing by its distance from an odd multiple of 180 deg.

A larger lead lowers the zero, which lies near the integrator's transconductance over the lead
capacitance, and raises the gain of the proportional path that it forms, so the crossover rises above the zero. It also
raises the gain of the faster loop that pm_cm reads at O1, which crosses near 0.25 MHz and draws its phase
from the same lead. Each attempt below ran on copies of the signoff loop deck, with the extracted core
and only the output stage changed, at tt, ss_cold and ff_hot, and attempt 2 and the kept size also at the
six crossings of crossings.toml.

- Attempt 1, 20 um square leads (about 0.8 pF): pm_cm_integral 48.7, 76.0 and 48.6 deg.
- Attempt 2, 22 um square leads (about 0.97 pF): 57.6, 83.2 and 57.8 deg at the CI corners, but 52.5 deg
  at ff, 1.98 V, -40 C and 55.1 deg at ss, 1.98 V, -40 C.
- Attempt 3, 25 um square leads with 625 or 940 kOhm of res_high_po in series with each: pm_cm at O1
  fell to 40.9 and 41.5 deg at ff_hot, because the fast loop loses the lead's phase.
- 30 um square leads gave pm_cm_integral 83.4 deg at ff_hot, and pm_cm at O1 55.5 deg there.

We kept 25 um square leads (about 1.25 pF a side). ``signoff sim`` then reads pm_cm_integral 68.7, 91.6
and 69.2 deg, cm_step_damping 0.77, 0.70 and 0.75 (both lower bounds at tt and ss_cold, where the second
ringing lobe stays under the 10 uV floor), pm_cm 63.5, 66.9 and 56.1 deg and pm_diff 74.7, 82.1 and
68.9 deg at tt, ss_cold and ff_hot. The limit, wakeup, thd, tone and swing rows read within 0.15 dB of
the CI run at commit 701731a, and output_swing_thd still misses at ff_hot (-26.5 dB). Start-up reads
0.27, 0.23 and 0.32 ms against 0.32, 0.24 and 0.36 ms. ``make crossings`` on this circuit reads
pm_cm_integral 64.6 deg or more and pm_cm 56.2 deg or more at the six crossings, with every wakeup figure
at 0.08 dB or less.

- The first cm_step deck stepped the current in 100 ns. The edge also rang the fast path near 400 kHz,
  whose lobes mixed with the slow ones, and with 30 um leads the bench read a damping of -0.02 at ff_hot
  where the slow ringing had one small overshoot. A 2 us edge leaves only the slow mode, and it reads
  0.230, 0.486 and 0.209 on the unmended circuit, as the 100 ns edge did.

Planted fault on the new output stage
-------------------------------------

The first whole run on this circuit (``bash .ci/run`` in a clean clone at commit 4cc3e13) no longer
caught mrc2_cross_straight: at every corner the tone bench under the fault ran past signoff's 30-minute
limit and gave no value. With the MRC2 cross devices wired straight the feedback quad adds its
conductances, the feedback factor rises far above the 1/27 that the compensation serves, and the
amplifier oscillates at about 1 V peak near 160 kHz (a 60 us transient at tt), so the 8 ms tone record
crawls. The revision-2 output stage with its 100 kOhm zero resistors is stable only for the feedback
factors the quads can give. The fault stays, listed in signoff/pending as not caught, and a second entry
with the same patch, mrc2_cross_straight_loop, reads pm_diff: the loop bench gives -36 deg at tt in two
minutes (``signoff sim signoff/preamp.toml loop --corner tt`` on a patched copy). The tone bench now
stops on the runaway output and fails both function rows within seconds (see CI time), so the fault is no
longer listed as not caught.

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

Attack and release
------------------

The release bench runs the whole amplifier at maximum volume with VTH = 0.25 V and the usual microphone.
An AC run at 1 kHz gives the differential gain A_max, and 2 VTH / A_max is the input amplitude at which
the unlimited output peak per side would equal VTH. One transient then holds a 1 kHz tone 23 dB under
that amplitude for 10 ms, steps it 35 dB up, holds it for 30 ms and steps it 35 dB down. Both steps fall
on zero crossings of the tone, and the time step is 10 us.

- Attack is the time from the step up until every later crest of the differential output lies within
  3 dB of the limited level.
- Release is the time from the step down until the envelope lies within 4 dB of the low level before
  the step up, and stays there.

Levels and release are read from half the peak-to-peak swing in windows of one period, stepped by half
a period. Each level must hold within 0.5 dB over the 4 ms before the next step. The run stops once ENV
has fallen 30 mV under VTHR after the step down, which is well past the release point, and at the latest
250 ms after the step down. If no release point lies in the record by then, the bench fails and prints
no figure. The bound is only a lower limit on release, and printed as release_ms it would read as a
measurement in the results table. A run takes about two minutes a corner (107 to 132 s at the three CI
corners), and a 5 us step moves attack by 0.01 ms and release by 0.03 ms at tt.

Design
~~~~~~

ENV must slew from about 160 mV under VTHR at the low level to about 13 mV over it in the limited
state, at I_ATT / C_E. The first cut's 4 nA gave attack 2.49, 3.30 and 2.11 ms at tt, ss_cold and
ff_hot (20 us step). Six limit units (about 12 nA) give 1.00, 1.12 and 1.10 ms.

Release is the time ENV takes to fall at I_REL / C_E through the range between about 10.6 and 4 dB of
compression. The E and VMID devices of the gain-control pair are matched and in weak inversion, so the
compression is 20 log(1 + exp((E - VMID)/nU_T)) and that range is about 1.4 nU_T of E. With G_E near 4
it is 11.4 mV of ENV (release bench, tt). ENV falls at 0.85 mV/ms there, so release is 13.5 ms, and
10.3 ms at ss_cold, where the bleed is 49 pA.

The same slope sets the settling tail of the limit bench. The followers conduct only near the crests,
so their mean conductance at the limited level is I_REL / U_T, and the tail has
tau = C_E U_T / (I_REL (1 + L)). The loop gain L is the slope of the compression curve times the output
peak, so (1 + L) times the release range of ENV does not depend on G_E, and release over tau stays near
10 whatever C_E, I_REL and G_E are. Release over limit_settle reads 6.0 at tt, 8.3 at ss_cold and 3.6 at
ff_hot on the first cut. Release of at least 50 ms at ss_cold is five times the first cut's, and the
tail at ff_hot then outlasts the 10 ms of limit_settle.

.. list-table:: Attempts (release bench at ss_cold and ff_hot, limit bench at ff_hot, attempt 1 at a 20 us step)
   :header-rows: 1

   * - attempt
     - change against the first cut
     - figures
     - result
   * - 1
     - I_ATT x3, I_REL / 3 (24 bias diodes), G_E / 2 (2.25 MOhm, offset current doubled)
     - attack 1.39 and 0.08 ms, release 50.8 and 68.3 ms, limit_settle 13.2 ms, knee errors 0.95 and
       0.91 dB at ff_hot
     - limit_settle and attack missed at ff_hot
   * - 2
     - I_ATT x3, I_REL / 2 (16 bias diodes)
     - attack 1.25 and 1.12 ms, release 19.0 and 27.2 ms, limit_settle 7.2 ms, knee errors 1.07 and
       1.09 dB at ff_hot
     - release and both knee rows missed
   * - 3
     - I_ATT x3
     - see the table below
     - release missed, every other row met

We keep attempt 3. The release row is out of reach with this peak detector. Its best figure on a
circuit that meets every other row is 10.3 ms at ss_cold.

.. list-table:: Attempt 3 (signoff sim, one bench at one corner)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - release.attack_ms (0.5 to 2)
     - 1.00
     - 1.12
     - 1.10
   * - release.release_ms (50 to 200)
     - 13.5
     - 10.3
     - 15.2
   * - release.overshoot_db
     - 4.46
     - 5.25
     - 3.27
   * - limit.rise_db
     - 0.60
     - 0.69
     - 0.57
   * - limit.settle_ms
     - 2.24
     - 1.24
     - 4.24
   * - limit.knee_err_db, knee_err_high_db
     - 0.29, 0.26
     - 0.11, 0.10
     - 0.29, 0.44
   * - limit.limited_thd_db
     - -44.4
     - -41.4
     - -41.6
   * - wakeup.peak_err_db
     - 0.047
     - 0.049
     - 0.048
   * - thd.thd_db
     - -64.1
     - -58.8
     - -68.4

The leakage bench reads 3.08 pA at ff_hot. The loop bench reads pm_knee 86.5 deg at tt, and the power
bench 292.6 uW. C_E stays at 50 pF in four plates (0.025 mm2).

A release that meets the row needs a discharge that the followers' conductance does not set. Two ways
are open: a bleed steered by E, so that it falls as the gain recovers, or a rectifier with gain ahead of
the followers, which divides U_T in tau. Neither was built.

Failures met
~~~~~~~~~~~~

- The first envelope took single crests. After the step down the coupling capacitors leave a
  differential offset of about 11 mV on a compressed swing of 10 mV (tt), so crests of one sign read
  4 dB from the final level and those of the other 17 dB or more, and release read 16.8 ms where the
  swing gives 13.5 ms. Half the peak-to-peak swing of each period removes the offset.
- With one-period windows the first envelope sample lies 0.5 ms after the step. In attempt 1 at ff_hot
  it already lay inside the 3 dB band, and the bench printed exactly 0.5 ms, the row's minimum. Attack is
  now read on single crests and reads 0.08 ms there.
- At 12 dB over the knee the outputs clip at 0.80 to 1.0 V differential, so the overshoot over the
  limited level is only 3.27 dB at ff_hot. Any change that raises the limited level by 0.3 dB there (a
  lower G_E, as in attempt 1) brings the clipped overshoot inside 3 dB, and attack then reads under
  0.1 ms.
- Halving I_REL slows ENV near the knee, where the loop gain is small, and the limit bench's 20 ms
  knee-search records then read the knee 1.07 dB high at ff_hot.
- ngspice prints "Too many iterations without convergence" when a stop condition interrupts a
  transient, as it does for a real failure. The bench accepts a record that ends early only when its log
  also reports the condition.

Model
-----

The model solves the closed loop at 1 kHz as a nodal network of INP, INN, SUMP and SUMN, with the OTA's
measured open-loop gain and the output common mode held. Each quad enters as four device-group
conductances (fixed and cross, P and N half) at VDS = 0 against the cross-gate voltage. The tables are
interpolated rather than fitted, because they carry the lvt devices' mobility reduction and subthreshold
tail as the PDK models them. The source is R_S in series with the 1 uF coupling capacitor a side, read
from the benches' microphone model. Noise adds 4kT g for every device group, the two source resistors
and the OTA's input density through the same network, integrated from 100 Hz to 8 kHz. The envelope
loop integrates C_E dENV/dt = I_follower - I_REL with the followers' measured I-V, and closes through
V1 and V2 against ENV. Every parameter comes from a block bench at the corner that signoff gives.

.. list-table::
   :header-rows: 1

   * - block bench
     - blocks
     - measures
   * - quads
     - anolevel_core, anolevel_bias
     - the four group conductances of each quad, terminals held at VCM, gates swept
   * - peak detector
     - anolevel_peak_detector, anolevel_bias
     - VTHR against VTH, I_REL and E against a source on ENV, C_E, follower current against gate and ENV
   * - gain control
     - anolevel_gain_control, anolevel_peak_detector, anolevel_bias
     - V1 and V2 against VC with ENV at rest, and against ENV at maximum volume
   * - OTA
     - anolevel_core, anolevel_output_stage, anolevel_bias
     - open-loop gain at 1 kHz at each volume's gates, its response, input noise density
   * - pair mismatch
     - 64 pairs of input pair fingers
     - Pelgrom coefficient with the PDK's mismatch on, at the pair's finger current

The model bench then runs the whole amplifier in AC at the 13 vc_sweep settings and prints the largest
difference. It read 0.004, 0.007 and 0.002 dB at tt, ss_cold and ff_hot (``signoff sim`` of the model
bench, build/records_CORNER, before the attack comparison was added). The model's noise read 5.78, 4.79
and 6.98 uVrms against the noise bench's 5.66, 4.69 and 6.84. Its offset sigma at tt read 1.33, 0.50 and
0.29 mV at minimum, mid and maximum volume, with the input pair alone as the OTA's offset, against the
offset bench's 1.33, 0.51 and 0.29 mV.

The model's ANSI S3.22 release is 13.9 ms at tt. ENV rests about 160 mV under VTHR, and with G_E near 5
the limiting range spans only about 40 mV of ENV, so the gain is within 4 dB of its final value after ENV
has fallen about 18 mV.

- A DC sweep of the follower gate fell back to gmin stepping at every point and took 15 minutes at tt.
  The gate is ramped up and down in a transient and the two ramps are averaged, which cancels the gate
  capacitance's current. Above 1 pA it agrees with the DC sweep within 0.1 %.
- The gain control bench without the peak detector gave VMID 0.899 V, against 0.882 V with it, because
  the envelope amplifier's gain resistor loads VMID. VMID is the pair's reference, so the bench now holds
  ENV with a source and lets the peak detector drive E.
- The OTA noise run in the same deck as its 13 gain points left no noise plot. It runs in its own deck.
- The input pair's finger count included the load replica, which also hangs on the summing nodes
  (102 fingers a side instead of 96). Only devices between TAIL and O1 are counted.
- The VC sweep's step was printed with six decimals, so at ff_hot the sweep ended 48 uV under maximum
  volume and the model refused that setting. The step is printed to nine digits.
- An off MRC2 cross group reads about -37 pS at 1 kHz (channel and overlap capacitance). Negative values
  within 1e-4 of the largest conductance are taken as zero, and larger ones are refused.

Second planted circuit fault
----------------------------

mrc1_finger_count wires the last fixed-gate finger of MRC1 to the INN half, in the schematic and the
layout script alike. The INP half then has three fixed fingers and the INN half five, and the sum of
both halves' currents hardly changes. The tone bench under the patch reads 15.9 dB at tt, inside both
function rows (``signoff sim`` of the tone bench on a patched copy). The model's quad bench reads each
device group of each half, and g1_imbalance_pct reads -141.7 % at tt against the row's 1 %, with
gain_err_db still 0.008 dB (``signoff sim`` of the model bench on a patched copy). The model's noise at
maximum volume rises from 5.78 to 6.08 uVrms and its offset sigma at minimum volume from 1.33 to 1.64 mV.

The tone bench now has a 6-minute limit in place of signoff's 30 minutes. It takes 71 s at tt and 85 s at
ss_cold, and under mrc2_cross_straight it ran into the limit at every corner, which made the faults
check take 31 minutes of the CI run at commit b66d69c.

Output swing at the highest knee
--------------------------------

The swing bench drives a 1 kHz tone 12 dB over the knee at maximum volume with VTH = 0.30 V, the top of
the knee range. Each output then swings about 0.33 V about VCM. ``signoff sim`` of the swing bench reads
-42.8 dB at tt, -40.8 dB at ss_cold and -26.3 dB at ff_hot against the row's -40 dB, with HD3 at -26.5 dB
and HD5 at -40.9 dB at ff_hot. The output stage is not what flattens the output.

We read the ff_hot run on a copy of its deck that saves the inner nodes and the driver's operating point.
VCM sits at 0.41 V there, so each output falls to 0.074 V at its low crest, and two things happen:

- The driver leaves saturation. Its V_DS of 74 mV lies under its V_DSAT of 136 mV, gds rises to 0.61 mS
  against a gm of 0.76 mS, and O1 carries an HD3 of -14 dB of its own fundamental to hold the loop.
- The MRC2 drains on that output lie 0.34 V under the quads' p-well, which sits on VCM. At 85 C these
  junctions conduct about 24 nA at each crest (MRC2 alone, driven from sources at the same levels).
  VCM is fed from IBIAS through about 410 kOhm, so it dips by about 10 mV at every crest.

The loop still holds the OTA's error down. The summing nodes carry about 9 uV of HD3, which is under
1 mV at the output against the 32 mV seen. What moves is the gain. V2 - V1 carries 28.7 mV at 2 kHz,
which moves x by about 3.4 % and the gain by about 7 %, and a gain that moves at twice the tone's
frequency makes its third harmonic. The ripple reaches the gain control through the knee reference
(VCM + VTH) and E, while ENV itself moves by only 0.1 mV. Bench elements placed on copies of the deck
confirm the path:

.. list-table:: HD3 of the differential output at ff_hot (ngspice on copies of the signoff swing deck)
   :header-rows: 1

   * - case
     - HD3 (dB)
   * - as built
     - -26.5
   * - 10 uF from VCM to VSS
     - -46.3
   * - quads' p-well on a copy of VCM through 1 MOhm with 10 uF, all else on VCM
     - -46.3
   * - peak detector's VCM input on such a copy, all else on VCM
     - -54.8
   * - MRC2 alone at 0.33 V per side, levels held by sources (THD of its current)
     - -55.4

At ss_cold the junctions do not conduct (VCM moves by 0.15 mV) and the driver keeps 162 mV against a
V_DSAT of 80 mV. There MRC2's own odd-order bending sets the figure. The quad bench reads -57.5 dB at
0.15 V per side at ss_cold, and at ff_hot MRC2 alone went from -65.9 dB at 0.15 V to -55.4 dB at 0.33 V.

Attempt 1 widened the driver to W = 480, L = 1 (four times W/L at the same current). At the crest gds
fell to 0.19 of gm and O1's HD3 to -22 dB, but the row read -26.2 dB at ff_hot and -40.8 dB at ss_cold
(``signoff sim signoff/preamp.toml swing --corner C`` on a copy with that driver). The driver was kept
as it was, and no further attempt was made on the output stage, because the cause lies outside it. The
quads' p-well needs a node that the crest current cannot move (a buffer of VCM for the well), or VCM needs
a low impedance, or the knee reference must not follow VCM at 2 kHz. The revision-3 peak detector still
compares each output with VCM + VTH, so it keeps this path unless its reference is filtered. The row
stays in signoff/pending. At VTH = 0.20 V the limit bench's limited output reads -41.6 dB at ff_hot.

Attempt 2 held VCM with a source follower in the bias block. Twenty-four copies of the reference segment,
gates on the IBIAS pin and sources on VCM, ran at four times IBIAS from four VBN sinks, so VCM sat at the
resistor-defined level (3.7 to 5.4 mV above it, because the follower's drain sits near VDD). The follower's
drain was fed from five VBP units, and a long NMOS switch tied VCM to the resistor in power-down. An AC
current into VCM on copies of the swing deck read 14.4, 12.8 and 15.5 kOhm from 1 to 20 kHz at tt, ss_cold
and ff_hot, against about 410 kOhm before. At ff_hot the VCM ripple fell from 10.1 to 0.36 mV peak to peak
(8.9 and 0.31 mV from the median down to the crest), read on copies of the signoff swing deck that also
save VCM. ``signoff sim signoff/preamp.toml BENCH --corner C`` with the follower in place (commit ec7f32a)
read:

.. list-table:: Attempt 2, signoff sim at commit ec7f32a
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - output_swing_thd (dB)
     - -43.03
     - -39.15
     - -43.39
   * - output_swing (Vpp)
     - 1.308
     - 1.290
     - 1.310
   * - pm_cm (deg)
     - 51.9
     - 48.7
     - 48.6
   * - startup (ms)
     - no value
     - 0.241
     - no value
   * - power (uW)
     - 299.7
     -
     -
   * - limited_unclipped (dB)
     - -44.4
     -
     - -46.4

The thd, noise, tone, wakeup, pd, limit (tt and ff_hot), rejection and the other loop rows were met. The
offset bench (tt, 50 samples) met offset and offset_max_volume, and offset_min_volume read 1.52 mV against
1.5 mV (1.33 mV in the CI run at commit 701731a). The follower adds 34 devices ahead of the core in the
netlist, so these are not CI's draws, and a 50-sample sigma scatters by about 10 %.

Two findings ended the attempt:

- ss_cold reads -39.1 dB. A 10 uF capacitor on VCM in the original circuit gives the same figure on a copy
  of the swing deck, so the -40.8 dB of the as-built circuit owed about 1.7 dB to a 0.35 mV VCM ripple
  that partly cancels the limiter's own distortion there. With VCM held, V2 - V1 still carries 2.6 mV at
  2 kHz from the envelope ripple, and MRC2 bends at 0.33 V per side. Neither lies in the bias block.
  With only the peak detector's VCM pin on a copy of VCM held by 10 uF through 1 MOhm, the original
  circuit reads -43.0 dB at tt and -39.0 dB at ss_cold, so the ss_cold figure does not depend on how the
  ripple is kept from the knee reference.
- The common-mode loop lost its margin. Above about 30 kHz the quads' well on the 410 kOhm node follows
  the output common mode through the channel and junction capacitance (a quarter of it at 100 kHz in the
  loop bench at tt), and the loop was compensated with that in place. With the well held, the crossover
  falls from 0.25 MHz to 56 kHz. The first power-up with empty coupling capacitors then ran into a
  common-mode limit cycle. The startup bench's runaway watch stopped its coupling record at 2 ms at tt
  and ff_hot, so the row gave no value there.

Copies of the loop deck at tt with some blocks' VCM pin moved to a copy of VCM held by 10 uF through
1 MOhm locate the loss in the core's well. The core alone gives pm_cm 52.6 deg, the output stage alone
70.0 deg, the peak detector alone 63.9 deg, and 10 uF on VCM itself 52.2 deg, against 66.8 deg as built.
No VCM impedance serves both rows. With VCM tied to an ideal source through a resistor, copies at ff_hot
read:

.. list-table:: VCM source impedance against both rows at ff_hot (ngspice on copies of the signoff decks, the follower from signoff sim)
   :header-rows: 1

   * - VCM source
     - output_swing_thd (dB)
     - pm_cm (deg)
   * - 410 kOhm resistor node, as built
     - -26.3
     - 59.4
   * - 100 kOhm
     - -37.6
     - 52.8
   * - 50 kOhm
     - -40.4
     - 51.0
   * - follower, about 15 kOhm
     - -43.4
     - 48.6
   * - 15 kOhm in series with 0.5 H
     - -43.8
     - 16.0
   * - 15 kOhm in series with 2 H
     - -42.9
     - 8.1

The follower was therefore withdrawn, and the bias block is as before. We made no third attempt in
this block, because the table leaves no VCM impedance to try. A larger common-mode lead in the output
stage gives the margin back with the follower in place. With 25 um square lead capacitors (about
1.25 pF a side, from 0.5 pF), copies of the loop deck at commit ec7f32a read pm_cm 79.4, 65.6 and
75.2 deg and pm_diff 74.4, 81.8 and 68.6 deg at tt, ss_cold and ff_hot, and copies of the startup deck
read 0.28 and 0.33 ms with the coupling record at 190 and 193 ms at tt and ff_hot. The row would then
miss only at ss_cold.

CI time
-------

CI (``bash .ci/run`` on 8 cores) took 50 min 23 s and 231 CPU-minutes, against 30 minutes and 150
CPU-minutes. The transient benches of the output and the whole amplifier were cut as below, without
moving their figures. Times are the ngspice run of one ``signoff sim`` at one corner, read from the run
folder (``tools/results.py --times`` reads the same from a whole run), on a machine shared with other
jobs, so they scatter by 10 to 20 %. Each ``signoff sim`` also spends about 50 s extracting the core
before its deck runs, which the table leaves out.

.. list-table:: Bench run time in seconds, before and after (tt, ss_cold, ff_hot)
   :header-rows: 1

   * - bench
     - before
     - after
   * - startup
     - 605, 45, 59
     - 52, 40, 46
   * - quad
     - 99, 102, 69
     - 78, 81, 80
   * - vc_sweep (probe ramp about 14 s)
     - 134, 147, 133
     - 118, 110, 111
   * - swing
     - 55, 78, 55
     - 46, 59, 54
   * - thd
     - 50, 69, 61
     - 50, 56, 58
   * - tone
     - 37, 43, 33
     - 41, 37, 37
   * - wakeup
     - 31, 23, 24
     - 28, 25, 32
   * - power (tt), pd (ff_hot)
     - 13, 5
     - 12, 4

- The start-up ramp took ten minutes at tt. Its transient made 27 Newton iterations a time step (169,677
  for 6,333 steps in the first 120 us), because trapezoidal integration rang on the ramp's edges. Gear
  integration takes the first 120 us in 30 s. The startup figures with trapezoidal and gear integration
  read 0.3208 and 0.3214 ms at tt, 0.2439 and 0.2442 ms at ss_cold and 0.3621 and 0.3627 ms at ff_hot.
  The coupling record keeps trapezoidal integration.
- The coupling record went from 2 s to 0.6 s. The inputs enter their 1 % band by 0.19 s at the CI corners
  and by 0.33 s at the slowest crossing, and the post asks for 0.1 s inside the band. coupling_ms reads
  189.0, 183.7 and 193.0 ms with 2 s and 189.1, 183.7 and 193.4 ms with 0.6 s.
- The quad record went from 3 ms to 2 ms, because the quad is driven from sources and needs no settling.
  quad_hd3 reads -61.8, -57.49 and -65.57 dB either way.

Every transient deck now watches both outputs and stops once either leaves a window about VCM that a
working amplifier never reaches: 0.3 V in tone and wakeup, 0.35 V in thd, 0.45 V in swing and 0.15 V in
the idle records (quad, the vc_sweep probe ramp, startup), with power and pd held to 0.2 to 0.7 V. The
watch starts after the start-up ramp, 500 us after power-down release in wakeup, and after 5 ms in swing,
whose first crests clip while the limiter takes hold. Each deck writes the planned and the reached end of
its transient, and the post takes its figures from what ran when the run ends early on that condition.
Tone then reads the largest output over the largest input, and thd and swing the residual of a fitted
1 kHz sine. With the watch in place every figure of these benches reads within 0.01 dB, or 0.05 %, of its
value before at all three corners, apart from the start-up times above.

Under mrc2_cross_straight the amplifier oscillates from about 0.45 ms. The tone bench now stops at 0.59,
0.55 and 0.71 ms and reads 31.1, 30.6 and 30.9 dB at tt, ss_cold and ff_hot, so function_tt and function
fail, in 16 to 18 s a corner instead of the bench's 6-minute limit (``signoff sim`` of the tone bench on a
patched copy). The faults check was not run.

signoff records no time for a bench run. report.json gives each check's wall seconds (spec, faults and
the rest). A run folder's first command line and its last written file bound the run, so ``tools/results.py
--run build/signoff/preamp --times`` prints each bench's wall minutes at each corner, with mismatch samples
added up, and each check's minutes from report.json.

- The first watch took the differential and common-mode outputs from behavioural sources in the deck.
  Their extra nodes changed the Newton convergence, and the swing bench read -42.91 dB at tt against
  -42.79 dB without them. The watch now compares each output with levels fixed after the operating
  point, and the swing bench reads -42.78 dB.

Model attack against the transistors
------------------------------------

The model bench runs the release bench's transistor transient in its own folder and prints the gap of the
model's ANSI S3.22 attack and release against it. The rows allow 25 % either way.

- First attempt: the model let each output swing to the rails. Its attack read 1.28, 1.34 and 1.75 ms
  against the transistors' 1.00, 1.12 and 1.10 ms at tt, ss_cold and ff_hot (+27, +20 and +59 %). The
  transistor outputs clip at 0.80 to 1.0 V differential after the step up, which shortens the overshoot
  that the attack waits out.
- Second attempt: an open-loop OTA block bench with the quads' load and the maximum-volume gates ramps
  the drive to 0.3 V either way and holds it, and the model clips each output at the two limits it reads.
  The attack gap reads +16.2, +4.6 and -99.6 % and the release gap +2.5, +3.3 and +6.3 % (``signoff sim``
  of the model bench, build/compare_CORNER). At ff_hot the limits add to 0.751 V, 2.7 dB over the limited
  level of 0.550 V, so the model's clipped output is inside the 3 dB band at once. Each clipped transistor
  crest starts with a spike of about 0.80 V before it flattens at 0.75 V, and the transistor attack of
  1.10 ms is the time when those spikes fall under 0.777 V. The model's and the transistors' ENV agree
  within about 5 mV over the first 2 ms after the step, so the loop itself is modelled. The row stays in
  signoff/pending.
- A DC sweep of the open-loop OTA hung for over 7 minutes at tt, because the outputs reach the rails within
  one step. The drive is ramped and held in a transient (about 10 s), and the limits are read from the
  second half of each hold, after the kinks where the ramp turns.
- At ss_cold the block bench lets the upper side swing to 1.117 V while the transistors clip near 0.97 V
  differential. The attack gap is small there because the overshoot is well above 3 dB.

The records in doc/records were written by ``tools/records.py --reuse`` from the parameters of those three
model bench runs.

Datasheet generation
--------------------

- The datasheet script and the results table read the corner of a values row as its first word. A
  statistic row is written as "tt, sigma of 50 samples", so the offset rows read as corner "tt," and the
  datasheet stopped with no offset at tt, while the results table showed PSRR and CMRR ("tt sample 3") as
  not run. Both now split the field at commas and spaces, with a test of each form.
- The model's release record began after the step up, so the datasheet found no 35 dB step in it. The
  record now opens with the low level from time zero.
