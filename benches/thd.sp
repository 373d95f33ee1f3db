anolevel THD at mid volume, 0.66 Vpp differential output
.param volume=0 knee=0.40
vsig sig 0 dc 0 sin(0 10m 1k) ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* An output further than 0.35 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.35
let watch_low = v(xdut.vcm) - 0.35
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
let drive = 0.33 / gain
alter @vsig[sin] = [ 0 $&drive 1k ]
save outp outn sig
let high = op1.watch_high
let low = op1.watch_low
stop when v(outp) > $&high
stop when v(outp) < $&low
stop when v(outn) > $&high
stop when v(outn) < $&low
tran 2u 9m 0 2u
let reached = time[length(time) - 1]
echo "9e-3 $&reached" > thd_end.txt
let vod = v(outp) - v(outn)
wrdata thd.dat vod v(sig)
.endc
.end
