anolevel supply and common-mode rejection at 1 kHz, mid volume
.param volume=0 knee=0.25
vdd vdd 0 dc {vdd} ac 0
iref 0 ibias dc 1u
vvc vc 0 {vdd * (0.5 + volume / 6)}
vvth vth 0 {knee}
vpd pd 0 0

* MICROPHONE WITH A COMMON-MODE SOURCE
vsig sig 0 dc 0 ac 1
vcommon common 0 dc 0 ac 0
esp mp common sig 0 0.5
esn mn common sig 0 -0.5
rsp mp cp 1k
rsn mn cn 1k
ccp cp inp 1u
ccn cn inn 1u

* LOADS
clp outp 0 5p
cln outn 0 5p

.include $ROOT/cells/anolevel_preamp.spice
xdut vdd 0 inp inn outp outn vc vth ibias pd anolevel_preamp

.control
set num_threads=1
op

* DIFFERENTIAL, SUPPLY AND COMMON-MODE DRIVE
ac lin 1 1k 1k
let signal = mag(v(outp) - v(outn))
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let supply = mag(v(outp) - v(outn))
alter vdd acmag = 0
alter vcommon acmag = 1
ac lin 1 1k 1k
let common = mag(v(outp) - v(outn))
echo "signal supply common" > rejection.txt
echo "$&ac1.signal $&ac2.supply $&common" >> rejection.txt
.endc
.end
