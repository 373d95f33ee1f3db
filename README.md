# Anolevel

Anolevel is a hard microphone preamplifier macro for a SKY130 voice-wake microcontroller. It is fully
differential, gives more than 20 dB of exponential volume control and limits its gain above a knee that the
user sets with VTH. A power-down pin stops every supply current, and the amplifier wakes up in a defined
way. It draws about 290 uW from 1.8 V at typical.

Volume and limiting share one OTA. The gain is set by the ratio of two MOS resistive (Czarnul) quads, MRC1
at the input and MRC2 in the feedback path. Their fixed gates sit at VDD and their cross gates V1 and V2
come from the gain control, whose pair splits a tail current that tracks the quads' overdrive. The peak
detector compares the output peak with VTH and pulls the gain control's E input when the peak passes the
knee. This is revision 2 of the plan: MRC2 is eight series segments a device, and both quads sit in an
isolated p-well on VCM. The core (quads, input pair, tail and first-stage loads) is drawn; every other
block is a schematic.

A Python model (anolevel/model.py) takes its parameters from block benches at each corner and carries the
records that are too long for the transistors: a 0.5 s release and SNR against input level. The datasheet
for integrators is doc/datasheet.rst.

```
          1 uF      MRC1 (V1)                                       MRC2 (V2)
 mic --R_S--||-- INP --[quad]-- SUMP -->+----------------------+-- OUTP --+--[quad]--> SUMN
 mic --R_S--||-- INN --[quad]-- SUMN -->| anolevel_core pair,  |-- OUTN --+--[quad]--> SUMP
                  |                     | loads, then          |          |
               keeper                   | anolevel_output_stage|          |
                                        +----------------------+          v
                         V1, V2   +-----------------------+   E   +------------------------+
            quad cross gates <----| anolevel_gain_control |<------| anolevel_peak_detector |<-- VTH
                          VC ---->| pair, R_L, I_T ~ Vov  |       | rectifier, C_E, knee   |
                                  +-----------------------+       +------------------------+
 IBIAS, PD --> anolevel_bias: mirrors (VBP, VBN), VCM, VMID, power-down, input keepers
 quads' p-well on VCM, fixed quad gates on VDD
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply and ground |
| INP, INN | input | DC held at VCM inside | differential microphone input, AC coupled off chip (1 uF a side) |
| OUTP, OUTN | output | VCM +- 0.3 V per side | differential output, 5 pF load per side |
| VC | input | VDD/3 to 2 VDD/3 | volume, ratiometric to VDD: VC = VDD (1/2 + v/6) with v from -1 (minimum) to +1 (maximum); the gain rises with VC |
| VTH | input | 0.20 to 0.30 V from VSS, the limit bench's two settings | knee: the limited output peak per side, about VCM, equals VTH |
| IBIAS | input | 1 uA into the pin | reference current, kept on in power-down |
| PD | input | 0 or VDD | power-down, active high |

VC can come from a divider across VDD, so the volume does not move with the supply. VTH is referred to VSS
and sets the knee directly: a VTH of 0.25 V limits each output to a 0.25 V peak about the output common
mode. The benches drive both pins only this way.

The off-chip coupling capacitors charge through the quads from the outputs, which the common-mode loop holds
at VCM. After the first power-up with PD low they reach 1 % of their operating charge in 189 ms at tt
(startup bench, coupling_ms, extracted core, CI run at commit b66d69c), with a time constant near 110 ms,
and in up to 331 ms at the slowest corner crossing (ss, 1.62 V, 85 C; `make crossings` at commit
eb8d35b, extracted core). A first power-up with PD held high is much slower,
since only the keepers charge them from VCM on IBIAS alone. After that, power-down keeps them charged,
and the amplifier wakes up in under 0.5 ms (wakeup bench).

## Results

Figures of the CI run at commit 2fe2de0 (`bash .ci/run` in a clean clone, about 40 minutes), at the three
CI corners: `signoff run signoff/preamp.toml` and `signoff run signoff/core.toml`, written out by
`tools/results.py`. Every preamp bench simulates the drawn core from its extraction (capacitance only) and
the other four blocks from their schematics. The model rows compare the Python model, whose parameters come
from block benches in the same run, with the transistors. A dash marks a corner that the row does not run,
and a range gives the least and greatest of the mismatch samples (PSRR and CMRR, 10 a corner). The rows
down to model_gain are the specification's, and those below it are the project's own: bench conditions,
design-review cases, attack and release, the model's checks and the datasheet's figures.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| noise | <= 10 | uVrms | 5.656 | 4.685 | 6.837 | extracted core |
| thd | <= -55 | dB | -64.11 | -58.81 | -68.44 | extracted core |
| thd_level | >= 0.6 | Vpp | 0.6611 | 0.6621 | 0.6605 | extracted core |
| gain_span | >= 20 | dB | 25.01 | 26.63 | 24.28 | extracted core |
| limit_rise | <= 3 | dB | 0.5996 | 0.6924 | 0.568 | extracted core |
| limit_settle | <= 10 | ms | 2.241 | 1.238 | 4.238 | extracted core |
| offset | <= 1.5 | mV | 0.5055 | - | - | extracted core |
| wakeup | <= 1 | dB | 0.04725 | 0.0492 | 0.04761 | extracted core |
| power | <= 360 | uW | 292.6 | - | - | extracted core |
| pd_current | <= 100 (stretch) | nA | - | - | 0.9553 | extracted core |
| gain_law | <= 1 (stretch) | dB | 0.07635 | 0.1599 | 0.02762 | extracted core |
| function_tt | >= 15 <= 17 | dB | 16.67 | - | - | extracted core |
| function | >= 14 <= 18 | dB | 16.67 | 16.98 | 16.44 | extracted core |
| pm_diff | >= 55 | deg | 74.75 | 82.14 | 68.94 | extracted core |
| pm_cm | >= 55 | deg | 63.46 | 66.87 | 56.15 | extracted core |
| model_gain | <= 0.5 | dB | 0.003815 | 0.007018 | 0.00212 | model, extracted core |
| thd_knee_margin | >= 6 | dB | 7.677 | 7.665 | 7.684 | extracted core |
| tone_knee_margin | >= 10 | dB | 13.19 | 12.88 | 13.42 | extracted core |
| wakeup_knee_margin | >= 10 | dB | 13.23 | 12.89 | 13.4 | extracted core |
| knee_tracks_vth | >= -1 <= 1 | dB | 0.2902 | 0.1063 | 0.2863 | extracted core |
| knee_tracks_vth_high | >= -1 <= 1 | dB | 0.2584 | 0.09631 | 0.4326 | extracted core |
| limited_unclipped | <= -26 | dB | -44.43 | -41.43 | -41.63 | extracted core |
| offset_min_volume | <= 1.5 | mV | 1.33 | - | - | extracted core |
| offset_max_volume | <= 1.5 | mV | 0.2859 | - | - | extracted core |
| quad_hd3 | <= -57 | dB | -61.8 | -57.49 | -65.57 | extracted core |
| audio_band | <= 1 | dB | 0.0097 | 0.0179 | 0.0073 | extracted core |
| ota_gain_1k | >= 75 | dB | 78.26 | 78.74 | 75.92 | extracted core |
| ota_gbw | >= 2 | MHz | 15.39 | 13.27 | 16.29 | extracted core |
| pm_knee | >= 55 | deg | 86.52 | 86.35 | 86.5 | extracted core |
| output_common_mode | >= -10 <= 10 | mV | -1.204 | -1.624 | -0.993 | extracted core |
| noise_gain_max | <= 3.5 |  | 3.255 | 3.355 | 3.248 | extracted core |
| noise_gain_mid | <= 6 |  | 5.729 | 5.931 | 5.732 | extracted core |
| env_leakage | <= 3.5 | pA | - | - | 3.084 | extracted core |
| pm_overdrive | >= 55 | deg | 76.12 | 77.06 | 73.87 | extracted core |
| pm_copy | >= 55 | deg | 88.63 | 87.57 | 89.44 | extracted core |
| pm_cm_integral | >= 55 | deg | 68.71 | 91.55 | 69.22 | extracted core |
| cm_step_damping | >= 0.54 |  | 0.7657 | 0.7026 | 0.7471 | extracted core |
| startup | <= 1 | ms | 0.2732 | 0.2308 | 0.3197 | extracted core |
| attack | >= 0.5 <= 2 | ms | 1.002 | 1.127 | 1.11 | extracted core |
| release | >= 50 <= 200 | ms | **13.52** | **10.29** | **15.16** | extracted core |
| model_k_ratio | >= 6.2 <= 7 |  | 6.498 | 6.659 | 6.384 | model, extracted core |
| model_g1_imbalance | >= -1 <= 1 | % | 0 | 0 | 0 | model, extracted core |
| model_g2_imbalance | >= -1 <= 1 | % | 0 | 0.001 | 0 | model, extracted core |
| attack_model | >= -25 <= 25 | % | 16.53 | 4.027 | **-99.65** | model, extracted core |
| release_model | >= -25 <= 25 | % | 2.484 | 3.336 | 6.304 | model, extracted core |
| psrr | >= 40 | dB | 67.16 to 78 | 58.93 to 73.57 | 68.34 to 77.88 | extracted core |
| cmrr | >= 40 | dB | 55.33 to 83.54 | 54.35 to 72.44 | 56.28 to 81.17 | extracted core |
| input_impedance | >= 4 | kOhm | 5.23 | 5.085 | 5.353 | extracted core |
| high_pass_corner | <= 50 | Hz | 25.6 | 26.21 | 25.1 | extracted core |
| output_swing | >= 1.07 <= 1.35 | Vpp | 1.31 | 1.295 | 1.331 | extracted core |
| output_swing_thd | <= -40 | dB | -42.79 | -40.8 | **-26.46** | extracted core |
| noise_density_1k | <= 112 | nV/rtHz | 66.32 | 55.95 | 79.72 | extracted core |
| noise_density_10k | <= 112 | nV/rtHz | 60.84 | 49.27 | 74.06 | extracted core |

The core alone (signoff/core.toml: Magic DRC with no errors, netgen LVS matched, then the extracted core
driven from bench sources):

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| core_function | >= 14 <= 18 | dB | 16.25 | 16.46 | 16.1 | extracted |

Figures in bold miss their limit. Each of them is listed with its reason in signoff/pending, which CI
prints:

- release (13.5, 10.3 and 15.2 ms against 50 to 200 ms) is out of reach with this peak detector after three
  recorded attempts. The followers turn on exponentially, so release stays near ten times the limit bench's
  settling tail whatever C_E, I_REL and G_E are, and limit_settle (10 ms at most) would break first (design
  notes, Attack and release).
- attack_model misses at ff_hot, where the transistor attack waits out a short spike at the onset of
  clipping that the model's measured output limits do not carry (design notes, Model attack against the
  transistors).
- output_swing_thd misses at ff_hot, where at VTH = 0.30 V and 12 dB over the knee both outputs flatten
  near the ends of their swing (design notes, Output swing at the highest knee).

The planted faults are caught: mrc2_cross_straight (function reads 30.3 to 31.2 dB under it),
mrc2_cross_straight_loop (pm_diff reads -23.8 to -45.9 deg), mrc1_finger_count (model_g1_imbalance reads
-134.9 to -151.3 %) and the layout fault of the core. The gain_span row fails at ff, 1.62 V, 85 C and at tt, 1.62 V, 85 C, the second outside the crossing table in
doc/crossings.rst. The verdicts of this run are SIGNOFF PASS for the core
and SIGNOFF OPEN for the amplifier.

## Sign-off

The project needs the `signoff` tool, which runs every bench at its corners, compares the figures with the
locked limits and runs the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that the rows in signoff/pending are still unmet.

There are two configurations. signoff/preamp.toml holds every row of the specification on the whole
amplifier, with the drawn core extracted (capacitance only) in every bench. signoff/core.toml draws and
checks the core alone: Magic DRC, netgen LVS, extraction, and the core_gain bench on the extracted core at
every corner.

## Set-up

```
make layout    # the core's GDS into build/gds (gdstk), never committed
make sim       # the whole amplifier at typical, one bench a job, then the results table
make test      # pytest, the layout, then signoff run for both configurations, then signoff/pending
make crossings # outside CI: each block's shortest bench at the corner crossings, into doc/crossings.rst
make records   # outside CI: the model bench at each corner, then the model's long records into doc/records
make datasheet # the datasheet's figure tables and plots from a whole run (DATASHEET_RUN, DATASHEET_COMMIT)
```

They need ngspice, the sky130A PDK under `$PDK_ROOT`, Magic, netgen, `signoff` and Python 3 with numpy,
scipy and gdstk. `.ci/run` installs the Python packages into a virtual environment and runs `make test`.
`make gmid` regenerates the gm/ID tables in gmid/ with ngspice, and `make layout-png
PYTHON_EXE=python-with-klayout` redraws doc/anolevel_core.png.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top anolevel_preamp that wires them |
| layout/anolevel_core.py | the gdstk script that draws the matched core |
| benches/ | ngspice testbenches, their post-processing, and the limit, release and model command benches |
| anolevel/measure.py | THD, peak, settling, knee, start-up, phase-margin, noise and envelope measurements used by the benches |
| anolevel/model.py, anolevel/blocks.py | the Python model and the block benches that give its parameters at each corner |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| crossings/ | the corner crossings that `make crossings` runs |
| tools/ | the results table, the crossings runner, the model records, the datasheet tables and plots, the layout picture and the gm/ID table generator |
| tests/ | pytest tests of the measurements and cell netlists; tests/faults holds the planted faults' patches |
| doc/ | datasheet with its generated figure tables and plots, design review, design notes, crossings table and the layout picture |
| doc/records/ | the model's long records at each corner (0.5 s release, SNR and limiting transfer), written by `make records` |
