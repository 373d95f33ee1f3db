anolevel common-mode step: 2 uA into both outputs at minimum volume
.param volume=-1 knee=0.25
vsig sig 0 dc 0
vpd pd 0 0
.include $ROOT/benches/microphone.inc

* COMMON-MODE STEP
* The 2 us edge is short against the integrator loop's ringing period (20 to 35 us) and leaves
* the fast common-mode loop that pm_cm reads (crossing near 0.25 MHz) barely excited, so one mode rings.
istepp 0 outp pwl(0 0 20u 0 22u 2u)
istepn 0 outn pwl(0 0 20u 0 22u 2u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* An output further than 0.15 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figure from what ran.
let watch_high = v(xdut.vcm) + 0.15
let watch_low = v(xdut.vcm) - 0.15
save outp outn
stop when v(outp) > $&watch_high
stop when v(outp) < $&watch_low
stop when v(outn) > $&watch_high
stop when v(outn) < $&watch_low
tran 0.1u 320u 0 0.1u
let reached = time[length(time) - 1]
echo "3.2e-4 $&reached" > step_end.txt
let common = (v(outp) + v(outn)) / 2
wrdata step.dat common
.endc
.end
