anolevel limited output swing at the highest knee, maximum volume, 12 dB over the knee
.param volume=1 knee=0.30
vsig sig 0 dc 0 sin(0 1m 1k) ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* An output further than 0.45 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.45
let watch_low = v(xdut.vcm) - 0.45
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
let drive = 3.981 * 2 * op1.knee_level / gain
alter @vsig[sin] = [ 0 $&drive 1k ]

* The watch starts once the limiter has taken hold of the first, clipped crests.
let high = op1.watch_high
let low = op1.watch_low
stop when time > 5e-3 when v(outp) > $&high
stop when time > 5e-3 when v(outp) < $&low
stop when time > 5e-3 when v(outn) > $&high
stop when time > 5e-3 when v(outn) < $&low

* The limited output still creeps for about 35 ms at ff_hot, so the record is 40 ms long.
save outp outn
tran 10u 40m 0 10u
let reached = time[length(time) - 1]
echo "40e-3 $&reached" > swing_end.txt
let vod = v(outp) - v(outn)
wrdata swing.dat vod
.endc
.end
