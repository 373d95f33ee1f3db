anolevel gain at 1 kHz and 8 kHz across the volume range
.param volume=0 knee=0.25
vsig sig 0 dc 0 ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

* THRESHOLD PROBE
* One MRC2 segment with its source and body on a copy of VCM and 10 mV across it.
vprobe_source probe_source 0 dc 0.45
vprobe_gate probe_gate probe_source dc 0 pwl(0 0 3m 1.5)
vprobe_drain probe_drain probe_source dc 10m
xprobe probe_drain probe_gate probe_source probe_source sky130_fd_pr__nfet_01v8_lvt w=1 l=4.4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let common = v(xdut.vcm)
* An output further than 0.15 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.15
let watch_low = v(xdut.vcm) - 0.15
setplot const
let half = op1.supply / 2
let supply_level = op1.supply
let common_level = op1.common
let volumes = (vector(13) - 6) / 6
let index = 0
echo "volume gain_db" > sweep.txt
echo "volume x d" > control.txt
while index < 13
  let volume = volumes[index]
  let level = half * (1 + volume / 3)
  alter vvc dc = $&level
  ac lin 1 1k 1k
  let gain = db(v(outp) - v(outn))
  echo "$&volume $&gain" >> sweep.txt
  let index = index + 1
end

* x and D at minimum, mid and maximum volume
foreach volume -1 0 1
  let level = half * (1 + $volume / 3)
  alter vvc dc = $&level
  op
  let d = v(vdd) - (v(xdut.v1) + v(xdut.v2)) / 2
  let x = (v(xdut.v2) - v(xdut.v1)) / (2 * d)
  echo "$volume $&x $&d" >> control.txt
end

* 8 kHz at the last, maximum, setting
ac lin 1 8k 8k
let gain = db(v(outp) - v(outn))
echo "$&gain" > high.txt

* threshold of the quad devices at VCM, zero source-body bias
* The gate is ramped in a transient, because a DC sweep of the whole amplifier
* falls back to source stepping at every point at ff_hot.
alter vprobe_source dc = $&common_level
save probe_gate probe_source vprobe_drain#branch outp outn
let high = op1.watch_high
let low = op1.watch_low
stop when time > 1e-4 when v(outp) > $&high
stop when time > 1e-4 when v(outp) < $&low
stop when time > 1e-4 when v(outn) > $&high
stop when time > 1e-4 when v(outn) < $&low
tran 10u 3m 0 10u
let reached = time[length(time) - 1]
echo "3e-3 $&reached" > probe_end.txt
let gate_source = v(probe_gate) - v(probe_source)
let conductance = -i(vprobe_drain) / 10m
wrdata probe.dat gate_source conductance
echo "$&supply_level $&common_level" > levels.txt
.endc
.end
