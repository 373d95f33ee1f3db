anolevel core gain set by its two quads at mid volume
vdd vdd 0 {vdd}
vcm vcm 0 0.45

* GATES AT THE MID-VOLUME LEVEL
* Both cross gates sit 0.3 of the quad overdrive below VDD, taking 0.4 V for the lvt threshold.
vv1 v1 0 {vdd - 0.3 * (vdd - 0.45 - 0.4)}
vv2 v2 0 {vdd - 0.3 * (vdd - 0.45 - 0.4)}

* TAIL BIAS FROM A BENCH DIODE
ibias vbp 0 20u
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* QUAD TERMINALS AND FIRST-STAGE OUTPUTS
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
voutp outp vcm dc 0 ac 0
voutn outn vcm dc 0 ac 0
vo1p o1p 0 0.6
vo1n o1n 0 0.6
vcmfb vcmfb 0 0.6

xdut vdd 0 inp inn outp outn v1 v2 vcm vbp vcmfb o1p o1n anolevel_core

.control
set num_threads=1
op
ac lin 1 1k 1k
let input_current = i(vo1p) - i(vo1n)
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac lin 1 1k 1k
let gain_db = db(ac1.input_current / (i(vo1p) - i(vo1n)))
print gain_db
.endc
.end
