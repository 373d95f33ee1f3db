anolevel MRC2 quad alone, 0.15 V per side at the mid-volume gate levels
.param volume=0 knee=0.4
vsig sig 0 dc 0
vpd pd 0 0
.include $ROOT/benches/microphone.inc

* QUAD UNDER TEST
* A second core whose input quad, pair and loads are held quiet: INP, INN and the summing nodes all sit
* at VCM, so the currents into the summing-node sources are those of MRC2 alone. Its first-stage outputs
* are held too, because left open they made the operating point fall back to a transient one.
xquad vdd 0 quad_inp quad_inn quad_outp quad_outn quad_v1 quad_v2 quad_body quad_vbp quad_vcmfb quad_o1p quad_o1n anolevel_core
vquad_o1p quad_o1p 0 0.7
vquad_o1n quad_o1n 0 0.7
vquad_inp quad_inp 0 0.45
vquad_inn quad_inn 0 0.45
vquad_sump xquad.sump 0 0.45
vquad_sumn xquad.sumn 0 0.45
vquad_outp quad_outp 0 sin(0.45 0.15 1k)
vquad_outn quad_outn 0 sin(0.45 -0.15 1k)
vquad_v1 quad_v1 0 1.5
vquad_v2 quad_v2 0 1.5
vquad_body quad_body 0 0.45
vquad_vbp quad_vbp 0 1
vquad_vcmfb quad_vcmfb 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels of the whole amplifier at mid volume
op
* An output further than 0.15 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.15
let watch_low = v(xdut.vcm) - 0.15
let common = v(xdut.vcm)
let cross_gate = v(xdut.v2)
let input_gate = v(xdut.v1)
let tail_gate = v(xdut.vbp)
let trim_gate = v(xdut.vcmfb)
let supply = v(vdd)
echo "$&supply $&common $&cross_gate" > levels.txt

* quad driven alone at those levels
alter vquad_inp dc = $&common
alter vquad_inn dc = $&common
alter vquad_sump dc = $&common
alter vquad_sumn dc = $&common
alter vquad_body dc = $&common
alter vquad_v1 dc = $&input_gate
alter vquad_v2 dc = $&cross_gate
alter vquad_vbp dc = $&tail_gate
alter vquad_vcmfb dc = $&trim_gate
alter @vquad_outp[sin] = [ $&common 0.15 1k ]
alter @vquad_outn[sin] = [ $&common -0.15 1k ]
* a tight tolerance for the -60 dB harmonic, after the operating point
option reltol=1e-5
save vquad_sump#branch vquad_sumn#branch outp outn
stop when time > 1e-4 when v(outp) > $&watch_high
stop when time > 1e-4 when v(outp) < $&watch_low
stop when time > 1e-4 when v(outn) > $&watch_high
stop when time > 1e-4 when v(outn) < $&watch_low
* The quad is driven from sources and needs no settling, so the two cycles that the post
* measures are the whole record. A 3 ms record gave the same figure at tt and ss_cold.
tran 1u 2m 0 1u
let reached = time[length(time) - 1]
echo "2e-3 $&reached" > quad_end.txt
let current = i(vquad_sump) - i(vquad_sumn)
wrdata quad.dat current
.endc
.end
