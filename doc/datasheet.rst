Anolevel microphone preamplifier
================================

Anolevel is a hard macro for a SKY130 voice-wake microcontroller. It amplifies a differential microphone
signal, gives more than 20 dB of volume control and limits its output above a knee that is set with VTH. It
runs from 1.62 to 1.98 V and -40 to 85 C on a few hundred microwatts. A power-down pin stops every supply
current except IBIAS, and the amplifier wakes up within 0.5 ms.

Design
------

One fully differential two-stage OTA carries both quads, MRC1 at the input and MRC2 in the feedback path.
The gain is the ratio of their conductances. The gain control unit sets the quads' cross gates from VC, and
the peak detector pulls the gain down when the output peak passes VTH. Volume and limiting therefore act on
the same two resistors, and limiting can only lower the gain. The gain follows
A = (K1/K2) (1 + x)/(1 - x), which is close to linear in dB across the VC range.

The input pair, its tail and loads and both quads form the drawn core (anolevel_core). The output stage,
gain control, peak detector and bias are schematics in this release.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - INP, INN
     - input
     - DC held at VCM inside
     - differential microphone input, AC coupled off chip (1 uF a side)
   * - OUTP, OUTN
     - output
     - VCM +- 0.3 V per side
     - differential output, 5 pF load per side
   * - VC
     - input
     - VDD/3 to 2 VDD/3
     - volume, ratiometric to VDD, the gain rises with VC
   * - VTH
     - input
     - 0.20 to 0.30 V from VSS
     - knee, the limited output peak per side about VCM
   * - IBIAS
     - input
     - 1 uA into the pin
     - reference current, kept on in power-down
   * - PD
     - input
     - 0 or VDD
     - power-down, active high

Using the macro
---------------

Microphone
~~~~~~~~~~

The microphone drives INP and INN through 1 uF coupling capacitors. Every figure below was taken with a
1 kOhm source per side, and the gain figures include the loss of that source against the input impedance.
The inputs take their DC level from the outputs through the quads, so no bias network is needed off chip.
The outputs were characterised with 5 pF per side and no resistive load.

Bias
~~~~

IBIAS must carry 1 uA into the pin whenever VDD is up, also in power-down. VCM and the input keepers are
made from it, which keeps the coupling capacitors charged while the amplifier is off.

Volume
~~~~~~

VC sets the volume as VC = VDD (1/2 + v/6), with v from -1 (minimum) to +1 (maximum). Mid volume is
therefore VC = VDD/2. A divider across VDD is the intended source, because the gain then does not move with
the supply. The figures were taken with VC from a low-impedance source. VC feeds an on-chip resistor
divider to VMID, so the resistance of an external divider lowers the span. The gain control pair's transfer scales with temperature, so the gain at the ends of the range
differs between corners. The figures give both ends, and the gain plot shows the law at the three corners.

Knee
~~~~

VTH is referred to VSS and sets the knee directly. A VTH of 0.25 V limits each output to a 0.25 V peak
about the output common mode, so the limited differential output is 4 VTH peak-to-peak. The knee is the
1 dB compression point, and it does not move with the volume setting. The limiting figures are taken at
maximum volume. At minimum volume an input 12 dB over the knee drives INP and INN past the junctions of
MRC1, and the limited output then distorts beyond the -26 dB of the limited-output row at tt and ff_hot.
VTH must stay within 0.20 to 0.30 V, the range that the benches cover.

Power-down and start-up
~~~~~~~~~~~~~~~~~~~~~~~

PD high turns off every mirror and tail, discharges the envelope capacitor and ties INP and INN to VCM
through long keepers. No output is pulled to a rail. After PD falls, the gain starts at its volume setting
and every output peak is within 1 dB of its final amplitude from 0.5 ms on.

At the first power-up the coupling capacitors are empty. With PD low they charge through the quads, and
the time to 1 % of their charge is given in the figures (startup bench). The slowest corner crossing is
given in Corner crossings. While the capacitors charge, VCM and with it the output common mode stay more
than 1 % low for milliseconds at 85 C. The first power-up should be done with PD low. With PD high only the keepers
charge the capacitors, on IBIAS alone, and INP was still 24 mV short of its level after 2.9 s at tt (Design
notes, section Start-up).

Figures
-------

The tables are generated from one whole sign-off run of both configurations, the amplifier and the drawn
core, and the run and its commit are named above the first table. Each figure gives its limit, its values
at the three CI corners, its source and the configuration and bench that made it.

- tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C with high resistors and capacitors, ff_hot is 1.98 V and
  85 C with low ones.
- "extracted core" means the drawn core from its extraction (capacitance only) with the other four blocks
  on their schematics. "model" means the Python model of the amplifier, whose gain is held within 0.5 dB
  of the transistors at every corner by the model_gain row.
- A dash marks a corner that the row does not run. Power is given at tt only and power-down current at
  ff_hot only, as the specification sets them, and offset comes from 50 mismatch samples at tt.
- PSRR and CMRR come from 10 mismatch samples a corner and give the worst sample. A circuit without
  mismatch would reject supply and common-mode signals completely.
- A value in bold misses its limit. A limit marked stretch gates nothing.
- Figures without a limit are printed by a bench but not held to a row.

.. include:: datasheet_figures.rst

Conditions
~~~~~~~~~~

Most figures are defined in the specification or in the row's own description. The rows below were added
for this datasheet, and their limits were chosen from what a voice-wake system needs.

- PSRR and CMRR are input-referred at 1 kHz and mid volume. Each is the differential gain over the gain from
  VDD (or from a source common to both microphone lines) to the differential output. VC, VTH and IBIAS are
  quiet. At least 40 dB keeps 1 mVrms of ripple or pickup under the 10 uVrms noise floor. A VC divider
  across VDD also carries the ripple to the gain control, which this figure leaves out.
- Input impedance is taken per side at 1 kHz under differential drive, at minimum, mid and maximum volume,
  and the table gives the lowest. It is lowest at minimum volume, where the cross devices of MRC1 conduct
  most. At 4 kOhm or more the 1 kOhm source costs at most 2 dB.
- The high-pass corner is the 3 dB point of the gain against 1 kHz with 1 kOhm and 1 uF a side, the highest
  over the three volume settings. At 50 Hz or less, 100 Hz lies within 1 dB.
- Output swing is the differential output at maximum volume with VTH = 0.30 V and a 1 kHz tone 12 dB above
  the knee, over the last cycles of a 40 ms record. It must lie within 1 dB of 4 VTH (1.2 Vpp), and its THD
  within 1 %, the customary bound for the largest output.
- Noise density is read from the .noise run of the noise bench at maximum volume. The limit of 112 nV/rtHz
  is the flat density that would integrate to 10 uVrms from 100 Hz to 8 kHz.

Attack and release come from a transistor transient (ANSI S3.22 definitions). The 0.5 s release record and
the SNR sweep are too long for the sign-off run and come from the model, which takes its parameters from
block benches at the same corner.

Plots
-----

Each plot names the run or the records that made it in its lower left corner.

.. figure:: datasheet_gain.png

   Gain at 1 kHz against the volume setting, whole amplifier with the extracted core (vc_sweep bench).

.. figure:: datasheet_transfer.png

   Steady limiting transfer at maximum volume and VTH = 0.25 V, from the model.

.. figure:: datasheet_noise.png

   Input-referred noise density at maximum volume, extracted core (noise bench).

.. figure:: datasheet_release.png

   Output peak after a 35 dB step up and down across the knee at maximum volume, 0.5 s record from the model.

.. figure:: datasheet_snr.png

   SNR from 100 Hz to 8 kHz against input level at maximum volume and VTH = 0.25 V, from the model.

Layout
------

The drawn core is checked with Magic DRC and netgen LVS in the core configuration, whose verdict is given
above the figure tables, and its area is in the last table. The other four blocks are not drawn, so the
macro has no total area yet.

.. figure:: anolevel_core.png

   The drawn core.

Not covered
-----------

- No figure was taken with a resistive output load or with a source impedance other than 1 kOhm.
- Noise comes from .noise only. ngspice devices are silent in a transient, so the SNR is a model figure.
- The corner crossings outside CI are given in Corner crossings, not here.
