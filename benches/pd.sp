anolevel supply current in power-down
.param volume=0 knee=0.25
vsig sig 0 dc 0
vpd pd 0 {vdd}
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
save vdd vdd#branch
tran 1u 300u
meas tran supply avg i(vdd) from=200u to=300u
let i_na = -supply * 1e9
print i_na
.endc
.end
