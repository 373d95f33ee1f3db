# Anolevel

Anolevel is a hard microphone preamplifier macro for a SKY130 voice-wake microcontroller. It is fully
differential, gives more than 20 dB of exponential volume control and limits its gain above a knee that the
user sets with VTH. A power-down pin stops every current, and the amplifier wakes up in a defined way. It
draws about 95 uW from 1.8 V at typical.

Volume and limiting share one OTA. The gain is set by the ratio of two MOS resistive (Czarnul) quads, MRC1 at
the input and MRC2 in the feedback path, whose cross gates V1 and V2 come from an exponential gain-control
unit. The peak detector compares the output envelope with VTH and pulls the gain-control input down when the
envelope passes the knee.

```
            +-------------------- anolevel_core ------------------+
 INP  ----->| MRC1 quad --> PMOS pair --> loads ---> output stage |-----> OUTP
 INN  ----->|     ^            ^                    (anolevel_    |-----> OUTN
            |     |            +---- MRC2 quad <---  output_stage)|    |
            +-----|-----------------------^-----------------------+    |
                  | V1, V2, VA            | V1, V2, VA                 |
 VC ---> anolevel_gain_control <--- E --- anolevel_peak_detector <-----+
                  ^                                  ^
                  |                                  +--- VTH
 IBIAS, PD -> anolevel_bias (VA rail, VCM, VMID, VBP, VBN, power-down)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| INP, INN | input | differential microphone input, AC coupled by the user (1 uF) |
| OUTP, OUTN | output | differential output, 5 pF load per side |
| VC | input | volume control, referred to VDD/2 (0.3 V above it is maximum volume) |
| VTH | input | limiter threshold, the knee's peak per side above the internal VCM |
| IBIAS | input | 1 uA reference current into the pin |
| PD | input | power-down, active high |

VTH and VC are referred to internal levels (VCM and VDD/2) that have no port yet. This is an open item of
the second design review (see doc/design_review.rst).

## Results

Figures of `signoff run signoff/preamp.toml` on the schematic (no layout is drawn yet) at commit 548731b,
with the three CI corners. A dash marks a corner that the row does not run. Rows below the line are the
project's own checks of the design-review findings.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| noise | <= 10 | uVrms | 5.82 | 4.58 | 8.19 |
| thd | <= -55 | dB | **-44.1** | **-45.6** | **-45.7** |
| thd_level | >= 0.6 | Vpp | 0.679 | 0.675 | 0.677 |
| gain_span | >= 20 | dB | 25.7 | 31.8 | 22.0 |
| limit_rise | <= 3 | dB | 0.67 | 0.44 | 0.82 |
| limit_settle | <= 10 | ms | 1.74 | 1.24 | 2.24 |
| offset | <= 1.5 | mV | 0.86 | - | - |
| wakeup | <= 1 | dB | 0.024 | 0.023 | 0.021 |
| power | <= 360 | uW | 94.7 | - | - |
| pd_current | <= 100 (stretch) | nA | - | - | 0.33 |
| gain_law | <= 1 (stretch) | dB | 0.030 | 0.101 | 0.025 |
| function_tt | 15 to 17 | dB | 16.87 | - | - |
| function | 14 to 18 | dB | 16.87 | 16.68 | 16.77 |
| pm_diff | >= 55 | deg | 85.6 | 88.6 | 84.1 |
| pm_cm | >= 55 | deg | 87.6 | 87.5 | 85.5 |
| model_gain | <= 0.5 | dB | not built | | |
| thd_knee_margin | >= 6 | dB | 7.31 | 6.61 | 8.19 |
| tone_knee_margin | >= 10 | dB | 12.8 | 11.9 | 14.1 |
| wakeup_knee_margin | >= 10 | dB | 12.8 | 11.5 | 14.1 |
| knee_tracks_vth | -2 to 2 | dB | 0.11 | **2.12** | -0.06 |
| limited_unclipped | <= -26 | dB | -33.2 | -32.7 | -32.2 |
| offset_min_volume | <= 1.5 | mV | **2.54** | - | - |
| offset_max_volume | <= 1.5 | mV | 0.47 | - | - |
| pm_va | >= 55 | deg | 96.5 | 95.1 | 97.7 |
| audio_band | <= 1 | dB | 0.35 | 0.86 | 0.26 |
| noise_gain_max | <= 3.5 | | 2.67 | 2.32 | 2.82 |
| noise_gain_mid | <= 6 | | 4.90 | 4.67 | 4.87 |
| env_leakage | <= 3.5 | pA | - | - | **4.78** |

Figures in bold miss their limit. Every miss, and every part not built yet (the drawn core, the model, the
layout fault, the second circuit fault, the release bench), is listed with its reason in signoff/pending,
which CI prints. The verdict of this run is SIGNOFF OPEN.

## Sign-off

The project needs the `signoff` tool, which runs every bench at its corners, compares the figures with the
locked limits and runs the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that the rows in signoff/pending are still unmet.

## Set-up

```
make sim     # the whole amplifier at typical, one bench a job, then the results table
make test    # pytest, then signoff run signoff/preamp.toml, then signoff/pending
```

Both need ngspice, the sky130A PDK under `$PDK_ROOT`, `signoff` and Python 3 with numpy and scipy.
`.ci/run` installs the Python packages into a virtual environment and runs `make test`. `make gmid`
regenerates the gm/ID tables in gmid/ with ngspice.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top anolevel_preamp that wires them |
| benches/ | ngspice testbenches, their post-processing and the limit command bench |
| anolevel/measure.py | THD, peak, settling, knee and noise measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements and cell netlists, and the planted fault |
| doc/ | design review table and design notes |
