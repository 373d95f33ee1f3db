anolevel active supply power, idle, mid volume
.param volume=0 knee=0.25
vsig sig 0 dc 0
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
save vdd vdd#branch
tran 1u 300u
meas tran supply avg i(vdd) from=200u to=300u
let p_uw = -supply * v(vdd)[0] * 1e6
print p_uw
.endc
.end
