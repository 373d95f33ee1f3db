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
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
save outp outn sig xdut.vcm
tran 2u 8m 0 2u
let vod = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
wrdata tone.dat vod v(sig) common
.endc
.end
