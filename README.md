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
at VCM. After the first power-up with PD low they reach 1 % of their operating charge in about 190 ms at
tt (startup bench, coupling_ms), with a time constant near 110 ms, and in up to 331 ms at the slowest
corner crossing (ss, 1.62 V, 85 C; `make crossings`). A first power-up with PD held high is much slower,
since only the keepers charge them from VCM on IBIAS alone. After that, power-down keeps them charged,
and the amplifier wakes up in under 0.5 ms (wakeup bench).

## Results

RESULTS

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
| benches/ | ngspice testbenches, their post-processing and the limit command bench |
| anolevel/measure.py | THD, peak, settling, knee, start-up, phase-margin and noise measurements used by the benches |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| crossings/ | the corner crossings that `make crossings` runs |
| tools/ | the results table, the crossings runner, the layout picture and the gm/ID table generator |
| tests/ | pytest tests of the measurements and cell netlists; tests/faults holds the planted faults' patches |
| doc/ | design review, design notes, crossings table and the layout picture |
