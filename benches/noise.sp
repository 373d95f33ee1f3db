anolevel input-referred noise at maximum volume
.param volume=1 knee=0.25
vsig sig 0 dc 0 ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(outp, outn) vsig dec 40 50 20k
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
