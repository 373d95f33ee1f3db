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
let knee_level = v(vth)
echo "$&knee_level" > knee.txt
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
let drive = 3.981 * 2 * op1.knee_level / gain
alter @vsig[sin] = [ 0 $&drive 1k ]

* The limited output still creeps for about 35 ms at ff_hot, so the record is 40 ms long.
save outp outn
tran 10u 40m 0 10u
let vod = v(outp) - v(outn)
wrdata swing.dat vod
.endc
.end
