anolevel active supply power, idle, mid volume
.param volume=0 knee=0.25
vsig sig 0 dc 0
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
save vdd vdd#branch outp outn
* An output outside 0.2 to 0.7 V (VCM is 0.41 to 0.49 V over the corners) means a latched or
* oscillating amplifier. The run then stops, and the supply current is averaged over what ran.
stop when time > 1e-4 when v(outp) > 0.7
stop when time > 1e-4 when v(outp) < 0.2
stop when time > 1e-4 when v(outn) > 0.7
stop when time > 1e-4 when v(outn) < 0.2
tran 1u 300u
let reached = time[length(time) - 1]
let start = 2e-4
if reached < 3e-4
  let start = 0
end
meas tran supply avg i(vdd) from=$&start to=$&reached
let p_uw = -supply * v(vdd)[0] * 1e6
print p_uw
.endc
.end
