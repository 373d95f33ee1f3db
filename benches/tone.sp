anolevel gain on a 1 kHz tone at mid volume, 10 dB below the knee
.param volume=0 knee=0.28
vsig sig 0 dc 0 sin(0 18m 1k)
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* An output further than 0.3 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.3
let watch_low = v(xdut.vcm) - 0.3
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
save outp outn sig xdut.vcm
stop when v(outp) > $&watch_high
stop when v(outp) < $&watch_low
stop when v(outn) > $&watch_high
stop when v(outn) < $&watch_low
tran 2u 8m 0 2u
let reached = time[length(time) - 1]
echo "8e-3 $&reached" > tone_end.txt
let vod = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
wrdata tone.dat vod v(sig) common
.endc
.end
