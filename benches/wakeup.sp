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
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
save outp outn sig
tran 1u 3m 0 1u
let vod = v(outp) - v(outn)
wrdata wakeup.dat vod v(sig)
.endc
.end
