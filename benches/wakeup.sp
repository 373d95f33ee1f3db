anolevel wake-up under a 4 kHz tone 10 dB below the knee
.param volume=0 knee=0.28
vsig sig 0 dc 0 sin(0 18m 4k)
vpd pd 0 pwl(0 {vdd} 200u {vdd} 200.01u 0)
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
save outp outn sig
* The watch starts 500 us after power-down release, where the measured peaks begin.
stop when time > 7e-4 when v(outp) > $&watch_high
stop when time > 7e-4 when v(outp) < $&watch_low
stop when time > 7e-4 when v(outn) > $&watch_high
stop when time > 7e-4 when v(outn) < $&watch_low
tran 1u 3m 0 1u
let reached = time[length(time) - 1]
echo "3e-3 $&reached" > wakeup_end.txt
let vod = v(outp) - v(outn)
wrdata wakeup.dat vod v(sig)
.endc
.end
